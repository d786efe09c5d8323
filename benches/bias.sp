bias bench: operating point, density, load steps and start-up from vdd = 0
* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})

Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias

* LOADS
* Gate loads of the slice: about 450 rvt mirror fins on vbn, the DAC mirror gates on vbp,
* eight 20 k coupling resistors' worth of wire on vcm_clk.
Cvbn vbn 0 30f
Cvbp vbp 0 5f
Cck vcm_clk 0 20f
Cin vcm_in 0 400f
Cref vref_cm 0 100f
Vmon mon 0 0.3
Nmon mon vbn 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Iin vcm_in 0 0
Iref vref_cm 0 0

* PEAK-fT PROBE
* One rvt fin at the monitor's 0.3 V drain, swept on its own gate, gives the density of peak fT
* at the corner's process and temperature (gm over the gate's AC current at 1 GHz).
Vdpk dpk 0 0.3
Vgpk gpk 0 dc 0.3 ac 1
Npk dpk gpk 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

.control
tran 0.2n 3u uic
meas tran vbn_end find v(vbn) at=3u
meas tran vbp_end find v(vbp) at=3u
meas tran vcm_clk_end find v(vcm_clk) at=3u
meas tran vcm_in_end find v(vcm_in) at=3u
meas tran vref_cm_end find v(vref_cm) at=3u
meas tran vbn_settle_ns when v(vbn)=0.4 rise=1
wrdata startup v(vbn) v(vbp) v(vcm_clk) v(vcm_in) v(vref_cm) v(vdd)

op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcm_clk_v = v(vcm_clk)
let vcm_in_v = v(vcm_in)
let vref_cm_v = v(vref_cm)
let density_ua_per_fin = -i(vmon)*1e6
let current_ma = -i(vdd)*1e3
print vbn_v vbp_v vcm_clk_v vcm_in_v vref_cm_v density_ua_per_fin current_ma
set density = "$&density_ua_per_fin"

let startup_err = abs(tran1.vbn_end - vbn_v)
let startup_err = startup_err + abs(tran1.vbp_end - vbp_v)
let startup_err = startup_err + abs(tran1.vcm_clk_end - vcm_clk_v)
let startup_err = startup_err + abs(tran1.vcm_in_end - vcm_in_v)
let startup_err = startup_err + abs(tran1.vref_cm_end - vref_cm_v)
let startup_ok = 0
if startup_err < 5m
  let startup_ok = 1
end
print startup_err startup_ok

* COMMON-MODE CURRENT OF THE TERMINATION
alter iin dc = 100u
op
let vcm_in_draw_mv = (v(vcm_in) - op1.vcm_in_v)*1e3
print vcm_in_draw_mv
alter iin dc = -100u
op
let vcm_in_inject_mv = (v(vcm_in) - op1.vcm_in_v)*1e3
print vcm_in_inject_mv
alter iin dc = 0

* DAC SOURCE AND SINK MISMATCH
alter iref dc = 30u
op
let vref_cm_draw_mv = (v(vref_cm) - op1.vref_cm_v)*1e3
print vref_cm_draw_mv
alter iref dc = -30u
op
let vref_cm_inject_mv = (v(vref_cm) - op1.vref_cm_v)*1e3
print vref_cm_inject_mv

* DENSITY AGAINST PEAK fT
set peak_ghz = 0
set peak_density = 0
foreach gate 0.400 0.405 0.410 0.415 0.420 0.425 0.430 0.435 0.440 0.445 0.450 0.455 0.460 0.465 0.470 0.475 0.480 0.485 0.490 0.495 0.500 0.505 0.510 0.515 0.520 0.525 0.530 0.535 0.540 0.545 0.550 0.555 0.560 0.565 0.570 0.575 0.580 0.585 0.590 0.595 0.600
  alter vgpk dc = $gate
  op
  let probe_ua = -i(vdpk)*1e6
  set probe_ua = "$&probe_ua"
  ac lin 1 1e9 1e9
  let probe_ghz = real(-i(vdpk))/imag(-i(vgpk))
  if probe_ghz gt $peak_ghz
    set peak_ghz = "$&probe_ghz"
    set peak_density = "$probe_ua"
  end
end
let peak_ft_ghz = $peak_ghz
let peak_ft_ua_per_fin = $peak_density
let density_of_peak = $density/$peak_density
print peak_ft_ghz peak_ft_ua_per_fin density_of_peak
.endc
.end
