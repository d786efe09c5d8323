master and slave latch swing, loop gain and clock headroom
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 40u
Nbias vbn vbn 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-7 pdej=2.7e-7
Iclk vdd vcm_clk 20u
Nclk vcm_clk vcm_clk 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-7 pdej=2.7e-7

* CLOCKS
* The master holds at t = 0 so that the operating point is its balanced hold point. It samples at 0.5, 1.0 ... 3.0 ns.
Ecm clk_cm 0 vcm_clk 0 1
Vlckp lckp_src clk_cm PULSE(-0.15 0.15 0.2375n 25p 25p 225p 500p)
Vlckn lckn_src clk_cm PULSE(0.15 -0.15 0.2375n 25p 25p 225p 500p)
Rlckp lckp_src lckp 100
Rlckn lckn_src lckn 100
Vck ck_src 0 PULSE(0 {vdd} 0.2375n 25p 25p 225p 500p)
Vckb ckb_src 0 PULSE({vdd} 0 0.2375n 25p 25p 225p 500p)
Rck ck_src ck 100
Rckb ckb_src ckb 100

* DATA
* Stands in for the preamp output: its common mode and load resistance, 10 mV of alternating sign from the sample at 1.0 ns on.
Vcm in_cm 0 {vdd-0.15*res_scale}
Vdp dp_src in_cm PWL(0 0 0.5875n 0 0.6125n 5m 1.0875n 5m 1.1125n -5m 1.5875n -5m 1.6125n 5m 2.0875n 5m 2.1125n -5m 2.5875n -5m 2.6125n 5m 3.0875n 5m)
Vdn dn_src in_cm PWL(0 0 0.5875n 0 0.6125n -5m 1.0875n -5m 1.1125n 5m 1.5875n 5m 1.6125n -5m 2.0875n -5m 2.1125n 5m 2.5875n 5m 2.6125n -5m 3.0875n -5m)
Rdp dp_src dp {2.4k*res_scale}
Rdn dn_src dn {2.4k*res_scale}

* LATCHES
Xmaster dp dn lckp lckn master_p master_n vdd 0 cml_latch
Xslave master_p master_n lckn lckp slave_p slave_n vdd 0 cml_latch
Xconvert slave_p slave_n ck ckb out vbn vdd 0 cml2cmos
Cout out 0 1f

.control
op
let loop_gain = @n.xmaster.nrp[gm]*(v(vdd)-v(master_p))/@n.xmaster.nrp[ids]
echo "loop_gain = $&loop_gain"
let balanced_vds = v(xmaster.hold)*1000
echo "balanced_vds_mv = $&balanced_vds"
set balanced = $&balanced_vds
tran 0.5p 3.1n 0 0.5p
let slave = v(slave_p)-v(slave_n)
meas tran hold_even find slave at=2.95n
meas tran hold_odd find slave at=2.45n
let swing = abs(hold_even-hold_odd)*1000
echo "swing_mvppd = $&swing"
meas tran vds_slave find v(xslave.hold) at=2.95n
meas tran vds_master find v(xmaster.hold) at=2.7n
let clock_vds = $balanced
if vds_master*1000 lt clock_vds
  let clock_vds = vds_master*1000
end
if vds_slave*1000 lt clock_vds
  let clock_vds = vds_slave*1000
end
echo "clock_vds_mv = $&clock_vds"
.endc
.end
