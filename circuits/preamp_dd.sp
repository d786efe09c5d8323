.subckt preamp_dd inp inn refp refn outp outn vbn vdd vss dvt_in=0 dvt_ref=0 rdeg_in=5k rdeg_ref=8k

* LOADS
Rp vdd outp {2.2k*res_scale}
Rn vdd outn {2.2k*res_scale}

* INPUT PAIR
Nip outn inp sip vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 delvtrand={dvt_in}
Nin outp inn sin vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7
Rdi sip sin {rdeg_in*res_scale}
Ntip sip vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntin sin vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* REFERENCE PAIR
* The reference pair drives the outputs against the input pair, with more degeneration so
* that its transconductance is alpha of the input pair's.
Nrp outp refp srp vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7
Nrn outn refn srn vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=7.02e-7 pdej=7.02e-7 delvtrand={dvt_ref}
Rdr srp srn {rdeg_ref*res_scale}
Ntrp srp vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ntrn srn vbn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* WIRE
Coutp outp vss {0.15f*cap_scale*wire_cmp}
Coutn outn vss {0.15f*cap_scale*wire_cmp}
Csip sip vss {0.15f*cap_scale*wire_cmp}
Csin sin vss {0.15f*cap_scale*wire_cmp}
Csrp srp vss {0.15f*cap_scale*wire_cmp}
Csrn srn vss {0.15f*cap_scale*wire_cmp}
.ends
