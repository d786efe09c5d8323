.subckt track_hold inp inn ck ckb outp outn vdd vss

* SWITCHES
* SLVT on both halves, because the NMOS sees only 0.25 V of gate drive at a 0.45 V input.
Nswp inp ck outp vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07 $ 0.4 kohm with the PMOS: 5.3 GHz behind 150 ohm into 33 fF at ss_hot
Nswp_b inp ckb outp vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nswn inn ck outn vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Nswn_b inn ckb outn vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07

* DUMMIES
* Half-size and clocked in antiphase to absorb the channel charge, which grows with the input on both halves of the gate.
Ndmp outp ckb outp vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndmp_b outp ck outp vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndmn outn ckb outn vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndmn_b outn ck outn vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* HOLD
* The seven preamps' coupling capacitors hold 28 fF more while the T/H tracks, so 5 fF is enough:
* 0.53 mV rms differential at ss_hot. 15 fF with the 8-fin switch left 2.4 GHz there.
Chp outp vss {5f*cap_scale}
Chn outn vss {5f*cap_scale}

* WIRE
Coutp outp vss {0.15f*cap_scale}
Coutn outn vss {0.15f*cap_scale}
.ends
