cml2cmos testbench

.param swing=0.3 $ slave swing a side, 0.125 at the 250 mVppd floor
.param tedge=25p

* SUPPLY AND BIAS
Vvdd vdd 0 {vdd}
Vss vss 0 0
* Bias cell stand-in: 10 uA into one RVT fin.
Ibias vdd vbn 10u
Nbias vbn vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* CLOCK
* Sampling edges t_s at 200 ps + k x 500 ps, ck high from t_s + 250 ps to t_s + 500 ps.
Vck cks 0 PULSE(0 {vdd} 442.5p 15p 15p 235p 500p)
Vckb ckbs 0 PULSE({vdd} 0 442.5p 15p 15p 235p 500p)
Rck cks ck 100
Rckb ckbs ckb 100

* HOLD CASE
* The slave output crosses at t_s + 50 ps, its earliest decision, while the retiming latch holds.
Vhp hps 0 PULSE({vdd-swing} {vdd} {250p-tedge/2} {tedge} {tedge} {500p-tedge} 1000p)
Vhn hns 0 PULSE({vdd} {vdd-swing} {250p-tedge/2} {tedge} {tedge} {500p-tedge} 1000p)
Rhp hps hp {2k*res_scale}
Rhn hns hn {2k*res_scale}
Vih vdd vddh 0
Xhold hp hn ck ckb outh vbn vddh vss cml2cmos
Cloadh outh vss 1f $ capture flop D and routing, the cell's own wire is inside it

* DELAY CASE
* The input crosses at t_s + 330 ps while the retiming latch is transparent.
Vdp dps 0 PULSE({vdd-swing} {vdd} {530p-tedge/2} {tedge} {tedge} {500p-tedge} 1000p)
Vdn dns 0 PULSE({vdd} {vdd-swing} {530p-tedge/2} {tedge} {tedge} {500p-tedge} 1000p)
Rdp dps dp {2k*res_scale}
Rdn dns dn {2k*res_scale}
Vid vdd vddd 0
Xdelay dp dn ck ckb outd vbn vddd vss cml2cmos
Cloadd outd vss 1f

* MEASUREMENTS
* Level sources let the control block compare against fractions of vdd at every corner.
Vhalf half 0 {vdd/2}
Vhigh high 0 {0.9*vdd}
Vlow low 0 {0.1*vdd}

.control
tran 0.5p 5.2n

* delay through the open latch, both edges
meas tran in_rise when v(dp)=v(dn) cross=1 td=2.4n
meas tran out_rise when v(outd)=v(half) rise=1 td=2.4n
meas tran in_fall when v(dp)=v(dn) cross=1 td=2.9n
meas tran out_fall when v(outd)=v(half) fall=1 td=2.9n
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)

* hold while the input flips, two periods of each value
* Each window runs from 15 ps after ck falls to 5 ps before it rises.
meas tran hold_high1 min v(outh) from=2.715n to=2.945n
meas tran hold_low1 max v(outh) from=3.215n to=3.445n
meas tran hold_high2 min v(outh) from=3.715n to=3.945n
meas tran hold_low2 max v(outh) from=4.215n to=4.445n
meas tran rail find v(half) at=1n
let hold_low = max(hold_low1, hold_low2)
let hold_high = min(hold_high1, hold_high2)
let hold_ok = (hold_high gt 1.8*rail) and (hold_low lt 0.2*rail)

* decision ready after the sampling edge t_s
meas tran ck_rise when v(ck)=v(half) rise=1 td=3.4n
meas tran out_rise_hold when v(outh)=v(half) rise=1 td=3.4n
meas tran ready_rise when v(outh)=v(high) rise=1 td=3.4n
meas tran ck_rise2 when v(ck)=v(half) rise=1 td=3.9n
meas tran out_fall_hold when v(outh)=v(half) fall=1 td=3.9n
meas tran ready_fall when v(outh)=v(low) fall=1 td=3.9n
let ck_to_out_ps = max(out_rise_hold - ck_rise, out_fall_hold - ck_rise2)*1e12
let ready_ps = max(ready_rise - 3.2n, ready_fall - 3.7n)*1e12

* static supply current, out high and out low
meas tran supply_high avg i(vih) from=3.5n to=3.68n
meas tran supply_low avg i(vih) from=4.0n to=4.18n
let current_ua = max(supply_high, supply_low)*1e6

echo
print delay_rise_ps delay_fall_ps delay_ps
print hold_high hold_low hold_ok
print ck_to_out_ps ready_ps
print current_ua
.endc
.end
