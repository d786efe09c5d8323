clock buffer: latch clock swing, CMOS edges, skew and current
* Inputs are the bench phase behind 50 ohm. Figures come from the fourth and fifth periods.

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Ibn vdd vbn 20u
Nbn vbn vbn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* vcm_clk copies a diode-connected RVT replica at 5 uA a fin through 100 ohm.
Icm vdd cmref 10u
Ncm cmref cmref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ecm cmsrc 0 cmref 0 1
Rcm cmsrc vcm_clk 100

* BENCH PHASE
* Both sides start at the crossing level, so the coupling capacitors begin at their mean charge.
Vckp ckp_src 0 pwl(0 0.45 100p 0.45 112.5p 0.65 337.5p 0.65 362.5p 0.25 587.5p 0.25 612.5p 0.65 r=112.5p)
Vckn ckn_src 0 pwl(0 0.45 100p 0.45 112.5p 0.25 337.5p 0.25 362.5p 0.65 587.5p 0.65 612.5p 0.25 r=112.5p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

Xbuf ckp ckn lckp lckn cmos cmosb vcm_clk vbn vdd 0 clkbuf

* LATCH CLOCK LOAD
* 14 latch clock pairs, 12 fins of nmos_rvt each, drains near 0.4 V
* One lckp device has its own drain source, to read the current left at the low level.
* The latch's clock devices are 12 fins, so the load is larger than the 8 fins first planned.
Vld ld 0 0.4
Vprobe lprobe 0 0.4
Nprobe lprobe lckp 0 0 nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nldp ld lckp 0 0 nmos_rvt l=20n nfin=12 m=13 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nldn ld lckn 0 0 nmos_rvt l=20n nfin=12 m=14 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Crlp lckp 0 10f
Crln lckn 0 10f

* CMOS CLOCK LOAD
* one T/H, seven retiming latches at 2 fins of gate a clock, seven preamp resets, the capture clock
* and routing
Vin thin 0 0.45
Rthp thin thp 150
Rthn thin thn 150
Xth thp thn cmos cmosb thop thon vdd 0 track_hold
Nrtn rtn cmos 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtn_p rtn cmos vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtp rtp cmosb 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtp_p rtp cmosb vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
* seven preamps' reset drives: the track clock reaches a NOR and the inverted one a NAND, 6 fins of
* nmos_lvt and 6 of pmos_lvt each
Nrsn rsn cmos 0 0 nmos_lvt l=20n nfin=6 m=7 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nrsn_p rsn cmos vdd vdd pmos_lvt l=20n nfin=6 m=7 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nrsp rsp cmosb 0 0 nmos_lvt l=20n nfin=6 m=7 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nrsp_p rsp cmosb vdd vdd pmos_lvt l=20n nfin=6 m=7 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Ccap cmos 0 1f
Crcp cmos 0 10f
Crcn cmosb 0 10f

.tran 0.5p 2.6n
.options method=gear

.meas tran lck_high max v(lckp) from=1.6n to=2.6n
.meas tran lck_low_v min v(lckp) from=1.6n to=2.6n
.meas tran lck_swing_mv param='(lck_high-lck_low_v)*1000'
.meas tran ilck_on find i(vprobe) at=2.23n
.meas tran ilck_off find i(vprobe) at=1.98n
.meas tran lck_off_ratio param='ilck_off/ilck_on'
.meas tran vcm_clk_v avg v(vcm_clk) from=1.6n to=2.6n
.meas tran cmos_rise trig v(cmos) val='0.2*vdd' rise=1 td=1.6n targ v(cmos) val='0.8*vdd' rise=1 td=1.6n
.meas tran cmos_fall trig v(cmos) val='0.8*vdd' fall=1 td=1.6n targ v(cmos) val='0.2*vdd' fall=1 td=1.6n
.meas tran cmos_rise_ps param='cmos_rise*1e12'
.meas tran cmos_fall_ps param='cmos_fall*1e12'
.meas tran tcmos_fall when v(cmos)='vdd/2' fall=1 td=1.6n
.meas tran tlck_fall when v(lckp)=v(lckn) fall=1 td=1.6n
.meas tran tcmos_rise when v(cmos)='vdd/2' rise=1 td=1.6n
.meas tran tlck_rise when v(lckp)=v(lckn) rise=1 td=1.6n
.meas tran tck_fall when v(ckp)=v(ckn) fall=1 td=1.6n
* latch clock crossing time, +0.2 to -0.2 V differential
Ediff lck_diff 0 lckp lckn 1
.meas tran lck_edge trig v(lck_diff) val=0.2 fall=1 td=1.6n targ v(lck_diff) val=-0.2 fall=1 td=1.6n
.meas tran lck_edge_ps param='lck_edge*1e12'
* skew_ps is negative when the CMOS edge lags the latch clock crossing.
.meas tran skew_ps param='(tlck_fall-tcmos_fall)*1e12'
.meas tran skew_rise_ps param='(tlck_rise-tcmos_rise)*1e12'
.meas tran cmos_delay_ps param='(tcmos_fall-tck_fall)*1e12'
.meas tran lck_delay_ps param='(tlck_fall-tck_fall)*1e12'
.meas tran isup avg i(vsup) from=1.6n to=2.6n
.meas tran current_ma param='-isup*1000'
.end
