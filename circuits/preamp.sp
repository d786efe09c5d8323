.subckt preamp inp inn refp refn outp outn ck_track ckb_track ck_latch ckb_latch vbn vdd vss dvt_in=0
* One input pair carries the comparator's one mismatch draw, dvt_in. The reference is sampled onto
* its gates, so the pair's offset is the only one that the threshold sees (design review L9).

* LOADS
Rp vdd outp {9k*res_scale} $ 0.26 to 0.31 V drop for a gain of 4.5 at the hot corners, which the master's slvt data pair takes at ss_cold
Rn vdd outn {9k*res_scale}

* INPUT PAIR
Nip outn gate_p source vss nmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06 delvtrand={dvt_in} $ lvt sources sit low enough for 0.19 V across the pair at ff_hot, and 24 fins keep it near weak inversion
Nin outp gate_n source vss nmos_lvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Ntail source vbn vss vss nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=4.32e-7 pdej=4.32e-7

* COUPLING CAPACITORS
* Capacitor elements stand in for metal capacitors. The bottom plate, 10 % of the value, sits on the
* hold node, where it adds to the hold capacitor. The top plate is given 2 %.
Ccp inp gate_p {20f*cap_scale} $ 0.7 mV rms of reset noise at the input at 25 C
Ccn inn gate_n {20f*cap_scale}
Cbottomp inp vss {2f*cap_scale}
Cbottomn inn vss {2f*cap_scale}
Ctopp gate_p vss {0.4f*cap_scale}
Ctopn gate_n vss {0.4f*cap_scale}

* RESET
* While both clocks are low, from just after the master's sampling edge until the T/H returns to
* track, the hold nodes are shorted and the gates tied to the crossed taps. Each gate then carries
* k (inp - inn) less its reference, k being 20 fF over the gate node's whole capacitance. The short
* waits two inverters, so that the master has latched, and the gate switches four, so that the gates
* are back at their taps on their own charge and the ladder gives almost none. Each switch is one
* transmission gate whose drives come from a NOR and a NAND with the track clock on their fast
* device, so the reset ends one gate after the track clock's edge, before the T/H switch conducts.

* HOLD SHORT
Nshort inp short_on inn vss nmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ 7 in parallel short the hold nodes in 5 ps
Nshort_b inp short_off inn vdd pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07

* GATES TO THE CROSSED TAPS
Ngatep gate_p gate_on refn vss nmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07 $ 25 ps on the gate node
Ngatep_b gate_p gate_off refn vdd pmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Ngaten gate_n gate_on refp vss nmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Ngaten_b gate_n gate_off refp vdd pmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07

* SWITCH DRIVES
Nshort_nor_t short_on ck_track vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nshort_nor_l short_on latch_early vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nshort_nor_tp short_on ck_track short_nor_mid vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nshort_nor_lp short_nor_mid latch_early vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nshort_nand_t short_off ckb_track vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nshort_nand_l short_off latch_early_b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nshort_nand_tn short_off ckb_track short_nand_mid vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nshort_nand_ln short_nand_mid latch_early_b vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ngate_nor_t gate_on ck_track vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ngate_nor_l gate_on latch_late vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ngate_nor_tp gate_on ck_track gate_nor_mid vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ngate_nor_lp gate_nor_mid latch_late vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ngate_nand_t gate_off ckb_track vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ngate_nand_l gate_off latch_late_b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ngate_nand_tn gate_off ckb_track gate_nand_mid vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ngate_nand_ln gate_nand_mid latch_late_b vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* LATCH CLOCK DELAY
Nd1 latch_early_b ck_latch vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd1_b latch_early_b ck_latch vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd2 latch_early latch_early_b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd2_b latch_early latch_early_b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd3 latch_late_b latch_early vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd3_b latch_late_b latch_early vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd4 latch_late latch_late_b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd4_b latch_late latch_late_b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* WIRE
Coutp outp vss {0.15f*cap_scale*wire_cmp}
Coutn outn vss {0.15f*cap_scale*wire_cmp}
Csource source vss {0.15f*cap_scale*wire_cmp}
Cgate_p gate_p vss {0.15f*cap_scale*wire_cmp}
Cgate_n gate_n vss {0.15f*cap_scale*wire_cmp}
Cshort_on short_on vss {0.15f*cap_scale*wire_cmp}
Cshort_off short_off vss {0.15f*cap_scale*wire_cmp}
Cgate_on gate_on vss {0.15f*cap_scale*wire_cmp}
Cgate_off gate_off vss {0.15f*cap_scale*wire_cmp}
Cshort_nor_mid short_nor_mid vss {0.15f*cap_scale*wire_cmp}
Cshort_nand_mid short_nand_mid vss {0.15f*cap_scale*wire_cmp}
Cgate_nor_mid gate_nor_mid vss {0.15f*cap_scale*wire_cmp}
Cgate_nand_mid gate_nand_mid vss {0.15f*cap_scale*wire_cmp}
Clatch_early_b latch_early_b vss {0.15f*cap_scale*wire_cmp}
Clatch_early latch_early vss {0.15f*cap_scale*wire_cmp}
Clatch_late_b latch_late_b vss {0.15f*cap_scale*wire_cmp}
Clatch_late latch_late vss {0.15f*cap_scale*wire_cmp}
.ends
