.subckt comparator inp inn refp refn lckp lckn ck ckb ck_track ckb_track out vbn vdd vss dvt_in=0
Xpreamp inp inn refp refn pre_p pre_n ck_track ckb_track ck ckb vbn vdd vss preamp dvt_in={dvt_in}
Xmaster pre_p pre_n lckp lckn master_p master_n vdd vss cml_latch
Xslave master_p master_n lckn lckp slave_p slave_n vdd vss cml_latch
Xconvert slave_p slave_n ck ckb out vbn vdd vss cml2cmos

* MASTER BANDWIDTH
* A capacitor across the master's outputs sets its tracking bandwidth, which filters the preamp's
* and the master's own noise (25 ps at ss_hot). It sits on the master alone, not in the latch cell,
* so the slave keeps its speed, and across the outputs, so the common mode is not slowed. Each
* plate is given 5 % to ground.
Cmaster master_p master_n {5f*cap_scale}
Cplatep master_p vss {0.25f*cap_scale}
Cplaten master_n vss {0.25f*cap_scale}
.ends
