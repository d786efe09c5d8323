.subckt comparator inp inn refp refn lckp lckn ck ckb ck_track ckb_track out vbn vdd vss dvt_in=0
Xpreamp inp inn refp refn pre_p pre_n ck_track ckb_track ck ckb vbn vdd vss preamp dvt_in={dvt_in}
Xmaster pre_p pre_n lckp lckn master_p master_n vdd vss cml_master
Xslave master_p master_n lckn lckp slave_p slave_n vdd vss cml_latch
Xconvert slave_p slave_n ck ckb out vbn vdd vss cml2cmos
.ends
