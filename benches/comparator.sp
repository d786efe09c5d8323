comparator resolve at the slice's hand-over, every threshold on four sub-ADCs, full scale then 2 mV beyond then full scale, and the offsets of draws A to C
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/subadc.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias

* BENCH PHASES
* As the lane makes them: 0.25 to 0.65 V behind 50 ohm, 41.7 ps full ramps (25 ps 20-80 %), both sides
* starting at the crossing level. Phase 0 falls at 370.8 ps + n x 500 ps, phase 1 one UI later.
Vckip ckip_src 0 pwl(0 0.45 100p 0.45 120.83p 0.65 350p 0.65 391.67p 0.25 600p 0.25 641.67p 0.65 850p 0.65 r=350p)
Vckin ckin_src 0 pwl(0 0.45 100p 0.45 120.83p 0.25 350p 0.25 391.67p 0.65 600p 0.65 641.67p 0.25 850p 0.25 r=350p)
Vckqp ckqp_src 0 pwl(0 0.45 225p 0.45 245.83p 0.65 475p 0.65 516.67p 0.25 725p 0.25 766.67p 0.65 975p 0.65 r=475p)
Vckqn ckqn_src 0 pwl(0 0.45 225p 0.45 245.83p 0.25 475p 0.25 516.67p 0.65 725p 0.65 766.67p 0.25 975p 0.25 r=475p)
Rckip ckip_src ckip 50
Rckin ckin_src ckin 50
Rckqp ckqp_src ckqp 50
Rckqn ckqn_src ckqn 50

* CLOCK BUFFERS
Xck0 ckip ckin lckp0 lckn0 cap0 cmosb0 vcm_clk vbn vdd 0 clkbuf
Xck1 ckqp ckqn lckp1 lckn1 cap1 cmosb1 vcm_clk vbn vdd 0 clkbuf
Xck2 ckin ckip lckp2 lckn2 cap2 cmosb2 vcm_clk vbn vdd 0 clkbuf
Xck3 ckqn ckqp lckp3 lckn3 cap3 cmosb3 vcm_clk vbn vdd 0 clkbuf

* DATA
* The CTLE sits at its own operating point and sets the common mode and source impedance. Each T/H
* has its own stimulus in series with the CTLE's outputs, so that each sub-ADC runs its own cases.
* T/H k samples at t_k = tk + k x 125 ps and every 500 ps after. It takes its rising cases at t_k and
* t_k + 1 ns after the low full scale, and its falling ones at t_k + 2 ns and t_k + 3 ns after the
* high full scale. Each level arrives as the T/H opens, a whole track phase ahead, and the full scale
* that follows it arrives just after its sub-ADC's sampling edge. T/H 0 takes its first low full
* scale on phase 0's first falling edge, at 370.8 ps.
.param tk=870.83p t1={tk+125p} t2={tk+250p} t3={tk+375p}
.param fs=0.2
.param level0_0=0 level0_2=0 level0_4=0 level0_6=0
.param level1_0=0 level1_2=0 level1_4=0 level1_6=0
.param level2_0=0 level2_2=0 level2_4=0 level2_6=0
.param level3_0=0 level3_2=0 level3_4=0 level3_6=0
Xctle vcm_in vcm_in ctp ctn vbn vdd 0 ctle
Vstimp0 thp0 ctp pwl(0 {-fs/2} {tk-275p} {-fs/2} {tk-225p} {level0_0/2} {tk+137.5p} {level0_0/2} {tk+187.5p}
+ {-fs/2} {tk+725p} {-fs/2} {tk+775p} {level0_2/2} {tk+1137.5p} {level0_2/2} {tk+1187.5p} {fs/2} {tk+1725p}
+ {fs/2} {tk+1775p} {level0_4/2} {tk+2137.5p} {level0_4/2} {tk+2187.5p} {fs/2} {tk+2725p} {fs/2} {tk+2775p}
+ {level0_6/2} {tk+3137.5p} {level0_6/2} {tk+3187.5p} {fs/2})
Vstimn0 thn0 ctn pwl(0 {fs/2} {tk-275p} {fs/2} {tk-225p} {-level0_0/2} {tk+137.5p} {-level0_0/2} {tk+187.5p}
+ {fs/2} {tk+725p} {fs/2} {tk+775p} {-level0_2/2} {tk+1137.5p} {-level0_2/2} {tk+1187.5p} {-fs/2} {tk+1725p}
+ {-fs/2} {tk+1775p} {-level0_4/2} {tk+2137.5p} {-level0_4/2} {tk+2187.5p} {-fs/2} {tk+2725p} {-fs/2}
+ {tk+2775p} {-level0_6/2} {tk+3137.5p} {-level0_6/2} {tk+3187.5p} {-fs/2})
Vstimp1 thp1 ctp pwl(0 {-fs/2} {t1-275p} {-fs/2} {t1-225p} {level1_0/2} {t1+137.5p} {level1_0/2} {t1+187.5p}
+ {-fs/2} {t1+725p} {-fs/2} {t1+775p} {level1_2/2} {t1+1137.5p} {level1_2/2} {t1+1187.5p} {fs/2} {t1+1725p}
+ {fs/2} {t1+1775p} {level1_4/2} {t1+2137.5p} {level1_4/2} {t1+2187.5p} {fs/2} {t1+2725p} {fs/2} {t1+2775p}
+ {level1_6/2} {t1+3137.5p} {level1_6/2} {t1+3187.5p} {fs/2})
Vstimn1 thn1 ctn pwl(0 {fs/2} {t1-275p} {fs/2} {t1-225p} {-level1_0/2} {t1+137.5p} {-level1_0/2} {t1+187.5p}
+ {fs/2} {t1+725p} {fs/2} {t1+775p} {-level1_2/2} {t1+1137.5p} {-level1_2/2} {t1+1187.5p} {-fs/2} {t1+1725p}
+ {-fs/2} {t1+1775p} {-level1_4/2} {t1+2137.5p} {-level1_4/2} {t1+2187.5p} {-fs/2} {t1+2725p} {-fs/2}
+ {t1+2775p} {-level1_6/2} {t1+3137.5p} {-level1_6/2} {t1+3187.5p} {-fs/2})
Vstimp2 thp2 ctp pwl(0 {-fs/2} {t2-275p} {-fs/2} {t2-225p} {level2_0/2} {t2+137.5p} {level2_0/2} {t2+187.5p}
+ {-fs/2} {t2+725p} {-fs/2} {t2+775p} {level2_2/2} {t2+1137.5p} {level2_2/2} {t2+1187.5p} {fs/2} {t2+1725p}
+ {fs/2} {t2+1775p} {level2_4/2} {t2+2137.5p} {level2_4/2} {t2+2187.5p} {fs/2} {t2+2725p} {fs/2} {t2+2775p}
+ {level2_6/2} {t2+3137.5p} {level2_6/2} {t2+3187.5p} {fs/2})
Vstimn2 thn2 ctn pwl(0 {fs/2} {t2-275p} {fs/2} {t2-225p} {-level2_0/2} {t2+137.5p} {-level2_0/2} {t2+187.5p}
+ {fs/2} {t2+725p} {fs/2} {t2+775p} {-level2_2/2} {t2+1137.5p} {-level2_2/2} {t2+1187.5p} {-fs/2} {t2+1725p}
+ {-fs/2} {t2+1775p} {-level2_4/2} {t2+2137.5p} {-level2_4/2} {t2+2187.5p} {-fs/2} {t2+2725p} {-fs/2}
+ {t2+2775p} {-level2_6/2} {t2+3137.5p} {-level2_6/2} {t2+3187.5p} {-fs/2})
Vstimp3 thp3 ctp pwl(0 {-fs/2} {t3-275p} {-fs/2} {t3-225p} {level3_0/2} {t3+137.5p} {level3_0/2} {t3+187.5p}
+ {-fs/2} {t3+725p} {-fs/2} {t3+775p} {level3_2/2} {t3+1137.5p} {level3_2/2} {t3+1187.5p} {fs/2} {t3+1725p}
+ {fs/2} {t3+1775p} {level3_4/2} {t3+2137.5p} {level3_4/2} {t3+2187.5p} {fs/2} {t3+2725p} {fs/2} {t3+2775p}
+ {level3_6/2} {t3+3137.5p} {level3_6/2} {t3+3187.5p} {fs/2})
Vstimn3 thn3 ctn pwl(0 {fs/2} {t3-275p} {fs/2} {t3-225p} {-level3_0/2} {t3+137.5p} {-level3_0/2} {t3+187.5p}
+ {fs/2} {t3+725p} {fs/2} {t3+775p} {-level3_2/2} {t3+1137.5p} {-level3_2/2} {t3+1187.5p} {-fs/2} {t3+1725p}
+ {-fs/2} {t3+1775p} {-level3_4/2} {t3+2137.5p} {-level3_4/2} {t3+2187.5p} {-fs/2} {t3+2725p} {-fs/2}
+ {t3+2775p} {-level3_6/2} {t3+3137.5p} {-level3_6/2} {t3+3187.5p} {-fs/2})

* TRACK AND HOLDS
Xth0 thp0 thn0 cap0 cmosb0 hp0 hn0 vdd 0 track_hold
Xth1 thp1 thn1 cap1 cmosb1 hp1 hn1 vdd 0 track_hold
Xth2 thp2 thn2 cap2 cmosb2 hp2 hn2 vdd 0 track_hold
Xth3 thp3 thn3 cap3 cmosb3 hp3 hn3 vdd 0 track_hold

* LADDER AT CODE 27
* The code nearest 400 mVppd at the T/H input with the sampled reference at tt.
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vcode3 code3 0 {vdd}
Vcode4 code4 0 {vdd}
Vcode5 code5 0 0
Xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd 0 ladder

* SUB-ADCS
* Sub-ADC k latches on buffer k+1, and its preamps reset while T/H k holds and phase k+1 is low, as in
* the slice, so each buffer carries a T/H, seven latch pairs with their converters, the resets of two
* sub-ADCs and its capture clock.
Xadc0 hp0 hn0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp1 lckn1 cap1 cmosb1 cap0 cmosb0
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 vbn vdd 0 subadc
Xadc1 hp1 hn1 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp2 lckn2 cap2 cmosb2 cap1 cmosb1
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 vbn vdd 0 subadc
Xadc2 hp2 hn2 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp3 lckn3 cap3 cmosb3 cap2 cmosb2
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vbn vdd 0 subadc
Xadc3 hp3 hn3 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp0 lckn0 cap0 cmosb0 cap3 cmosb3
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 vbn vdd 0 subadc

* CAPTURE FLOPS
Cd0_0 d0_0 0 1f
Cd0_1 d0_1 0 1f
Cd0_2 d0_2 0 1f
Cd0_3 d0_3 0 1f
Cd0_4 d0_4 0 1f
Cd0_5 d0_5 0 1f
Cd0_6 d0_6 0 1f
Cd1_0 d1_0 0 1f
Cd1_1 d1_1 0 1f
Cd1_2 d1_2 0 1f
Cd1_3 d1_3 0 1f
Cd1_4 d1_4 0 1f
Cd1_5 d1_5 0 1f
Cd1_6 d1_6 0 1f
Cd2_0 d2_0 0 1f
Cd2_1 d2_1 0 1f
Cd2_2 d2_2 0 1f
Cd2_3 d2_3 0 1f
Cd2_4 d2_4 0 1f
Cd2_5 d2_5 0 1f
Cd2_6 d2_6 0 1f
Cd3_0 d3_0 0 1f
Cd3_1 d3_1 0 1f
Cd3_2 d3_2 0 1f
Cd3_3 d3_3 0 1f
Cd3_4 d3_4 0 1f
Cd3_5 d3_5 0 1f
Cd3_6 d3_6 0 1f
Ccap0 cap0 0 2f
Ccap1 cap1 0 2f
Ccap2 cap2 0 2f
Ccap3 cap3 0 2f

.csparam wire_factor = {wire_cmp}
.csparam t_sample = {tk}
.csparam full_scale = {fs}
.include $ROOT/benches/draws.sp
* A shunt on every node, 100 Mohm, which the operating point needs at the cold corners, and KLU.
.options rshunt=1e8 klu

* DECIDED LATCHES
* With AC-coupled clocks every latch sits at the clock crossing in the operating point, half on and
* bistable. Each master and slave is held decided while the transient's initial solution is found (no
* uic), and released when the transient starts. The preamps' gates only get a starting guess: held
* at one level while the switches conduct, they pulled the taps with them (the top reference read
* 36.9 mV at the operating point and 80 mV at 1.3 ns, against 131.6 mV when free, at tt).
.ic v(xadc0.xc0.master_p)={vdd} v(xadc0.xc0.master_n)={vdd-0.3} v(xadc0.xc0.slave_p)={vdd} v(xadc0.xc0.slave_n)={vdd-0.3}
.ic v(xadc0.xc1.master_p)={vdd} v(xadc0.xc1.master_n)={vdd-0.3} v(xadc0.xc1.slave_p)={vdd} v(xadc0.xc1.slave_n)={vdd-0.3}
.ic v(xadc0.xc2.master_p)={vdd} v(xadc0.xc2.master_n)={vdd-0.3} v(xadc0.xc2.slave_p)={vdd} v(xadc0.xc2.slave_n)={vdd-0.3}
.ic v(xadc0.xc3.master_p)={vdd} v(xadc0.xc3.master_n)={vdd-0.3} v(xadc0.xc3.slave_p)={vdd} v(xadc0.xc3.slave_n)={vdd-0.3}
.ic v(xadc0.xc4.master_p)={vdd} v(xadc0.xc4.master_n)={vdd-0.3} v(xadc0.xc4.slave_p)={vdd} v(xadc0.xc4.slave_n)={vdd-0.3}
.ic v(xadc0.xc5.master_p)={vdd} v(xadc0.xc5.master_n)={vdd-0.3} v(xadc0.xc5.slave_p)={vdd} v(xadc0.xc5.slave_n)={vdd-0.3}
.ic v(xadc0.xc6.master_p)={vdd} v(xadc0.xc6.master_n)={vdd-0.3} v(xadc0.xc6.slave_p)={vdd} v(xadc0.xc6.slave_n)={vdd-0.3}
.ic v(xadc1.xc0.master_p)={vdd} v(xadc1.xc0.master_n)={vdd-0.3} v(xadc1.xc0.slave_p)={vdd} v(xadc1.xc0.slave_n)={vdd-0.3}
.ic v(xadc1.xc1.master_p)={vdd} v(xadc1.xc1.master_n)={vdd-0.3} v(xadc1.xc1.slave_p)={vdd} v(xadc1.xc1.slave_n)={vdd-0.3}
.ic v(xadc1.xc2.master_p)={vdd} v(xadc1.xc2.master_n)={vdd-0.3} v(xadc1.xc2.slave_p)={vdd} v(xadc1.xc2.slave_n)={vdd-0.3}
.ic v(xadc1.xc3.master_p)={vdd} v(xadc1.xc3.master_n)={vdd-0.3} v(xadc1.xc3.slave_p)={vdd} v(xadc1.xc3.slave_n)={vdd-0.3}
.ic v(xadc1.xc4.master_p)={vdd} v(xadc1.xc4.master_n)={vdd-0.3} v(xadc1.xc4.slave_p)={vdd} v(xadc1.xc4.slave_n)={vdd-0.3}
.ic v(xadc1.xc5.master_p)={vdd} v(xadc1.xc5.master_n)={vdd-0.3} v(xadc1.xc5.slave_p)={vdd} v(xadc1.xc5.slave_n)={vdd-0.3}
.ic v(xadc1.xc6.master_p)={vdd} v(xadc1.xc6.master_n)={vdd-0.3} v(xadc1.xc6.slave_p)={vdd} v(xadc1.xc6.slave_n)={vdd-0.3}
.ic v(xadc2.xc0.master_p)={vdd} v(xadc2.xc0.master_n)={vdd-0.3} v(xadc2.xc0.slave_p)={vdd} v(xadc2.xc0.slave_n)={vdd-0.3}
.ic v(xadc2.xc1.master_p)={vdd} v(xadc2.xc1.master_n)={vdd-0.3} v(xadc2.xc1.slave_p)={vdd} v(xadc2.xc1.slave_n)={vdd-0.3}
.ic v(xadc2.xc2.master_p)={vdd} v(xadc2.xc2.master_n)={vdd-0.3} v(xadc2.xc2.slave_p)={vdd} v(xadc2.xc2.slave_n)={vdd-0.3}
.ic v(xadc2.xc3.master_p)={vdd} v(xadc2.xc3.master_n)={vdd-0.3} v(xadc2.xc3.slave_p)={vdd} v(xadc2.xc3.slave_n)={vdd-0.3}
.ic v(xadc2.xc4.master_p)={vdd} v(xadc2.xc4.master_n)={vdd-0.3} v(xadc2.xc4.slave_p)={vdd} v(xadc2.xc4.slave_n)={vdd-0.3}
.ic v(xadc2.xc5.master_p)={vdd} v(xadc2.xc5.master_n)={vdd-0.3} v(xadc2.xc5.slave_p)={vdd} v(xadc2.xc5.slave_n)={vdd-0.3}
.ic v(xadc2.xc6.master_p)={vdd} v(xadc2.xc6.master_n)={vdd-0.3} v(xadc2.xc6.slave_p)={vdd} v(xadc2.xc6.slave_n)={vdd-0.3}
.ic v(xadc3.xc0.master_p)={vdd} v(xadc3.xc0.master_n)={vdd-0.3} v(xadc3.xc0.slave_p)={vdd} v(xadc3.xc0.slave_n)={vdd-0.3}
.ic v(xadc3.xc1.master_p)={vdd} v(xadc3.xc1.master_n)={vdd-0.3} v(xadc3.xc1.slave_p)={vdd} v(xadc3.xc1.slave_n)={vdd-0.3}
.ic v(xadc3.xc2.master_p)={vdd} v(xadc3.xc2.master_n)={vdd-0.3} v(xadc3.xc2.slave_p)={vdd} v(xadc3.xc2.slave_n)={vdd-0.3}
.ic v(xadc3.xc3.master_p)={vdd} v(xadc3.xc3.master_n)={vdd-0.3} v(xadc3.xc3.slave_p)={vdd} v(xadc3.xc3.slave_n)={vdd-0.3}
.ic v(xadc3.xc4.master_p)={vdd} v(xadc3.xc4.master_n)={vdd-0.3} v(xadc3.xc4.slave_p)={vdd} v(xadc3.xc4.slave_n)={vdd-0.3}
.ic v(xadc3.xc5.master_p)={vdd} v(xadc3.xc5.master_n)={vdd-0.3} v(xadc3.xc5.slave_p)={vdd} v(xadc3.xc5.slave_n)={vdd-0.3}
.ic v(xadc3.xc6.master_p)={vdd} v(xadc3.xc6.master_n)={vdd-0.3} v(xadc3.xc6.slave_p)={vdd} v(xadc3.xc6.slave_n)={vdd-0.3}

* GATES
* A starting guess for the preamps' gates near their crossed taps (0.45 V less and plus 22 mV a
* step). It is released within the operating point's iterations, so it pulls no tap, where .ic did
* ("Comparator bench: gates held at the operating point pulled the ladder's taps"). A guess of
* 0.45 V for every gate lost the operating point at ff_cold.
.nodeset v(xadc0.xc0.xpreamp.gate_p)=0.516 v(xadc0.xc0.xpreamp.gate_n)=0.384
.nodeset v(xadc0.xc1.xpreamp.gate_p)=0.494 v(xadc0.xc1.xpreamp.gate_n)=0.406
.nodeset v(xadc0.xc2.xpreamp.gate_p)=0.472 v(xadc0.xc2.xpreamp.gate_n)=0.428
.nodeset v(xadc0.xc3.xpreamp.gate_p)=0.450 v(xadc0.xc3.xpreamp.gate_n)=0.450
.nodeset v(xadc0.xc4.xpreamp.gate_p)=0.428 v(xadc0.xc4.xpreamp.gate_n)=0.472
.nodeset v(xadc0.xc5.xpreamp.gate_p)=0.406 v(xadc0.xc5.xpreamp.gate_n)=0.494
.nodeset v(xadc0.xc6.xpreamp.gate_p)=0.384 v(xadc0.xc6.xpreamp.gate_n)=0.516
.nodeset v(xadc1.xc0.xpreamp.gate_p)=0.516 v(xadc1.xc0.xpreamp.gate_n)=0.384
.nodeset v(xadc1.xc1.xpreamp.gate_p)=0.494 v(xadc1.xc1.xpreamp.gate_n)=0.406
.nodeset v(xadc1.xc2.xpreamp.gate_p)=0.472 v(xadc1.xc2.xpreamp.gate_n)=0.428
.nodeset v(xadc1.xc3.xpreamp.gate_p)=0.450 v(xadc1.xc3.xpreamp.gate_n)=0.450
.nodeset v(xadc1.xc4.xpreamp.gate_p)=0.428 v(xadc1.xc4.xpreamp.gate_n)=0.472
.nodeset v(xadc1.xc5.xpreamp.gate_p)=0.406 v(xadc1.xc5.xpreamp.gate_n)=0.494
.nodeset v(xadc1.xc6.xpreamp.gate_p)=0.384 v(xadc1.xc6.xpreamp.gate_n)=0.516
.nodeset v(xadc2.xc0.xpreamp.gate_p)=0.516 v(xadc2.xc0.xpreamp.gate_n)=0.384
.nodeset v(xadc2.xc1.xpreamp.gate_p)=0.494 v(xadc2.xc1.xpreamp.gate_n)=0.406
.nodeset v(xadc2.xc2.xpreamp.gate_p)=0.472 v(xadc2.xc2.xpreamp.gate_n)=0.428
.nodeset v(xadc2.xc3.xpreamp.gate_p)=0.450 v(xadc2.xc3.xpreamp.gate_n)=0.450
.nodeset v(xadc2.xc4.xpreamp.gate_p)=0.428 v(xadc2.xc4.xpreamp.gate_n)=0.472
.nodeset v(xadc2.xc5.xpreamp.gate_p)=0.406 v(xadc2.xc5.xpreamp.gate_n)=0.494
.nodeset v(xadc2.xc6.xpreamp.gate_p)=0.384 v(xadc2.xc6.xpreamp.gate_n)=0.516
.nodeset v(xadc3.xc0.xpreamp.gate_p)=0.516 v(xadc3.xc0.xpreamp.gate_n)=0.384
.nodeset v(xadc3.xc1.xpreamp.gate_p)=0.494 v(xadc3.xc1.xpreamp.gate_n)=0.406
.nodeset v(xadc3.xc2.xpreamp.gate_p)=0.472 v(xadc3.xc2.xpreamp.gate_n)=0.428
.nodeset v(xadc3.xc3.xpreamp.gate_p)=0.450 v(xadc3.xc3.xpreamp.gate_n)=0.450
.nodeset v(xadc3.xc4.xpreamp.gate_p)=0.428 v(xadc3.xc4.xpreamp.gate_n)=0.472
.nodeset v(xadc3.xc5.xpreamp.gate_p)=0.406 v(xadc3.xc5.xpreamp.gate_n)=0.494
.nodeset v(xadc3.xc6.xpreamp.gate_p)=0.384 v(xadc3.xc6.xpreamp.gate_n)=0.516

.control
echo "wire_factor = $&wire_factor"

* CASES
* Each sub-ADC runs one or two thresholds in each sign: 3 and 6, 4 and 0, 5 and 1, and 2 rising on
* sub-ADCs 0 to 3, and their mirrors (6-j) falling. Threshold j is ladder pair j, from -3 LSB (j = 0)
* to +3 LSB (j = 6), and worst_threshold prints j. The first rising case of each T/H is sampled at
* t_k = tk + k x 125 ps and the second 1 ns later, and each falling case 2 ns after its mirror.
set cases = ( 1 2 3 4 5 6 7 )
set adc_of = ( 0 0 1 1 2 2 3 )
set latch_of = ( 1 1 2 2 3 3 0 )
set rise_of = ( 3 6 4 0 5 1 2 )
set fall_of = ( 3 0 2 6 1 5 4 )
set slot_of = ( 0 2 0 2 0 2 0 )
set fall_slot_of = ( 4 6 4 6 4 6 4 )
let reference = vector(7)
let applied_low = vector(8)
let applied_fall = vector(8)
let held_low = vector(8)
let held_fall = vector(8)
let preamp_low = vector(8)
let preamp_fall = vector(8)
let slope = vector(8)
let threshold = vector(8)
let gain = vector(8)
let level_rise = vector(8)
let level_fall = vector(8)
let overdrive_rise = vector(8)
let overdrive_fall = vector(8)
let held_rise = vector(8)
let aim = 1.75m
set broken = 0

* REFERENCES AT THE OPERATING POINT
tran 0.5p 1p
foreach j 0 1 2 3 4 5 6
  let const.reference[$j] = v(rp$j)[0]-v(rn$j)[0]
end
let top_mv = const.reference[6]*1000
echo "reference_top_mv = $&top_mv"
destroy $curplot

* THRESHOLDS
* The preamp divides the reference by its coupling ratio and keeps a little of the sample before, so
* each threshold is found on the slice's own preamp, in the sequence of the resolve run. Two runs
* hold each rising case at its reference over 0.89, less and plus 4 mV, and the threshold is where
* the preamp's output at the master's sampling edge crosses zero. The same two runs map the applied
* level to the held one, with the other T/Hs' kicks on the CTLE. The first run goes on to the last
* falling sampling edge with each falling case at its reference over 0.89, and the falling threshold
* is found from there with the gain and slope of the rising case that mirrors it. The falling cases
* are sampled in their own places because neither the T/H nor the preamp's memory is symmetric:
* aimed from the mirror image alone they landed up to 4.6 mV short at ss_hot. The second run ends at
* the last rising sampling edge.
let low_fs = -full_scale
foreach k 0 1 2 3
  alterparam level{$k}_2 = $&low_fs
  alterparam level{$k}_4 = $&full_scale
  alterparam level{$k}_6 = $&full_scale
end
foreach i $cases
  set k = $adc_of[$i]
  set j = $fall_of[$i]
  let const.applied_fall[$i] = const.reference[$j]/0.89
  let probe_level = const.applied_fall[$i]
  alterparam level{$k}_$fall_slot_of[$i] = $&probe_level
end
set probe_stop = ( 4.27n 2.27n )
foreach probe 1 2
  foreach i $cases
    set k = $adc_of[$i]
    set j = $rise_of[$i]
    let const.applied_low[$i] = const.reference[$j]/0.89-4m
    let probe_level = const.applied_low[$i]+($probe - 1)*8m
    alterparam level{$k}_$slot_of[$i] = $&probe_level
  end
  reset
  tran 0.5p $probe_stop[$probe] 0 4p
  foreach i $cases
    set k = $adc_of[$i]
    set j = $rise_of[$i]
    set latch = $latch_of[$i]
    let clock = v(lckp{$latch})-v(lckn{$latch})
    let held_wave = v(hp{$k})-v(hn{$k})
    let preamp_wave = v(xadc{$k}.xc{$j}.pre_p)-v(xadc{$k}.xc{$j}.pre_n)
    let start = t_sample + $k * 125p + $slot_of[$i] * 500p
    meas tran edge when clock=0 fall=1 td=$&start
    meas tran held find held_wave at=$&edge
    meas tran preamp find preamp_wave at=$&edge
    if $probe eq 1
      let const.held_low[$i] = held
      let const.preamp_low[$i] = preamp
      set j = $fall_of[$i]
      let preamp_wave = v(xadc{$k}.xc{$j}.pre_p)-v(xadc{$k}.xc{$j}.pre_n)
      let start = t_sample + $k * 125p + $fall_slot_of[$i] * 500p
      meas tran edge when clock=0 fall=1 td=$&start
      meas tran held find held_wave at=$&edge
      meas tran preamp find preamp_wave at=$&edge
      let const.held_fall[$i] = held
      let const.preamp_fall[$i] = preamp
    else
      let const.gain[$i] = (preamp-const.preamp_low[$i])/(held-const.held_low[$i])
      let const.threshold[$i] = const.held_low[$i]-const.preamp_low[$i]/const.gain[$i]
      let const.slope[$i] = 8m/(held-const.held_low[$i])
      let const.level_rise[$i] = const.applied_low[$i]+(const.threshold[$i]+aim-const.held_low[$i])*const.slope[$i]
      let threshold_mv = const.threshold[$i]*1000
      echo "threshold_mv_adc{$k}_th{$j} = $&threshold_mv"
      if const.gain[$i] lt 0.5
        echo "comparator bench: the preamp of sub-ADC $k at threshold $j has a gain under 0.5"
        set broken = 1
      end
      let fall_threshold = const.held_fall[$i]-const.preamp_fall[$i]/const.gain[$i]
      let const.level_fall[$i] = const.applied_fall[$i]+(fall_threshold-aim-const.held_fall[$i])*const.slope[$i]
      set j = $fall_of[$i]
      let threshold_mv = fall_threshold*1000
      echo "threshold_mv_adc{$k}_th{$j}_fall = $&threshold_mv"
    end
  end
  destroy $curplot
end
let gain_least = vecmin(const.gain[1,7])
let gain_most = vecmax(const.gain[1,7])
echo "preamp_gain_least = $&gain_least"
echo "preamp_gain_most = $&gain_most"

* RESOLVE
* Every case runs at once, each T/H at the low full scale before and between its rising cases and at
* the high one before, between and after its falling cases. The overdrive is the preamp's output at
* the sampling edge over its gain. A run is accepted when every overdrive lies between 1.5 and
* 2.0 mV, and otherwise each case is trimmed towards 1.75 mV and the run repeated, twice at most.
* An overdrive under 2 mV is the harder case, so the figure stays on the safe side. Every run caps
* the time step at 4 ps, which moved the resolve times and overdrives of a 2 ps cap by under 0.4 ps
* and 0.02 mV at tt and ss_hot.
* A case resolves when its output reaches 0.2 or 0.8 vdd on the right side, read between time points,
* and stays there until the retiming latch reopens, 750 ps after the sampling edge. One that never
* does prints 750 ps.
set accepted = 0
set attempt = 0
repeat 3
  if $accepted eq 0
    let count = $attempt + 1
    set attempt = $&count
    if $attempt gt 1
      destroy $curplot
    end
    foreach i $cases
      set k = $adc_of[$i]
      let case_level = const.level_rise[$i]
      alterparam level{$k}_$slot_of[$i] = $&case_level
      let case_level = const.level_fall[$i]
      alterparam level{$k}_$fall_slot_of[$i] = $&case_level
    end
    reset
    tran 0.5p 5.02n 0 4p
    foreach sense 1 -1
      foreach i $cases
        set k = $adc_of[$i]
        if $sense eq 1
          set sign_name = rise
          set j = $rise_of[$i]
          set slot = $slot_of[$i]
        else
          set sign_name = fall
          set j = $fall_of[$i]
          set slot = $fall_slot_of[$i]
        end
        set latch = $latch_of[$i]
        let clock = v(lckp{$latch})-v(lckn{$latch})
        let preamp_wave = v(xadc{$k}.xc{$j}.pre_p)-v(xadc{$k}.xc{$j}.pre_n)
        let start = t_sample + $k * 125p + $slot * 500p
        meas tran edge when clock=0 fall=1 td=$&start
        meas tran preamp find preamp_wave at=$&edge
        let const.overdrive_{$sign_name}[$i] = ($sense)*preamp/const.gain[$i]
      end
    end
    let overdrive_least = vecmin(const.overdrive_rise[1,7])
    let overdrive_most = vecmax(const.overdrive_rise[1,7])
    if vecmin(const.overdrive_fall[1,7]) lt overdrive_least
      let overdrive_least = vecmin(const.overdrive_fall[1,7])
    end
    if vecmax(const.overdrive_fall[1,7]) gt overdrive_most
      let overdrive_most = vecmax(const.overdrive_fall[1,7])
    end
    let least_mv = overdrive_least*1000
    let most_mv = overdrive_most*1000
    echo "resolve run $attempt: overdrive from $&least_mv to $&most_mv mV"
    if overdrive_least ge 1.5m
      if overdrive_most le 2m
        set accepted = 1
      end
    end
    if $accepted eq 0
      foreach i $cases
        let const.level_rise[$i] = const.level_rise[$i]+(aim-const.overdrive_rise[$i])*const.slope[$i]
        let const.level_fall[$i] = const.level_fall[$i]-(aim-const.overdrive_fall[$i])*const.slope[$i]
      end
    end
  end
end
if $accepted eq 0
  echo "comparator bench: some case stays outside 1.5 to 2.0 mV beyond its threshold after three runs"
  set broken = 1
end
echo "resolve_runs = $attempt"
echo "overdrive_least_mv = $&least_mv"
echo "overdrive_largest_mv = $&most_mv"

set worst = -1
set worst_threshold = -1
set worst_adc = -1
set least_reset = 1000
set worst_slave = 0
set least_hold = 10000
foreach sense 1 -1
  foreach i $cases
    set k = $adc_of[$i]
    if $sense eq 1
      set sign_name = rise
      set j = $rise_of[$i]
      set slot = $slot_of[$i]
    else
      set sign_name = fall
      set j = $fall_of[$i]
      set slot = $fall_slot_of[$i]
    end
    set latch = $latch_of[$i]
    set name = adc{$k}_th{$j}_$sign_name
    let clock = v(lckp{$latch})-v(lckn{$latch})
    let start = t_sample + $k * 125p + $slot * 500p
    meas tran edge when clock=0 fall=1 td=$&start
    let overdrive_mv = const.overdrive_{$sign_name}[$i]*1000
    echo "overdrive_mv_$name = $&overdrive_mv"

    * held value against the rising case that it mirrors
    let held_wave = v(hp{$k})-v(hn{$k})
    meas tran held find held_wave at=$&edge
    if $sense eq 1
      let const.held_rise[$i] = held
    else
      let mirror_mv = (held+const.held_rise[$i])*1000
      echo "mirror_mv_$name = $&mirror_mv"
    end

    * output valid and held
    let level_out = ($sense)*(v(d{$k}_{$j})/v(vdd)-0.5)
    meas tran level_edge find level_out at=$&edge
    if level_edge gt -0.3
      echo "comparator bench: $name does not start from the opposite decision"
      set broken = 1
    end
    let window = (time ge edge)*(time le edge+750p)
    let t_last = vecmax(time*window*(level_out le 0.3))
    let t_next = vecmin(time+(time le t_last)*1)
    if t_next gt edge+750p
      let resolve = 750
    else
      meas tran level_last find level_out at=$&t_last
      meas tran level_next find level_out at=$&t_next
      let t_valid = t_last+(0.3-level_last)*(t_next-t_last)/(level_next-level_last)
      let resolve = (t_valid-edge)*1e12
    end
    echo "resolve_ps_$name = $&resolve"

    * slave time and its least level while it holds
    let slave = ($sense)*(v(xadc{$k}.xc{$j}.slave_p)-v(xadc{$k}.xc{$j}.slave_n))
    let t_slave = vecmin(time+(1-(time gt edge)*(slave gt 0.125))*1e-6)
    let slave_time = (t_slave-edge)*1e12
    let holding = (time ge edge+250p)*(time le edge+500p)
    let slave_hold = vecmin(slave*holding+(1-holding))*1000
    echo "slave_ps_$name = $&slave_time"
    echo "slave_hold_mv_$name = $&slave_hold"

    * reset start, the earlier of the hold short's two drives
    let half = v(vdd)[0]/2
    meas tran short_on when v(xadc{$k}.xc{$j}.xpreamp.short_on)=$&half rise=1 td=$&start
    meas tran short_off when v(xadc{$k}.xc{$j}.xpreamp.short_off)=$&half fall=1 td=$&start
    let reset_after = (short_on-edge)*1e12
    if short_off lt short_on
      let reset_after = (short_off-edge)*1e12
    end

    if resolve gt $worst
      set worst = $&resolve
      set worst_threshold = $j
      set worst_adc = $k
    end
    if reset_after lt $least_reset
      set least_reset = $&reset_after
    end
    if slave_time gt $worst_slave
      set worst_slave = $&slave_time
    end
    if slave_hold lt $least_hold
      set least_hold = $&slave_hold
    end
  end
end

if $broken eq 0
  echo "resolve_ps = $worst"
end
echo "worst_threshold = $worst_threshold"
echo "worst_adc = $worst_adc"
echo "reset_after_edge_ps = $least_reset"
echo "slave_ps = $worst_slave"
echo "slave_hold_mv = $least_hold"

* DRAWS
* Each comparator's offset under draws A to C is its threshold with the draw less its threshold
* without. At code 0 every threshold lies within 6 mV of zero, so one sample near zero reads all seven
* comparators of a sub-ADC close to balance, where the pair's gates sit as they do at any threshold of
* any code. One run takes each sub-ADC through six samples: a warm-up at zero, which follows no reset,
* then draws A and B at zero, no draw at -10 mV, draw C at zero and no draw at +10 mV. A sample keeps a
* little of the one before, most in the first few at ss_hot (draw A read 0.22 mV off after a warm-up at
* -10 mV), so the draws sit at the nominal samples' centre and follow a sample at zero where they can.
* Each state is altered into the input devices 190 ps after the sample before it, while that sample's
* preamp resets, which saves a run and its operating point a draw. At tt, draw A's offsets matched the
* threshold runs above with the draw on the instances within 0.06 mV, and a run at code 0 with the draw
* throughout within 0.03 mV. The step is capped at 4 ps as in the runs above, because at 8 ps the run
* stopped at ff_cold with too small a time step in the bias cell.
destroy $curplot
let step = 10m
let low_step = -step
alterparam fs = 0
foreach k 0 1 2 3
  alterparam level{$k}_0 = 0
  alterparam level{$k}_2 = $&low_step
  alterparam level{$k}_4 = $&step
end
reset
foreach i 0 1 3 4
  alter vcode$i dc = 0
end
set draw_names = ( a b c )
set draw_cycles = ( 1 2 4 )
set state_draw = ( a b b c c )
set state_scale = ( 1 1 0 1 0 )
set latch_after = ( 1 2 3 0 )
let stop_at = t_sample-500p+190p
stop when time > $&stop_at
tran 0.5p 3.4n 0 4p
foreach n 1 2 3 4 5
  set draw = $state_draw[$n]
  set scale = $state_scale[$n]
  foreach k 0 1 2 3
    foreach j 0 1 2 3 4 5 6
      let value = $scale*draw_{$draw}_{$k}_{$j}
      alter @n.xadc{$k}.xc{$j}.xpreamp.nip[delvtrand] = $&value
    end
    delete all
    let next = ($n - 1)*4+$k+1
    if next lt 20
      let stop_at = t_sample+(floor(next/4)-1)*500p+(next-4*floor(next/4))*125p+190p
      stop when time > $&stop_at
    end
    resume
  end
end

* Each threshold comes from the two nominal samples, and each draw's from its own sample with the
* nominal gain. The expected offset is the draw over the coupling ratio from the held level to the
* gates, with the sign of vibrad.mismatch (a positive draw lowers the threshold). The offsets are
* printed only when the run reached its end and every one lies within 0.5 mV of its expected value.
let offsets_a = vector(28)
let offsets_b = vector(28)
let offsets_c = vector(28)
let offset_least_gain = 1000
let offset_most_gain = 0
let coupling_least = 1000
let coupling_most = 0
let offset_error = 0
foreach m 1 2 3 4
  let adc_index = $m - 1
  set k = $&adc_index
  set latch = $latch_after[$m]
  let clock = v(lckp{$latch})-v(lckn{$latch})
  let held_wave = v(hp{$k})-v(hn{$k})
  let held_at = vector(6)
  let edge_at = vector(6)
  foreach n 1 2 3 4 5
    let start = t_sample+$k*125p+($n - 1)*500p
    meas tran edge when clock=0 fall=1 td=$&start
    meas tran held find held_wave at=$&edge
    let edge_at[$n] = edge
    let held_at[$n] = held
  end
  foreach j 0 1 2 3 4 5 6
    let preamp_wave = v(xadc{$k}.xc{$j}.pre_p)-v(xadc{$k}.xc{$j}.pre_n)
    let gate_wave = v(xadc{$k}.xc{$j}.xpreamp.gate_p)-v(xadc{$k}.xc{$j}.xpreamp.gate_n)
    let preamp_at = vector(6)
    let gate_at = vector(6)
    foreach n 1 2 3 4 5
      let at_edge = edge_at[$n]
      meas tran preamp find preamp_wave at=$&at_edge
      meas tran gate find gate_wave at=$&at_edge
      let preamp_at[$n] = preamp
      let gate_at[$n] = gate
    end
    let gain = (preamp_at[5]-preamp_at[3])/(held_at[5]-held_at[3])
    let coupling = (gate_at[5]-gate_at[3])/(held_at[5]-held_at[3])
    let nominal = (held_at[3]+held_at[5])/2-(preamp_at[3]+preamp_at[5])/(2*gain)
    let offset_least_gain = offset_least_gain-(gain lt offset_least_gain)*(offset_least_gain-gain)
    let offset_most_gain = offset_most_gain+(gain gt offset_most_gain)*(gain-offset_most_gain)
    let coupling_least = coupling_least-(coupling lt coupling_least)*(coupling_least-coupling)
    let coupling_most = coupling_most+(coupling gt coupling_most)*(coupling-coupling_most)
    let comparator_index = $k*7+$j
    foreach d 1 2 3
      set draw = $draw_names[$d]
      set n = $draw_cycles[$d]
      let offset = held_at[$n]-preamp_at[$n]/gain-nominal
      let expected = -draw_{$draw}_{$k}_{$j}/coupling
      let offsets_{$draw}[comparator_index] = offset
      let offset_error = offset_error+(abs(offset-expected) gt offset_error)*(abs(offset-expected)-offset_error)
    end
  end
end
let offset_error_mv = offset_error*1000
echo "offset_gain_least = $&offset_least_gain"
echo "offset_gain_most = $&offset_most_gain"
echo "coupling_least = $&coupling_least"
echo "coupling_most = $&coupling_most"
echo "offset_error_worst_mv = $&offset_error_mv"
let run_end = time[length(time)-1]
if run_end lt 3.399n
  echo "comparator bench: the draws' run stopped at $&run_end s"
else
  if offset_error gt 0.5m
    echo "comparator bench: a draw's offset is more than 0.5 mV from its draw over the coupling ratio"
  else
    foreach draw a b c
      foreach m 1 2 3 4
        let adc_index = $m - 1
        set k = $&adc_index
        foreach j 0 1 2 3 4 5 6
          let offset_mv = offsets_{$draw}[$k*7+$j]*1000
          echo "offset_mv_{$draw}_adc{$k}_th{$j} = $&offset_mv"
        end
      end
      let worst_mv = vecmax(abs(offsets_{$draw}))*1000
      echo "offset_worst_{$draw}_mv = $&worst_mv"
    end
  end
end
.endc
.end
