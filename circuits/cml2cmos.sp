.subckt cml2cmos inp inn ck ckb out vbn vdd vss

* INPUT PAIR
Ntail tail vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 40 uA
Ninp da inp tail vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ tail at 0.15 V or more at ss_cold, 0.2 fF on the slave
Ninn db inn tail vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* MIRRORS
* The output branch carries current only while mid switches, so its static cost is nil. The
* turnaround branch draws the tail current again while inn is high.
Nloada da da vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ low drop keeps the pair out of triode
Nloadb db db vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nup mid da vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ 1:1, a larger ratio gains nothing
Ncross dc db vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nturn dc dc vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 10 uA per fin
Ndown mid dc vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* RETIMING LATCH
Nlp x1 mid vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ stacked PMOS matched to the NMOS edge
Nlpck qb ckb x1 vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nlnck qb ck x2 vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nln x2 mid vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
* The lane's capture window runs to 150 ps after the capture edge, and the latch reopens 125 ps
* after it. The node capacitor sets clock-to-out near 55 ps, so a decision stands past the window.
Chold qb vss {6f*cap_scale}
Nop out qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ capture flop and wire, about 1.2 fF
Non out qb vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nkp y1 out vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ clocked keeper, never fights the input stage
Nkpck qb ck y1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nknck qb ckb y2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nkn y2 out vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* WIRE
Cwtail tail vss {0.15f*cap_scale*wire_cmp}
Cwda da vss {0.15f*cap_scale*wire_cmp}
Cwdb db vss {0.15f*cap_scale*wire_cmp}
Cwdc dc vss {0.15f*cap_scale*wire_cmp}
Cwmid mid vss {0.15f*cap_scale*wire_cmp}
Cwx1 x1 vss {0.15f*cap_scale*wire_cmp}
Cwx2 x2 vss {0.15f*cap_scale*wire_cmp}
Cwqb qb vss {0.15f*cap_scale*wire_cmp}
Cwy1 y1 vss {0.15f*cap_scale*wire_cmp}
Cwy2 y2 vss {0.15f*cap_scale*wire_cmp}
Cwout out vss {0.15f*cap_scale*wire_cmp}
.ends
