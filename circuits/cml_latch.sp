.subckt cml_latch dp dn ckp ckn qp qn vdd vss

* LOADS
Rp vdd qp {2k*res_scale} $ I R 0.38 to 0.51 V a side in hold over the locked corners at -40 and 125 C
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
* The slave closes on the same clock crossing at which the master reopens on the next symbol, so
* during the crossing both of the slave's tails are half on while its data pair follows a master
* that is already flipping. With 8 fins it lost its decision at ss_hot and ff_hot, and with 12 at
* ss, 125 C and the low resistors, where the hold current does not rise as the loads fall. An lvt
* hold tail takes the crossing's current from the rvt track tail and raises the hold current.
Nrp qn qp hold vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.134e-6 pdej=1.134e-6 $ 2.5 times the data pair, so it holds against the data pair through the crossing
Nrn qp qn hold vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.134e-6 pdej=1.134e-6
Nckn hold ckn vss vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 $ lvt to win the crossing, fins equal to the track tail so both clock phases see the same load

* WIRE
Cqp qp vss {0.15f*cap_scale*wire_cmp}
Cqn qn vss {0.15f*cap_scale*wire_cmp}
Ctrack track vss {0.15f*cap_scale*wire_cmp}
Chold hold vss {0.15f*cap_scale*wire_cmp}
.ends
