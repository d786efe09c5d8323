* The first preamp, two pairs at equal transconductance, whose thresholds move by dvt_in + dvt_ref.
* The slice no longer uses it; the DC thresholds and headroom benches of the first input structure do.
.subckt preamp_pairs inp inn refp refn outp outn vbn vdd vss dvt_in=0 dvt_ref=0

* LOADS
Rp vdd outp {2.6k*res_scale} $ 0.16 V drop at 62 uA keeps the master input at 0.48 V at ss_cold
Rn vdd outn {2.6k*res_scale}

* Each pair compares one input with the reference of the same sign, so both pairs sit near balance at any threshold and stay linear.
* PAIR ON INP AND REFP
Nip outn inp sp vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 delvtrand={dvt_in} $ weak inversion at 2.6 uA per fin
Nrp outp refp sp vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7
Ntp sp vbn vss vss nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=4.32e-7 pdej=4.32e-7 $ 7 fins on the mirror, 63 uA at this drain voltage

* PAIR ON INN AND REFN
Nin outp inn sn vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7
Nrn outn refn sn vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 delvtrand={dvt_ref}
Ntn sn vbn vss vss nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=4.32e-7 pdej=4.32e-7

* WIRE
Coutp outp vss {0.15f*cap_scale*wire_cmp}
Coutn outn vss {0.15f*cap_scale*wire_cmp}
Csp sp vss {0.15f*cap_scale*wire_cmp}
Csn sn vss {0.15f*cap_scale*wire_cmp}
.ends
