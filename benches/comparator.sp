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
* Buffer 0 times T/H k, buffer 1 the comparators of sub-ADC k. Buffers 2 and 3 sit on the
* swapped pairs as in the slice and load the bench phases only.
Xck0 ckip ckin lckp0 lckn0 cap0 cmosb0 vcm_clk vbn vdd 0 clkbuf
Xck1 ckqp ckqn lckp1 lckn1 cap1 cmosb1 vcm_clk vbn vdd 0 clkbuf
Xck2 ckin ckip lckp2 lckn2 cap2 cmosb2 vcm_clk vbn vdd 0 clkbuf
Xck3 ckqn ckqp lckp3 lckn3 cap3 cmosb3 vcm_clk vbn vdd 0 clkbuf

* DATA
* The CTLE sits at its own operating point and sets the common mode and source impedance, and the
* stimulus is added in series with its outputs. The value under test arrives as T/H k opens, a whole
* track phase before the sample. The opposite full scale arrives just after the sampling edge, so its
* feedthrough into the held value does not move the overdrive, and is tracked from t_s + 125 ps.
.param tk=1370.83p fs=0.2 thr=0 sense=1 adjust=0
.param vfin={thr+sense*2m+adjust}
Xctle vcm_in vcm_in ctp ctn vbn vdd 0 ctle
Vstimp thp ctp pwl(0 {-sense*fs/2} {tk-275p} {-sense*fs/2} {tk-225p} {vfin/2} {tk+137.5p} {vfin/2} {tk+187.5p} {-sense*fs/2})
Vstimn thn ctn pwl(0 {sense*fs/2} {tk-275p} {sense*fs/2} {tk-225p} {-vfin/2} {tk+137.5p} {-vfin/2} {tk+187.5p} {sense*fs/2})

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
* Sub-ADC k holds the comparators under test (3 at threshold 0, 6 at +3 LSB). Sub-ADC k-1 is
* buffer 0's latch and retiming load. It takes T/H k+1 in place of T/H k-1, which is not built here.
Xadc hp0 hn0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp1 lckn1 cap1 cmosb1
+ dut0 dut1 dut2 dut3 dut4 dut5 dut6 vbn vdd 0 subadc
Xload hp1 hn1 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp0 lckn0 cap0 cmosb0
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

.csparam wire_factor = {wire_cmp}
.csparam t_sample = {tk}
* A shunt on every node, as in the lane but 100 Mohm, which the operating point needs at the cold
* corners. It leaks under 10 nA a node. With the latches decided, the default solver still lost the
* operating point of one trimmed case at ff_hot, and KLU converged at every corner.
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

.control
echo "wire_factor = $&wire_factor"

* THRESHOLDS AT THE OPERATING POINT
* A transient of one step gives the operating point with the latches decided, which op would not.
tran 0.5p 1p
let thr_top_mv = (v(rp6)[0]-v(rn6)[0])*1000
echo "threshold_top_mv = $&thr_top_mv"
let level = v(rp3)[0]-v(rn3)[0]
set thr0 = $&level
let level = v(rp6)[0]-v(rn6)[0]
set thr6 = $&level

* RESOLVE CASES
* The T/H keeps about 1 % of the full-scale step before it, so each case runs first to its sampling
* edge and the value is then trimmed to hold 2 mV beyond the threshold at that edge. The preamp's
* gain is read from the change that the trim makes at the edge.
* A case resolves when its output reaches 0.2 or 0.8 vdd on the right side and stays there until
* the retiming latch reopens, 750 ps after the sampling edge. One that never does prints 750 ps.
set worst = 0
set worst_slave = 0
foreach k 1 2 3 4
  if $k eq 1
    set name = zero_rise
    set thr = $thr0
    set sense = 1
  end
  if $k eq 2
    set name = zero_fall
    set thr = $thr0
    set sense = -1
  end
  if $k eq 3
    set name = top_rise
    set thr = $thr6
    set sense = 1
  end
  if $k eq 4
    set name = top_fall
    set thr = $thr6
    set sense = -1
  end
  alterparam thr = $thr
  alterparam sense = $sense
  alterparam adjust = 0
  foreach pass 1 2
    if $pass eq 1
      set stop = 1.53n
    else
      set stop = 2.33n
    end
    reset
    tran 0.5p $stop 0 1p
    if $k le 2
      let out = v(dut3)
      let slave = $sense*(v(xadc.xc3.slave_p)-v(xadc.xc3.slave_n))
      let preamp_out = $sense*(v(xadc.xc3.pre_p)-v(xadc.xc3.pre_n))
      let reference = v(rp3)-v(rn3)
    else
      let out = v(dut6)
      let slave = $sense*(v(xadc.xc6.slave_p)-v(xadc.xc6.slave_n))
      let preamp_out = $sense*(v(xadc.xc6.pre_p)-v(xadc.xc6.pre_n))
      let reference = v(rp6)-v(rn6)
    end

    * sampling edge at the latch clock crossing of buffer 1
    let clock = v(lckp1)-v(lckn1)
    let after_tk = time gt t_sample
    let t_edge = vecmin(time+(1-after_tk*(clock lt 0))*1e-6)

    * held overdrive and preamp output at the sampling edge
    let overdrive = $sense*(v(hp0)-v(hn0)-reference)
    meas tran held find overdrive at=$&t_edge
    meas tran preamp find preamp_out at=$&t_edge
    if $pass eq 1
      let correction = $sense*(2m-held)
      set adjust = $&correction
      alterparam adjust = $adjust
      set held_first = $&held
      set preamp_first = $&preamp
    end
  end
  let gain = (preamp-$preamp_first)/(held-$held_first)
  if $k eq 1
    echo "preamp_gain = $&gain"
  end
  if $k eq 3
    echo "preamp_gain_top = $&gain"
  end
  let held_mv = held*1000
  echo "overdrive_mv_$name = $&held_mv"
  let edge_delay = (t_edge-t_sample-125p)*1e12
  echo "edge_delay_ps_$name = $&edge_delay"

  * output valid and held
  let window = (time ge t_edge)*(time le t_edge+750p)
  let level = $sense*(out/v(vdd)-0.5)
  let t_last = vecmax(time*window*(level le 0.3))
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
