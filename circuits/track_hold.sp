.subckt track_hold inp inn ck ckb outp outn vdd vss

* SWITCHES
* SLVT on both halves, because the NMOS sees only 0.25 V of gate drive at a 0.45 V input.
Nswp inp ck outp vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 0.8 kohm with the PMOS, 9 GHz behind 150 ohm
Nswp_b inp ckb outp vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nswn inn ck outn vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nswn_b inn ckb outn vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* DUMMIES
* Half-size and clocked in antiphase to absorb the channel charge, which grows with the input on both halves of the gate.
Ndmp outp ckb outp vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndmp_b outp ck outp vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndmn outn ckb outn vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndmn_b outn ck outn vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* HOLD
Chp outp vss {15f*cap_scale} $ 18 fF with the preamp gates, 0.68 mV rms differential at 25 C
Chn outn vss {15f*cap_scale}

* WIRE
Coutp outp vss {0.15f*cap_scale}
Coutn outn vss {0.15f*cap_scale}
.ends
