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
.endc
.end
