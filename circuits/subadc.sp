.subckt subadc inp inn rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp lckn ck ckb ck_track ckb_track d0 d1 d2 d3 d4 d5 d6 vbn vdd vss
+ params: dvt_in0=0 dvt_in1=0 dvt_in2=0 dvt_in3=0 dvt_in4=0 dvt_in5=0 dvt_in6=0

xc0 inp inn rp0 rn0 lckp lckn ck ckb ck_track ckb_track d0 vbn vdd vss comparator dvt_in={dvt_in0}
xc1 inp inn rp1 rn1 lckp lckn ck ckb ck_track ckb_track d1 vbn vdd vss comparator dvt_in={dvt_in1}
xc2 inp inn rp2 rn2 lckp lckn ck ckb ck_track ckb_track d2 vbn vdd vss comparator dvt_in={dvt_in2}
xc3 inp inn rp3 rn3 lckp lckn ck ckb ck_track ckb_track d3 vbn vdd vss comparator dvt_in={dvt_in3}
xc4 inp inn rp4 rn4 lckp lckn ck ckb ck_track ckb_track d4 vbn vdd vss comparator dvt_in={dvt_in4}
xc5 inp inn rp5 rn5 lckp lckn ck ckb ck_track ckb_track d5 vbn vdd vss comparator dvt_in={dvt_in5}
xc6 inp inn rp6 rn6 lckp lckn ck ckb ck_track ckb_track d6 vbn vdd vss comparator dvt_in={dvt_in6}
.ends subadc
