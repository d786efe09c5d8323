.subckt cml_master dp dn ckp ckn qp qn vdd vss

* LOADS
Rp vdd qp {2k*res_scale} $ I R 0.29 to 0.45 V a side in hold over the corners and temperatures, 0.41 V at tt
Rn vdd qn {2k*res_scale}

* TRACK
Ndp qn dp track vss nmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.782e-06 pdej=1.782e-06 $ slvt at a quarter of the former density, so that its sources stay 0.12 V up on the preamp's 0.41 V output at ss_cold
Ndn qp dn track vss nmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.782e-06 pdej=1.782e-06
Nckp track ckp vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 $ 0.1 V or more across it at ss_cold

* NEUTRALIZATION
* Cross capacitors cancel the data pair's gate-drain charge, so that the master's kick does not
* reach the preamp's outputs and the previous decision does not pull the next one.
Cneutp dp qp {0.36f*cap_scale} $ scaled with the data pair's fins
Cneutn dn qn {0.36f*cap_scale}

* HOLD
* While the master holds, its preamp already follows the next symbol, and at ss, 125 C with the low
* resistors a 12-fin pair on an rvt tail let the master follow it through the data pair's overlap
* (4 of 14 comparator cases lost). The hold is sized as the slave's.
Nrp qn qp hold vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.134e-6 pdej=1.134e-6 $ loop gain over the data pair's pull at the hand-over
Nrn qp qn hold vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1.134e-6 pdej=1.134e-6
Nckn hold ckn vss vss nmos_lvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 $ lvt so the hold takes the current before the rvt track tail lets go, fins equal to the track tail

* WIRE
Cqp qp vss {0.15f*cap_scale*wire_cmp}
Cqn qn vss {0.15f*cap_scale*wire_cmp}
Ctrack track vss {0.15f*cap_scale*wire_cmp}
Chold hold vss {0.15f*cap_scale*wire_cmp}
.ends
