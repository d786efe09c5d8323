track and hold: track bandwidth, pedestal and droop
* The transient T/H is clocked by a clock buffer from the bench phase; the AC copy sits in track.
* Inputs come through 150 ohm a side, the CTLE output impedance.

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Ibn vdd vbn 20u
Nbn vbn vbn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Icm vdd cmref 10u
Ncm cmref cmref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ecm cmsrc 0 cmref 0 1
Rcm cmsrc vcm_clk 100

* CLOCK
* Both sides start at the crossing level, so the coupling capacitors begin at their mean charge.
Vckp ckp_src 0 pwl(0 0.45 100p 0.45 112.5p 0.65 337.5p 0.65 362.5p 0.25 587.5p 0.25 612.5p 0.65 r=112.5p)
Vckn ckn_src 0 pwl(0 0.45 100p 0.45 112.5p 0.25 337.5p 0.25 362.5p 0.65 587.5p 0.65 612.5p 0.25 r=112.5p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Xbuf ckp ckn lckp lckn ck ckb vcm_clk vbn vdd 0 clkbuf
Vld ld 0 0.4
Nldp ld lckp 0 0 nmos_rvt l=20n nfin=12 m=14 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Nldn ld lckn 0 0 nmos_rvt l=20n nfin=12 m=14 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Crlp lckp 0 10f
Crln lckn 0 10f
Nrtn rtn ck 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtn_p rtn ck vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtp rtp ckb 0 0 nmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nrtp_p rtp ckb vdd vdd pmos_lvt l=20n nfin=1 m=7 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ccap ck 0 1f
Crcp ck 0 10f
Crcn ckb 0 10f

* INPUT
* Full scale (+200 mV) through the hold at 1.87 ns, then a step to -200 mV 80 ps into the hold at 2.37 ns.
Vinp inp_src 0 pwl(0 0.55 2.45n 0.55 2.48n 0.35)
Vinn inn_src 0 pwl(0 0.35 2.45n 0.35 2.48n 0.55)
Rinp inp_src inp 150
Rinn inn_src inn 150

Xth inp inn ck ckb outp outn vdd 0 track_hold

* PREAMP LOAD
* Seven preamps in their track state (reset off, gates behind the coupling capacitors), on a 0.45 V
* reference, as a T/H sees them while it tracks and holds.
Vpref pref 0 0.45
* The preamps' gates float behind their capacitors, so every node gets a 1 Gohm shunt.
.options rshunt=1e9
Xpre0 outp outn pref pref pop0 pon0 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre1 outp outn pref pref pop1 pon1 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre2 outp outn pref pref pop2 pon2 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre3 outp outn pref pref pop3 pon3 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre4 outp outn pref pref pop4 pon4 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre5 outp outn pref pref pop5 pon5 vdd 0 vdd 0 vbn vdd 0 preamp
Xpre6 outp outn pref pref pop6 pon6 vdd 0 vdd 0 vbn vdd 0 preamp

* TRACK COPY
Vack ack 0 {vdd}
Vackb ackb 0 0
Vainp ainp_src 0 dc 0.45 ac 0.5
Vainn ainn_src 0 dc 0.45 ac 0.5 180
Rainp ainp_src ainp 150
Rainn ainn_src ainn 150
Xtrack ainp ainn ack ackb aoutp aoutn vdd 0 track_hold
Xapre0 aoutp aoutn pref pref apop0 apon0 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre1 aoutp aoutn pref pref apop1 apon1 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre2 aoutp aoutn pref pref apop2 apon2 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre3 aoutp aoutn pref pref apop3 apon3 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre4 aoutp aoutn pref pref apop4 apon4 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre5 aoutp aoutn pref pref apop5 apon5 vdd 0 vdd 0 vbn vdd 0 preamp
Xapre6 aoutp aoutn pref pref apop6 apon6 vdd 0 vdd 0 vbn vdd 0 preamp

.control
* NOISE
* Sparse rather than KLU, which breaks the noise analysis.
option sparse
noise v(aoutp,aoutn) vainp dec 20 1meg 1t
setplot noise2
let noise_mv = onoise_total*1000
echo "noise_mv = $&noise_mv"

* TRACK BANDWIDTH
ac dec 50 100meg 100g
let track_gain = db(v(aoutp) - v(aoutn))
meas ac gain_dc find track_gain at=100meg
let level = gain_dc - 3
meas ac bandwidth when track_gain=$&level
let bandwidth_ghz = bandwidth/1e9
echo "bandwidth_ghz = $&bandwidth_ghz"

* PEDESTAL AND DROOP
* Droop is read from 25 ps to 240 ps after the hold edge, the whole hold phase less the edges.
tran 0.5p 3.0n
let half = v(vdd)[0]/2
let hold = v(outp) - v(outn)
meas tran thold when v(ck)=$&half fall=1 td=1.6n
let tb = thold - 20p
let ta = thold + 25p
let te = thold + 240p
meas tran vbefore find hold at=$&tb
meas tran vafter find hold at=$&ta
meas tran vend find hold at=$&te
let pedestal_mv = (vafter - vbefore)*1000
let droop_mv = (vend - vafter)*1000
let track_error_mv = (vbefore - 0.2)*1000

* HOLD FEEDTHROUGH
meas tran thold2 when v(ck)=$&half fall=1 td=2.1n
let ta2 = thold2 + 25p
let te2 = thold2 + 240p
meas tran vafter2 find hold at=$&ta2
meas tran vend2 find hold at=$&te2
let feedthrough_mv = (vend2 - vafter2)*1000

echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
echo "track_error_mv = $&track_error_mv"
echo "feedthrough_mv = $&feedthrough_mv"
.endc
.end
