.subckt bias vbn vbp vcm_clk vcm_in vref_cm vdd vss
* The loop holds 0.357 vdd across Rref with an amplifier around an rvt reference, so the
* current per fin is set by supply over resistance and holds over process and temperature.
* It follows res_scale on purpose, so every I R drop in the slice holds instead. The
* amplifier's tail is a resistor that conducts from the divider as soon as vdd rises and
* drives vbn up from zero, which is the start-up; the loop has no zero-current state.

* DIVIDER
Rtop vdd ncm {20k*res_scale} $ 10 uA, ncm = 0.714 vdd
Rmid ncm nset {5k*res_scale} $ nset = 0.643 vdd
Rbot nset vss {45k*res_scale}

* CURRENT REFERENCE
Rref vdd nx {6.25k*res_scale} $ 40 uA at 0.25 V
Rdrop nx nd {3.75k*res_scale} $ reference drain at 0.3 V, the level of the mirrors it sets
Nref nd vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 10 uA/fin

* REFERENCE AMPLIFIER
Nra na nx nrt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrb vbn nset nrt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrla na na vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrlb vbn na vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Rrt nrt vss {25k*res_scale} $ 10 uA, self-starting tail

* PMOS BALANCE
* The amplifier moves vbp until nz sits at the reference drain, so the rvt pair below
* carries the reference density at the same drain voltage.
Nbp nz vbp vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nbn nz vbn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Rbt vdd nbt {15k*res_scale} $ 10 uA
Nba nba nz nbt vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nbb vbp nd nbt vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nbla nba nba vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nblb vbp nba vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* CLOCK COMMON MODE
Nck vcm_clk vbp vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 40 uA
Nckd vcm_clk vcm_clk vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 5 uA/fin

* LADDER CENTRE REPLICA
Rrep vdd ny {12.5k*res_scale} $ 20 uA x 12.5 k = 0.25 V
Rrepd ny nyd {7.5k*res_scale} $ replica drain at 0.3 V like the reference
Nrep nyd vbn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* LADDER CENTRE BUFFER
Nca nca vref_cm nct vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ncb ncg ny nct vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ncla nca nca vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nclb ncg nca vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nct nct vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Ncp vref_cm ncg vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Ncs vref_cm vbn vss vss nmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07 $ 100 uA standing, the most it can sink

* INPUT COMMON MODE BUFFER
Nia nia vcm_in nit vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nib nig ncm nit vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nila nia nia vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nilb nig nia vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nit nit vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Nip vcm_in nig vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06
Nis vcm_in vbn vss vss nmos_rvt l=20n nfin=15 asej=1.093e-14 adej=1.093e-14 psej=8.64e-07 pdej=8.64e-07 $ 150 uA standing, the most it can sink

* DECOUPLING
Cdncm ncm vss {200f*cap_scale} $ 5 ns filter on the divider levels
Cdnset nset vss {200f*cap_scale}
Cdvbn vbn vss {5p*cap_scale}
Cdvbp vdd vbp {2p*cap_scale}
Cdck vcm_clk vss {10p*cap_scale}
Cdin vcm_in vss {10p*cap_scale}
Cdref vref_cm vss {10p*cap_scale}

* WIRE
Cwvbn vbn vss {0.15f*cap_scale}
Cwvbp vbp vss {0.15f*cap_scale}
Cwck vcm_clk vss {0.15f*cap_scale}
Cwin vcm_in vss {0.15f*cap_scale}
Cwref vref_cm vss {0.15f*cap_scale}
Cwncm ncm vss {0.15f*cap_scale}
Cwnset nset vss {0.15f*cap_scale}
Cwnx nx vss {0.15f*cap_scale}
Cwnd nd vss {0.15f*cap_scale}
Cwna na vss {0.15f*cap_scale}
Cwnrt nrt vss {0.15f*cap_scale}
Cwnz nz vss {0.15f*cap_scale}
Cwnbt nbt vss {0.15f*cap_scale}
Cwnba nba vss {0.15f*cap_scale}
Cwny ny vss {0.15f*cap_scale}
Cwnyd nyd vss {0.15f*cap_scale}
Cwnca nca vss {0.15f*cap_scale}
Cwncg ncg vss {0.15f*cap_scale}
Cwnct nct vss {0.15f*cap_scale}
Cwnia nia vss {0.15f*cap_scale}
Cwnig nig vss {0.15f*cap_scale}
Cwnit nit vss {0.15f*cap_scale}
.ends bias
