.subckt comparator_sampled inp inn refp refn lckp lckn ck ckb ck_track ckb_track out vbn vdd vss dvt_in=0 dvt_ref=0
Xpreamp inp inn refp refn pre_p pre_n ck_track ckb_track ck ckb vbn vdd vss preamp_sampled dvt_in={dvt_in} dvt_ref={dvt_ref}
Xmaster pre_p pre_n lckp lckn master_p master_n vdd vss cml_latch
Xslave master_p master_n lckn lckp slave_p slave_n vdd vss cml_latch
Xconvert slave_p slave_n ck ckb out vbn vdd vss cml2cmos
.ends
