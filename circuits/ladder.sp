.subckt ladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd vss
* PMOS REFERENCE
* The DAC's sources see as little as 0.1 V at the top codes, where they lose about 20 % of
* their current. A two-stage amplifier drives the reference's gate so that its drain sits
* at tp3, and every source then matches the reference at any code. Stacked loads give the gain.
Nhnp nhnp vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Nhnc vbpd vref_cm nhnp vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nhpd vbpd vbph vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Noa noa tp3 not vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nob nob vbpd not vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nlas nlas noa vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nla noa noa nlas vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nlbs nlbs noa vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nlb nob noa nlbs vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Not not vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Ncs vbph nob vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nco vbph vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Chp vdd vbph {4p*cap_scale} $ dominant pole of the loop
* At the low codes the reference's drain is a second high-impedance node inside the loop,
* so a series RC to tp3 damps it as on vbnd. Without it the loop has about 21 degrees of
* phase margin at the cold corners.
Rdp vbpd vbpz {70k*res_scale}
Cdp vbpz tp3 {100f*cap_scale}

* NMOS REFERENCE
* The same loop holds the NMOS reference's drain at tm3. Cascodes keep both reference
* currents off the end taps' voltages.
* The reference's source has only vdd - tm3 across it, 0.23 V at code 0 at ss. A source
* on vbp runs in triode there at ss_hot and its current follows tm3, so the source is a
* mirror of a vbn current at 1 uA a fin instead, with low-vt cascodes that stay saturated.
Nhni nhni vbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA, as the PMOS reference
Nhnk vbpm vref_cm nhni vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nhps nhps vbpm vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 1 uA/fin
Nhpk vbpm vbpm nhps vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nhpn nhpn vbpm vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 1 uA/fin
Nhpc vbnd vbpm nhpn vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nhnd vbnd vbnh vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* With the source saturated, vbnd is a second high-impedance node inside the loop, and
* the series RC damps it above 23 MHz. The RC returns to tm3 rather than vss, so that it
* carries no current while vbnd follows tm3 after a code step, which would leave a slow tail.
Rdn vbnd vbnz {70k*res_scale}
Cdn vbnz tm3 {100f*cap_scale}
Npa npa tm3 npt vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Npb npb vbnd npt vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nmas nmas npa vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nma npa npa nmas vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmbs nmbs npa vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmb npb npa nmbs vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Npt npt vbp vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 10 uA
Nnss nnss npb vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nns vbnh npb nnss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nno vbnh vbp nno vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnos nno vbp vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Chn vbnh vss {4p*cap_scale} $ dominant pole of the loop

* STRING
* A unit is LSB/2 = 0.78 mV across one resistor, so FS = (code+1) x 12.5 mVppd. The
* cascoded references leave the units about 18 % under 5 uA, so 192 ohm rather than 156.
Rs0 tp3 tp2 {192*res_scale}
Rs1 tp2 tp1 {192*res_scale}
Rs2 tp1 vref_cm {192*res_scale}
Rs3 vref_cm tm1 {192*res_scale}
Rs4 tm1 tm2 {192*res_scale}
Rs5 tm2 tm3 {192*res_scale}

* ALWAYS-ON UNIT
Nsu tp3 vbph vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nku tm3 vbnh vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* BIT 0
Nib0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn0 vbph code0 gp0 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp0 vbph codeb0 gp0 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup0 gp0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn0 vbnh code0 gn0 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp0 vbnh codeb0 gn0 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn0 gn0 codeb0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns0 tp3 gp0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 5 uA
Nk0 tm3 gn0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* BIT 1
Nib1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn1 vbph code1 gp1 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp1 vbph codeb1 gp1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup1 gp1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn1 vbnh code1 gn1 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp1 vbnh codeb1 gn1 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn1 gn1 codeb1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns1 tp3 gp1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ 10 uA
Nk1 tm3 gn1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* BIT 2
Nib2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn2 vbph code2 gp2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp2 vbph codeb2 gp2 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup2 gp2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn2 vbnh code2 gn2 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp2 vbnh codeb2 gn2 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn2 gn2 codeb2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns2 tp3 gp2 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ 20 uA
Nk2 tm3 gn2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* BIT 3
Nib3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn3 vbph code3 gp3 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp3 vbph codeb3 gp3 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup3 gp3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn3 vbnh code3 gn3 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp3 vbnh codeb3 gn3 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn3 gn3 codeb3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns3 tp3 gp3 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 40 uA
Nk3 tm3 gn3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* BIT 4
Nib4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia4 codeb4 code4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn4 vbph code4 gp4 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp4 vbph codeb4 gp4 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup4 gp4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn4 vbnh code4 gn4 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp4 vbnh codeb4 gn4 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn4 gn4 codeb4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns4 tp3 gp4 vdd vdd pmos_rvt l=20n nfin=8 m=2 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 80 uA
Nk4 tm3 gn4 vss vss nmos_rvt l=20n nfin=8 m=2 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* BIT 5
Nib5 codeb5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nia5 codeb5 code5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpn5 vbph code5 gp5 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntpp5 vbph codeb5 gp5 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nup5 gp5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnn5 vbnh code5 gn5 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ntnp5 vbnh codeb5 gn5 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ndn5 gn5 codeb5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ns5 tp3 gp5 vdd vdd pmos_rvt l=20n nfin=8 m=4 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ 160 uA
Nk5 tm3 gn5 vss vss nmos_rvt l=20n nfin=8 m=4 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07

* TAPS
* Each port has its own 20 ohm route, and the decoupling holds a kick of 1.3 fC a port
* under 0.05 LSB at 400 mVppd; see the bench.
Cttp3 tp3 vss {1p*cap_scale}
Cttp2 tp2 vss {1p*cap_scale}
Cttp1 tp1 vss {1p*cap_scale}
Cttm1 tm1 vss {1p*cap_scale}
Cttm2 tm2 vss {1p*cap_scale}
Cttm3 tm3 vss {1p*cap_scale}
Rrp0 tm3 rp0 {20*res_scale}
Rrn0 tp3 rn0 {20*res_scale}
Rrp1 tm2 rp1 {20*res_scale}
Rrn1 tp2 rn1 {20*res_scale}
Rrp2 tm1 rp2 {20*res_scale}
Rrn2 tp1 rn2 {20*res_scale}
Rrp3 vref_cm rp3 {20*res_scale}
Rrn3 vref_cm rn3 {20*res_scale}
Rrp4 tp1 rp4 {20*res_scale}
Rrn4 tm1 rn4 {20*res_scale}
Rrp5 tp2 rp5 {20*res_scale}
Rrn5 tm2 rn5 {20*res_scale}
Rrp6 tp3 rp6 {20*res_scale}
Rrn6 tm3 rn6 {20*res_scale}
Cdrp0 rp0 vss {0.5p*cap_scale}
Cdrn0 rn0 vss {0.5p*cap_scale}
Cdrp1 rp1 vss {0.5p*cap_scale}
Cdrn1 rn1 vss {0.5p*cap_scale}
Cdrp2 rp2 vss {0.5p*cap_scale}
Cdrn2 rn2 vss {0.5p*cap_scale}
Cdrp3 rp3 vss {0.5p*cap_scale}
Cdrn3 rn3 vss {0.5p*cap_scale}
Cdrp4 rp4 vss {0.5p*cap_scale}
Cdrn4 rn4 vss {0.5p*cap_scale}
Cdrp5 rp5 vss {0.5p*cap_scale}
Cdrn5 rn5 vss {0.5p*cap_scale}
Cdrp6 rp6 vss {0.5p*cap_scale}
Cdrn6 rn6 vss {0.5p*cap_scale}

* WIRE
Cwvbnh vbnh vss {0.15f*cap_scale}
Cwvbph vbph vss {0.15f*cap_scale}
Cwvbpd vbpd vss {0.15f*cap_scale}
Cwnoa noa vss {0.15f*cap_scale}
Cwnob nob vss {0.15f*cap_scale}
Cwnot not vss {0.15f*cap_scale}
Cwnlas nlas vss {0.15f*cap_scale}
Cwnlbs nlbs vss {0.15f*cap_scale}
Cwvbnd vbnd vss {0.15f*cap_scale}
Cwnhnp nhnp vss {0.15f*cap_scale}
Cwnhpn nhpn vss {0.15f*cap_scale}
Cwnhni nhni vss {0.15f*cap_scale}
Cwvbpm vbpm vss {0.15f*cap_scale}
Cwnhps nhps vss {0.15f*cap_scale}
Cwvbnz vbnz vss {0.15f*cap_scale}
Cwvbpz vbpz vss {0.15f*cap_scale}
Cwnpa npa vss {0.15f*cap_scale}
Cwnpb npb vss {0.15f*cap_scale}
Cwnpt npt vss {0.15f*cap_scale}
Cwnmas nmas vss {0.15f*cap_scale}
Cwnmbs nmbs vss {0.15f*cap_scale}
Cwnnss nnss vss {0.15f*cap_scale}
Cwnno nno vss {0.15f*cap_scale}
Cwtp3 tp3 vss {0.15f*cap_scale}
Cwtp2 tp2 vss {0.15f*cap_scale}
Cwtp1 tp1 vss {0.15f*cap_scale}
Cwtm1 tm1 vss {0.15f*cap_scale}
Cwtm2 tm2 vss {0.15f*cap_scale}
Cwtm3 tm3 vss {0.15f*cap_scale}
Cwrp0 rp0 vss {0.15f*cap_scale}
Cwrn0 rn0 vss {0.15f*cap_scale}
Cwrp1 rp1 vss {0.15f*cap_scale}
Cwrn1 rn1 vss {0.15f*cap_scale}
Cwrp2 rp2 vss {0.15f*cap_scale}
Cwrn2 rn2 vss {0.15f*cap_scale}
Cwrp3 rp3 vss {0.15f*cap_scale}
Cwrn3 rn3 vss {0.15f*cap_scale}
Cwrp4 rp4 vss {0.15f*cap_scale}
Cwrn4 rn4 vss {0.15f*cap_scale}
Cwrp5 rp5 vss {0.15f*cap_scale}
Cwrn5 rn5 vss {0.15f*cap_scale}
Cwrp6 rp6 vss {0.15f*cap_scale}
Cwrn6 rn6 vss {0.15f*cap_scale}
Cwcodeb0 codeb0 vss {0.15f*cap_scale}
Cwgp0 gp0 vss {0.15f*cap_scale}
Cwgn0 gn0 vss {0.15f*cap_scale}
Cwcodeb1 codeb1 vss {0.15f*cap_scale}
Cwgp1 gp1 vss {0.15f*cap_scale}
Cwgn1 gn1 vss {0.15f*cap_scale}
Cwcodeb2 codeb2 vss {0.15f*cap_scale}
Cwgp2 gp2 vss {0.15f*cap_scale}
Cwgn2 gn2 vss {0.15f*cap_scale}
Cwcodeb3 codeb3 vss {0.15f*cap_scale}
Cwgp3 gp3 vss {0.15f*cap_scale}
Cwgn3 gn3 vss {0.15f*cap_scale}
Cwcodeb4 codeb4 vss {0.15f*cap_scale}
Cwgp4 gp4 vss {0.15f*cap_scale}
Cwgn4 gn4 vss {0.15f*cap_scale}
Cwcodeb5 codeb5 vss {0.15f*cap_scale}
Cwgp5 gp5 vss {0.15f*cap_scale}
Cwgn5 gn5 vss {0.15f*cap_scale}
.ends ladder
