comparator resolve at the slice's hand-over, full scale then 2 mV beyond the threshold then full scale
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
* The CTLE sits at its own operating point and sets the common mode and source impedance, and the
* stimulus is added in series with its outputs. The value under test arrives as T/H 0 opens, a whole
* track phase before the sample, and the opposite full scale arrives just after the sampling edge.
.param tk=1370.83p fs=0.2 sense=1 level=0
Xctle vcm_in vcm_in ctp ctn vbn vdd 0 ctle
Vstimp thp ctp pwl(0 {-sense*fs/2} {tk-275p} {-sense*fs/2} {tk-225p} {level/2} {tk+137.5p} {level/2} {tk+187.5p} {-sense*fs/2})
Vstimn thn ctn pwl(0 {sense*fs/2} {tk-275p} {sense*fs/2} {tk-225p} {-level/2} {tk+137.5p} {-level/2} {tk+187.5p} {sense*fs/2})

* TRACK AND HOLDS
Xth0 thp thn cap0 cmosb0 hp0 hn0 vdd 0 track_hold
Xth1 thp thn cap1 cmosb1 hp1 hn1 vdd 0 track_hold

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
* Sub-ADC 0 holds the comparators under test (3 at threshold 0, 6 at +3 LSB). The second sub-ADC
* latches on buffer 0, as sub-ADC 3 does, and its preamps reset on buffer 1, as sub-ADC 1's do, so each
* buffer carries the slice's load: a T/H, seven latch pairs with their converters and seven preamp
* resets. Buffers 2 and 3 sit on the swapped pairs as in the slice and load the bench phases only.
Xadc hp0 hn0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp1 lckn1 cap1 cmosb1 cap0 cmosb0
+ dut0 dut1 dut2 dut3 dut4 dut5 dut6 vbn vdd 0 subadc
Xload hp1 hn1 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp0 lckn0 cap0 cmosb0 cap1 cmosb1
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
Ccap0 cap0 0 2f
Ccap1 cap1 0 2f

.csparam wire_factor = {wire_cmp}
.csparam t_sample = {tk}
* A shunt on every node, 100 Mohm, which the operating point needs at the cold corners, and KLU.
.options rshunt=1e8 klu

* DECIDED LATCHES
* With AC-coupled clocks every latch sits at the clock crossing in the operating point, half on and
* bistable. Each master and slave is held decided while the transient's initial solution is found (no
* uic), and released when the transient starts. The preamps' gates only get a starting guess: held
* at one level while the switches conduct, they pulled the taps with them (the top reference read
* 36.9 mV at the operating point and 80 mV at 1.3 ns, against 131.6 mV when free, at tt).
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
echo "wire_factor = $&wire_factor"

* THRESHOLDS AT THE OPERATING POINT
tran 0.5p 1p
let reference = v(rp3)[0]-v(rn3)[0]
set ref0 = $&reference
let reference = v(rp6)[0]-v(rn6)[0]
set ref6 = $&reference
let top_mv = reference*1000
echo "reference_top_mv = $&top_mv"

* RESOLVE CASES
* The preamp divides the reference by its coupling ratio, so the threshold is found first. Two runs to
* the sampling edge at 4 mV either side of the reference over 0.89 give the held values and preamp
* outputs, whose zero crossing is the threshold, and the third run holds 2 mV beyond it.
* The time step is capped at 2 ps, and the resolve time is read on the time points, so it is
* quantized to 2 ps at most.
* A case resolves when its output reaches 0.2 or 0.8 vdd on the right side and stays there until
* the retiming latch reopens, 750 ps after the sampling edge. One that never does prints 750 ps.
set worst = 0
set worst_slave = 0
foreach k 1 2 3 4
  if $k eq 1
    set name = zero_rise
    set ref = $ref0
    set sense = 1
  end
  if $k eq 2
    set name = zero_fall
    set ref = $ref0
    set sense = -1
  end
  if $k eq 3
    set name = top_rise
    set ref = $ref6
    set sense = 1
  end
  if $k eq 4
    set name = top_fall
    set ref = $ref6
    set sense = -1
  end
  alterparam sense = $sense
  foreach pass 1 2 3
    if $pass eq 1
      let applied = $ref / 0.89 - 4m
      set stop = 1.53n
    end
    if $pass eq 2
      let applied = $ref / 0.89 + 4m
      set stop = 1.53n
    end
    if $pass eq 3
      set stop = 2.33n
    end
    set applied_value = $&applied
    alterparam level = $applied_value
    reset
    tran 0.5p $stop 0 2p
    if $k le 2
      let out = v(dut3)
      let slave = $sense*(v(xadc.xc3.slave_p)-v(xadc.xc3.slave_n))
      let preamp_out = v(xadc.xc3.pre_p)-v(xadc.xc3.pre_n)
    else
      let out = v(dut6)
      let slave = $sense*(v(xadc.xc6.slave_p)-v(xadc.xc6.slave_n))
      let preamp_out = v(xadc.xc6.pre_p)-v(xadc.xc6.pre_n)
    end

    * sampling edge at the latch clock crossing of buffer 1
    let clock = v(lckp1)-v(lckn1)
    let after_tk = time gt t_sample
    let t_edge = vecmin(time+(1-after_tk*(clock lt 0))*1e-6)
    let held_wave = v(hp0)-v(hn0)
    meas tran held find held_wave at=$&t_edge
    meas tran preamp find preamp_out at=$&t_edge
    if $pass eq 1
      set held_one = $&held
      set preamp_one = $&preamp
      set applied_one = $applied_value
    end
    if $pass eq 2
      let gain = (preamp-$preamp_one)/(held-$held_one)
      let threshold = held-preamp/gain
      let applied = $applied_value + ($&threshold+$sense*2m-held)*($applied_value - $applied_one)/(held-$held_one)
      set threshold_value = $&threshold
      set gain_value = $&gain
    end
  end
  if $k eq 1
    echo "preamp_gain = $gain_value"
  end
  if $k eq 3
    echo "preamp_gain_top = $gain_value"
  end
  let threshold_mv = $threshold_value*1000
  echo "threshold_mv_$name = $&threshold_mv"
  let overdrive_mv = $sense*(held-$threshold_value)*1000
  echo "overdrive_mv_$name = $&overdrive_mv"
  let edge_delay = (t_edge-t_sample-125p)*1e12
  echo "edge_delay_ps_$name = $&edge_delay"

  * output valid and held
  let window = (time ge t_edge)*(time le t_edge+750p)
  let level_out = $sense*(out/v(vdd)-0.5)
  let t_last = vecmax(time*window*(level_out le 0.3))
  let resolve = (t_last-t_edge)*1e12
  echo "resolve_ps_$name = $&resolve"

  * slave time and its least level while it holds
  let t_slave = vecmin(time+(1-(time gt t_edge)*(slave gt 0.125))*1e-6)
  let slave_time = (t_slave-t_edge)*1e12
  echo "slave_ps_$name = $&slave_time"
  let holding = (time ge t_edge+250p)*(time le t_edge+500p)
  let slave_hold = vecmin(slave*holding+(1-holding))*1000
  echo "slave_hold_mv_$name = $&slave_hold"

  if resolve gt $worst
    set worst = $&resolve
  end
  if slave_time gt $worst_slave
    set worst_slave = $&slave_time
  end
end
echo "resolve_ps = $worst"
echo "slave_ps = $worst_slave"
.endc
.end
