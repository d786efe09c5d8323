master and slave latch swing, loop gain and clock headroom in the slice's clocking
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
* Buffer 0 times T/H k, buffer 1 the comparators of sub-ADC k. Buffers 2 and 3 sit on the
* swapped pairs as in the slice and load the bench phases only.
Xck0 ckip ckin lckp0 lckn0 cap0 cmosb0 vcm_clk vbn vdd 0 clkbuf
Xck1 ckqp ckqn lckp1 lckn1 cap1 cmosb1 vcm_clk vbn vdd 0 clkbuf
Xck2 ckin ckip lckp2 lckn2 cap2 cmosb2 vcm_clk vbn vdd 0 clkbuf
Xck3 ckqn ckqp lckp3 lckn3 cap3 cmosb3 vcm_clk vbn vdd 0 clkbuf

* DATA
* The CTLE sets the common mode and source impedance, and the stimulus is added in series with its
* outputs. The held value alternates between +10 and -10 mV from one sample of T/H k to the next.
.param tk=1370.83p
Xctle vcm_in vcm_in ctp ctn vbn vdd 0 ctle
Vstimp thp ctp pwl(0 -5m {tk-275p} -5m {tk-225p} 5m {tk+225p} 5m {tk+275p} -5m {tk+725p} -5m r={tk-275p})
Vstimn thn ctn pwl(0 5m {tk-275p} 5m {tk-225p} -5m {tk+225p} -5m {tk+275p} 5m {tk+725p} 5m r={tk-275p})

* TRACK AND HOLDS
* T/H k+1 is buffer 1's own T/H load.
Xth0 thp thn cap0 cmosb0 hp0 hn0 vdd 0 track_hold
Xth1 thp thn cap1 cmosb1 hp1 hn1 vdd 0 track_hold

* LADDER AT CODE 31
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 {vdd}
Vcode5 code5 0 0
Xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd 0 ladder

* SUB-ADCS
* Comparator 3 of sub-ADC k (threshold 0) is the latch pair under test. Sub-ADC k-1 is buffer 0's
* latch and retiming load. Both its inputs sit on one output of T/H k+1, so its comparator 3 has no
* input at all and its master starts each hold at balance, where the loop gain is read. Its preamps
* reset on buffer 1's CMOS clock, which stands in for sub-ADC k+1's preamps, so each buffer carries
* the slice's load: buffer 0 T/H k, sub-ADC k's resets and sub-ADC k-1's latches, buffer 1 T/H k+1,
* sub-ADC k's latches and seven resets.
Xadc hp0 hn0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp1 lckn1 cap1 cmosb1 cap0 cmosb0
+ dut0 dut1 dut2 dut3 dut4 dut5 dut6 vbn vdd 0 subadc
Xload hp1 hp1 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp0 lckn0 cap0 cmosb0 cap1 cmosb1
+ load0 load1 load2 load3 load4 load5 load6 vbn vdd 0 subadc

* CAPTURE FLOPS
Cdut0 dut0 0 1f
Cdut1 dut1 0 1f
Cdut2 dut2 0 1f
Cdut3 dut3 0 1f
Cdut4 dut4 0 1f
Cdut5 dut5 0 1f
Cdut6 dut6 0 1f
Cload0 load0 0 1f
Cload1 load1 0 1f
Cload2 load2 0 1f
Cload3 load3 0 1f
Cload4 load4 0 1f
Cload5 load5 0 1f
Cload6 load6 0 1f

.csparam t_sample = {tk}
.csparam load_resistance = {2k*res_scale}
* A shunt on every node, as in the lane but 100 Mohm, which the operating point needs at the cold
* corners. It leaks under 10 nA a node. With KLU the operating point at tt and -40 C needs dynamic
* gmin stepping only, where the default solver went on to true gmin and source stepping.
.options rshunt=1e8 klu


* DECIDED LATCHES
* With AC-coupled clocks every latch sits at the clock crossing in the operating point, half on and
* bistable, and the operating point fails at some corners. Each master and slave is held decided while
* the transient's initial solution is found (no uic), and released when the transient starts.
.ic v(xadc.xc0.master_p)={vdd} v(xadc.xc0.master_n)={vdd-0.3}
.ic v(xadc.xc0.slave_p)={vdd} v(xadc.xc0.slave_n)={vdd-0.3}
.ic v(xadc.xc1.master_p)={vdd} v(xadc.xc1.master_n)={vdd-0.3}
.ic v(xadc.xc1.slave_p)={vdd} v(xadc.xc1.slave_n)={vdd-0.3}
.ic v(xadc.xc2.master_p)={vdd} v(xadc.xc2.master_n)={vdd-0.3}
.ic v(xadc.xc2.slave_p)={vdd} v(xadc.xc2.slave_n)={vdd-0.3}
.ic v(xadc.xc3.master_p)={vdd} v(xadc.xc3.master_n)={vdd-0.3}
.ic v(xadc.xc3.slave_p)={vdd} v(xadc.xc3.slave_n)={vdd-0.3}
.ic v(xadc.xc4.master_p)={vdd} v(xadc.xc4.master_n)={vdd-0.3}
.ic v(xadc.xc4.slave_p)={vdd} v(xadc.xc4.slave_n)={vdd-0.3}
.ic v(xadc.xc5.master_p)={vdd} v(xadc.xc5.master_n)={vdd-0.3}
.ic v(xadc.xc5.slave_p)={vdd} v(xadc.xc5.slave_n)={vdd-0.3}
.ic v(xadc.xc6.master_p)={vdd} v(xadc.xc6.master_n)={vdd-0.3}
.ic v(xadc.xc6.slave_p)={vdd} v(xadc.xc6.slave_n)={vdd-0.3}
.ic v(xload.xc0.master_p)={vdd} v(xload.xc0.master_n)={vdd-0.3}
.ic v(xload.xc0.slave_p)={vdd} v(xload.xc0.slave_n)={vdd-0.3}
.ic v(xload.xc1.master_p)={vdd} v(xload.xc1.master_n)={vdd-0.3}
.ic v(xload.xc1.slave_p)={vdd} v(xload.xc1.slave_n)={vdd-0.3}
.ic v(xload.xc2.master_p)={vdd} v(xload.xc2.master_n)={vdd-0.3}
.ic v(xload.xc2.slave_p)={vdd} v(xload.xc2.slave_n)={vdd-0.3}
.ic v(xload.xc3.master_p)={vdd} v(xload.xc3.master_n)={vdd-0.3}
.ic v(xload.xc3.slave_p)={vdd} v(xload.xc3.slave_n)={vdd-0.3}
.ic v(xload.xc4.master_p)={vdd} v(xload.xc4.master_n)={vdd-0.3}
.ic v(xload.xc4.slave_p)={vdd} v(xload.xc4.slave_n)={vdd-0.3}
.ic v(xload.xc5.master_p)={vdd} v(xload.xc5.master_n)={vdd-0.3}
.ic v(xload.xc5.slave_p)={vdd} v(xload.xc5.slave_n)={vdd-0.3}
.ic v(xload.xc6.master_p)={vdd} v(xload.xc6.master_n)={vdd-0.3}
.ic v(xload.xc6.slave_p)={vdd} v(xload.xc6.slave_n)={vdd-0.3}

* LEVELS
* vcm_in at its divider level and vref_cm near its replica level are held while the operating point
* is found and released when the transient starts. Without them the operating point at ss, -40 C
* ends with NaN in every node, with the old bias cell as soon as vref_cm moves by 4 mV as well.
.ic v(vcm_in)={0.7143*vdd} v(vref_cm)={0.6429*vdd}

* GATES
* A starting guess for the preamps' gates near their crossed taps (0.45 V less and plus 22 mV a
* step). It is released within the operating point's iterations, so it pulls no tap, where .ic did
* (doc/failures/comparator-bench-gate-ic.md). A guess of 0.45 V for every gate lost the operating
* point at ff_cold.
.nodeset v(xadc.xc0.xpreamp.gate_p)=0.516 v(xadc.xc0.xpreamp.gate_n)=0.384
.nodeset v(xadc.xc1.xpreamp.gate_p)=0.494 v(xadc.xc1.xpreamp.gate_n)=0.406
.nodeset v(xadc.xc2.xpreamp.gate_p)=0.472 v(xadc.xc2.xpreamp.gate_n)=0.428
.nodeset v(xadc.xc3.xpreamp.gate_p)=0.450 v(xadc.xc3.xpreamp.gate_n)=0.450
.nodeset v(xadc.xc4.xpreamp.gate_p)=0.428 v(xadc.xc4.xpreamp.gate_n)=0.472
.nodeset v(xadc.xc5.xpreamp.gate_p)=0.406 v(xadc.xc5.xpreamp.gate_n)=0.494
.nodeset v(xadc.xc6.xpreamp.gate_p)=0.384 v(xadc.xc6.xpreamp.gate_n)=0.516
.nodeset v(xload.xc0.xpreamp.gate_p)=0.516 v(xload.xc0.xpreamp.gate_n)=0.384
.nodeset v(xload.xc1.xpreamp.gate_p)=0.494 v(xload.xc1.xpreamp.gate_n)=0.406
.nodeset v(xload.xc2.xpreamp.gate_p)=0.472 v(xload.xc2.xpreamp.gate_n)=0.428
.nodeset v(xload.xc3.xpreamp.gate_p)=0.450 v(xload.xc3.xpreamp.gate_n)=0.450
.nodeset v(xload.xc4.xpreamp.gate_p)=0.428 v(xload.xc4.xpreamp.gate_n)=0.472
.nodeset v(xload.xc5.xpreamp.gate_p)=0.406 v(xload.xc5.xpreamp.gate_n)=0.494
.nodeset v(xload.xc6.xpreamp.gate_p)=0.384 v(xload.xc6.xpreamp.gate_n)=0.516

.control
save all @n.xload.xc3.xmaster.nrp[gm] @n.xload.xc3.xmaster.nrn[gm]
tran 0.5p 2.5n 0 1p

* SAMPLING EDGES
let clock = v(lckp1)-v(lckn1)
let after_tk = time gt t_sample
let t_first = vecmin(time+(1-after_tk*(clock lt 0))*1e-6)
let after_first = time gt t_first+10p
let t_rise = vecmin(time+(1-after_first*(clock gt 0))*1e-6)
let after_rise = time gt t_rise+10p
let t_second = vecmin(time+(1-after_rise*(clock lt 0))*1e-6)

* SWING
* Each decision is read 450 ps after its edge, late in the slave's hold.
let slave = v(xadc.xc3.slave_p)-v(xadc.xc3.slave_n)
let t_read = t_first+450p
meas tran first_level find slave at=$&t_read
let t_read = t_second+450p
meas tran second_level find slave at=$&t_read
let swing = abs(first_level-second_level)*1000
echo "swing_mvppd = $&swing"

* LOOP GAIN
* Read on the balanced master 15 ps after its clock crossing, once the hold current has settled and
* before the slave's kickback, regenerated, moves it far off balance. The mean of the two devices'
* gm is close to the balanced gm for a moderate imbalance, which is printed beside it.
let load_clock = v(lckp0)-v(lckn0)
let after_early = time gt t_sample-50p
let t_load_edge = vecmin(time+(1-after_early*(load_clock lt 0))*1e-6)
let t_balanced = t_load_edge+15p
let master = v(xload.xc3.master_p)-v(xload.xc3.master_n)
meas tran imbalance find master at=$&t_balanced
let imbalance_mv = imbalance*1000
echo "balance_mv = $&imbalance_mv"
set resistance = $&load_resistance
let gain = (@n.xload.xc3.xmaster.nrp[gm]+@n.xload.xc3.xmaster.nrn[gm])/2*$resistance
meas tran loop_gain find gain at=$&t_balanced
echo "loop_gain = $&loop_gain"

* CLOCK PAIR HEADROOM
* clock_vds_mv is the least drain voltage of the master's track clock device (Nckp, drain on the
* track node) over the whole of the master's track phase after the first decision, from the
* clock's rising crossing to its next falling one. The device is fully on there, so this is where its
* headroom is least. The other clock devices' drains are printed beside it, late in each phase.
* A track phase that is not near 250 ps means the crossings were misread, and then no figure is
* printed, so that the row fails.
let track_phase_ps = (t_second-t_rise)*1e12
echo "track_phase_ps = $&track_phase_ps"
let in_track = (time gt t_rise)*(time lt t_second)
let clock_vds_mv = vecmin(v(xadc.xc3.xmaster.track)+(1-in_track)*10)*1000
if track_phase_ps gt 200
  if track_phase_ps lt 300
    echo "clock_vds_mv = $&clock_vds_mv"
  end
end
meas tran balanced_vds find v(xload.xc3.xmaster.hold) at=$&t_balanced
let t_read = t_first+200p
meas tran vds_master find v(xadc.xc3.xmaster.hold) at=$&t_read
meas tran vds_slave_track find v(xadc.xc3.xslave.track) at=$&t_read
let t_read = t_first+450p
meas tran vds_slave find v(xadc.xc3.xslave.hold) at=$&t_read
meas tran vds_master_track find v(xadc.xc3.xmaster.track) at=$&t_read
let balanced_vds_mv = balanced_vds*1000
echo "balanced_vds_mv = $&balanced_vds_mv"
.endc
.end
