.subckt cml_latch dp dn ckp ckn qp qn vdd vss

* LOADS
Rp vdd qp {2k*res_scale} $ I R 0.33 V a side at 160 uA, gm R 1.5
Rn vdd qn {2k*res_scale}

* TRACK
Ndp qn dp track vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-7 pdej=4.86e-7 $ 10 uA per fin at the 0.53 V input level
Ndn qp dn track vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-7 pdej=4.86e-7
Nckp track ckp vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 $ 0.1 V or more across it at ss_cold

* NEUTRALIZATION
* Cross capacitors cancel the data pair's gate-drain charge, because a slave that resets from its old decision would otherwise pull the master's input back towards it.
Cneutp dp qp {0.09f*cap_scale}
Cneutn dn qn {0.09f*cap_scale}

* HOLD
Nrp qn qp hold vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-7 pdej=4.86e-7
Nrn qp qn hold vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-7 pdej=4.86e-7
Nckn hold ckn vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7

* WIRE
Cqp qp vss {0.15f*cap_scale*wire_cmp}
Cqn qn vss {0.15f*cap_scale*wire_cmp}
Ctrack track vss {0.15f*cap_scale*wire_cmp}
Chold hold vss {0.15f*cap_scale*wire_cmp}
.ends
