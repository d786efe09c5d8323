comparator resolve after a full-scale opposite sample
.include $ROOT/circuits/comparator.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 40u
Nbias vbn vbn 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-7 pdej=2.7e-7
Iclk vdd vcm_clk 20u
Nclk vcm_clk vcm_clk 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-7 pdej=2.7e-7

* CLOCKS
* Latch clock falls at 0.5, 1.0 and 1.5 ns, the last being the sampling edge under test.
.param ts=1.5n
Ecm clk_cm 0 vcm_clk 0 1
Vlckp lckp_src clk_cm PULSE(-0.15 0.15 0.2375n 25p 25p 225p 500p)
Vlckn lckn_src clk_cm PULSE(0.15 -0.15 0.2375n 25p 25p 225p 500p)
Rlckp lckp_src lckp 100
Rlckn lckn_src lckn 100
Vck ck_src 0 PULSE(0 {vdd} 0.2375n 25p 25p 225p 500p)
Vckb ckb_src 0 PULSE({vdd} 0 0.2375n 25p 25p 225p 500p)
Rck ck_src ck 100
Rckb ckb_src ckb 100

* HELD INPUT AND THRESHOLD
* The held value steps to threshold + 2 mV (sign sense) 125 ps before ts and back to full scale 375 ps after it.
.param thr=0 sense=1
.param vpre={-sense*0.2} vfin={thr+sense*2m}
Vcm in_cm 0 0.45
Vsweepp inp_src inp_held 0
Vinp inp_held in_cm PWL(0 {vpre/2} {ts-137.5p} {vpre/2} {ts-112.5p} {vfin/2} {ts+362.5p} {vfin/2} {ts+387.5p} {vpre/2})
Vsweepn inn_src inn_held 0
Vinn inn_held in_cm PWL(0 {-vpre/2} {ts-137.5p} {-vpre/2} {ts-112.5p} {-vfin/2} {ts+362.5p} {-vfin/2} {ts+387.5p} {-vpre/2})
* 300 ohm stands in for the track-and-hold switch.
Rinp inp_src inp 300
Rinn inn_src inn 300
Vrefp refp_src 0 {0.45+thr/2}
Vrefn refn_src 0 {0.45-thr/2}
Rrefp refp_src refp 150
Rrefn refn_src refn 150

* COMPARATOR
* 1 fF at out stands in for the capture flop.
Xcmp inp inn refp refn lckp lckn ck ckb out vbn vdd 0 comparator
Cout out 0 1f
.csparam wire_factor = {wire_cmp}

.control
echo "wire_factor = $&wire_factor"
* The held input sits at -200 mV in the operating point. The sweep sources add 200 mV plus the threshold, 1 mV either side, and keep the common mode.
alter vsweepp 0.0995
alter vsweepn -0.0995
op
let low_side = v(xcmp.pre_p)-v(xcmp.pre_n)
set low = $&low_side
alter vsweepp 0.1005
alter vsweepn -0.1005
op
let gain_zero = (v(xcmp.pre_p)-v(xcmp.pre_n)-$low)/2e-3
echo "preamp_gain = $&gain_zero"
alterparam thr=0.15
reset
alter vsweepp 0.1745
alter vsweepn -0.1745
op
let low_side = v(xcmp.pre_p)-v(xcmp.pre_n)
set low = $&low_side
alter vsweepp 0.1755
alter vsweepn -0.1755
op
let gain_top = (v(xcmp.pre_p)-v(xcmp.pre_n)-$low)/2e-3
echo "preamp_gain_top = $&gain_top"
set worst = 0
set worst_slave = 0
foreach k 1 2 3 4
  if $k eq 1
    set name = zero_rise
    alterparam thr=0
    alterparam sense=1
  end
  if $k eq 2
    set name = zero_fall
    alterparam thr=0
    alterparam sense=-1
  end
  if $k eq 3
    set name = top_rise
    alterparam thr=0.15
    alterparam sense=1
  end
  if $k eq 4
    set name = top_fall
    alterparam thr=0.15
    alterparam sense=-1
  end
  reset
  tran 0.5p 2.3n 0 0.5p
  let direction = 1
  if $k eq 2 or $k eq 4
    let direction = -1
  end
  let level = direction*(v(out)/v(vdd)-0.5)
  let slave = direction*(v(xcmp.slave_p)-v(xcmp.slave_n))
  let after = time gt 1.5e-9
  let t_out = vecmin(time+(1-after*(level gt 0.3))*1e-6)
  let t_slave = vecmin(time+(1-after*(slave gt 0.125))*1e-6)
  let resolve = (t_out-1.5e-9)*1e12
  let slave_time = (t_slave-1.5e-9)*1e12
  echo "resolve_ps_$name = $&resolve"
  echo "slave_ps_$name = $&slave_time"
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
