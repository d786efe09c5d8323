.subckt bias vbn vbp vcm_clk vcm_in vref_cm vdd vss
* The reference current is 0.63 of an lvt diode's gate voltage over Rref. Near 18 uA a fin the
* lvt's gate voltage hardly moves with temperature, and it is fed from vdd through Rdf, not from
* the mirrors, so the loop has no positive feedback and the diode always conducts, which is the
* start-up. The gate voltage rises at ss and falls at ff while res_scale does the same, so the
* current per fin stays at 0.84 to 0.95 of the rvt's peak-fT density at every corner and moves
* 3.5 % a side over supply. At a fixed process it follows res_scale, since the kit has no element
* that sets an absolute voltage or resistance.

* DIVIDER
Rtop vdd ncm {20k*res_scale} $ 10 uA, ncm = 0.714 vdd
Rmid ncm nset {5k*res_scale} $ nset = 0.643 vdd
Rbot nset vss {45k*res_scale}

* GATE VOLTAGE REFERENCE
Rdf vdd ng {4.3k*res_scale} $ 54 uA at tt
Ndio ng ng vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ 18 uA/fin, near its zero temperature coefficient
Rdv1 ng nk {37k*res_scale} $ nk = 0.63 of the diode's gate voltage, 0.29 V
Rdv2 nk vss {63k*res_scale}

* CURRENT REFERENCE
Npr nr vbp vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Rref nr vss {7.4k*res_scale} $ 39 uA at tt

* CURRENT AMPLIFIER
* The amplifier drives an NMOS into the PMOS diode that sets vbp rather than vbp itself, so
* that its output sits near its own load's level and its offset stays under 5 mV.
Nra nra nk nrt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrb nro nr nrt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrla nra nra vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrlb nro nra vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Rrt nrt vss {10k*res_scale} $ self-starting tail
Nvb vbp nro vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Npdio vbp vbp vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* NMOS MIRROR GATE
* The amplifier moves vbn until the reference's drain sits at nk, so vbn carries the PMOS
* current at the 0.3 V drain of the slice's mirrors.
Npn nd vbp vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nref nd vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 10 uA/fin
Nna nna nd nnt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnb vbn nk nnt vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnla nna nna vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnlb vbn nna vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Rnt nnt vss {10k*res_scale}

* CLOCK COMMON MODE
Nck vcm_clk vbp vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 40 uA
Nckd vcm_clk vcm_clk vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 5 uA/fin

* LADDER CENTRE REPLICA
* vref_cm follows an I R replica of the data path's loads rather than the divider, which the
* ladder's code sweep needs: with the divider the operating point failed at some codes at tt,
* ss_cold and ff_cold (NaN from the divider on), and converges at every code with the replica.
Rrep vdd ny {12.5k*res_scale} $ 2 fins of density, 0.25 V below vdd at tt
Rrepd ny nyd {7.5k*res_scale} $ replica drain near 0.3 V like the reference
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
Cwng ng vss {0.15f*cap_scale}
Cwnk nk vss {0.15f*cap_scale}
Cwnr nr vss {0.15f*cap_scale}
Cwnra nra vss {0.15f*cap_scale}
Cwnro nro vss {0.15f*cap_scale}
Cwnrt nrt vss {0.15f*cap_scale}
Cwnd nd vss {0.15f*cap_scale}
Cwnna nna vss {0.15f*cap_scale}
Cwnnt nnt vss {0.15f*cap_scale}
Cwnca nca vss {0.15f*cap_scale}
Cwncg ncg vss {0.15f*cap_scale}
Cwnct nct vss {0.15f*cap_scale}
Cwny ny vss {0.15f*cap_scale}
Cwnyd nyd vss {0.15f*cap_scale}
Cwnia nia vss {0.15f*cap_scale}
Cwnig nig vss {0.15f*cap_scale}
Cwnit nit vss {0.15f*cap_scale}
.ends bias
