.subckt clkbuf ckp ckn lckp lckn cmos cmosb vcm_clk vbn vdd vss

* CML STAGE
* The loads and current were 750 ohm at 0.6 mA until the coupling capacitors had plate parasitics.
* Their bottom plates on these nodes then doubled the latch clock's crossing time, and the slave lost
* its decision at the hand-over at ss_hot, so the stage now runs at twice the current.
Rcmlp vdd cmlp {375*res_scale} $ 0.45 V a side at 1.2 mA
Rcmln vdd cmln {375*res_scale}
Ncmlp cmlp ckn tail vss nmos_slvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06 $ SLVT keeps the tail at 0.2 V below a 0.65 V phase
Ncmln cmln ckp tail vss nmos_slvt l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06
Ntail tail vbn_local vss vss nmos_rvt l=20n nfin=140 asej=1.021e-13 adej=1.021e-13 psej=7.614e-06 pdej=7.614e-06 $ 1.2 mA, the mirror gives 8.6 uA a fin at 0.2 V
Rvbn vbn vbn_local {10k*res_scale} $ keeps the tail's drain bounce off the shared vbn
Cvbn vbn_local vss {100f*cap_scale}

* LATCH CLOCK
* Capacitor elements stand in for metal capacitors, as in the preamp: 10 % of each coupling capacitor
* is bottom plate on its driving side and 2 % top plate on its driven side.
Ccouplep cmlp lckp {100f*cap_scale} $ six times the 17 fF latch clock load, and a 10 fF bottom plate
Ccouplen cmln lckn {100f*cap_scale}
Rbiasp lckp vcm_clk {40k*res_scale} $ 4 ns against a 250 ps half period
Rbiasn lckn vcm_clk {40k*res_scale}
Cbottomp cmlp vss {10f*cap_scale}
Cbottomn cmln vss {10f*cap_scale}
Ctopp lckp vss {2f*cap_scale}
Ctopn lckn vss {2f*cap_scale}
* CMOS CLOCK
* Two inverters straight from the phase keep the CMOS edge about 11 ps behind the latch clock crossing at tt.
Ccmos_in ckp cmos_in {40f*cap_scale}
Ccmosb_in ckn cmosb_in {40f*cap_scale}
Cbottom_cmos ckp vss {4f*cap_scale}
Cbottom_cmosb ckn vss {4f*cap_scale}
Ctop_cmos cmos_in vss {0.8f*cap_scale}
Ctop_cmosb cmosb_in vss {0.8f*cap_scale}
Rcmos_fb cmos_mid cmos_in {200k*res_scale} $ holds the input at the trip point, so the duty cycle is kept
Rcmosb_fb cmosb_mid cmosb_in {200k*res_scale}
Ncmos_mid cmos_mid cmos_in vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ncmos_mid_p cmos_mid cmos_in vdd vdd pmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Ncmosb_mid cmosb_mid cmosb_in vss vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ncmosb_mid_p cmosb_mid cmosb_in vdd vdd pmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07
Ncmos cmos cmos_mid vss vss nmos_slvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=8.1e-07 pdej=8.1e-07 $ 12 ps 20-80 % into 15 fF
Ncmos_p cmos cmos_mid vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07
Ncmosb cmosb cmosb_mid vss vss nmos_slvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=8.1e-07 pdej=8.1e-07
Ncmosb_p cmosb cmosb_mid vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07

* WIRE
Ccmlp_w cmlp vss {0.15f*cap_scale}
Ccmln_w cmln vss {0.15f*cap_scale}
Ctail_w tail vss {0.15f*cap_scale}
Cvbn_w vbn_local vss {0.15f*cap_scale}
Clckp_w lckp vss {0.15f*cap_scale}
Clckn_w lckn vss {0.15f*cap_scale}
Ccmos_in_w cmos_in vss {0.15f*cap_scale}
Ccmosb_in_w cmosb_in vss {0.15f*cap_scale}
Ccmos_mid_w cmos_mid vss {0.15f*cap_scale}
Ccmosb_mid_w cmosb_mid vss {0.15f*cap_scale}
Ccmos_w cmos vss {0.15f*cap_scale}
Ccmosb_w cmosb vss {0.15f*cap_scale}
.ends
