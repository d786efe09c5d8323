ctle: peaking, gain, zero, compression and current, pads to CTLE output
* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Vctle vdd vddctle 0
Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias

* SOURCE
* Transmitter common mode sits at vcm_in, so the termination carries no DC.
Vsrcp srcp vcm_in dc 0 ac 0.5
Esrcn srcn vcm_in srcp vcm_in -1
Rsrcp srcp padp 50
Rsrcn srcn padn 50

* SLICE FRONT END
Xterm padp padn tapp tapn vcm_in vdd 0 rx_term
Xctle tapp tapn outp outn vbn vddctle 0 ctle

* TRACK AND HOLD LOAD
* Each T/H tracks for half of each period, so two of the four track at any instant, as in the model's
* pulse runs: T/Hs 0 and 1 are held in track and 2 and 3 in hold. Each output carries seven preamps
* in their track state, 3.7 to 4.3 fF a side each (the thresholds bench of the input structure, last at commit 773e994), so
* 28 fF. With all four in track the peaking at ss_hot is 4.74 dB (doc/failures/ctle-peaking-preamp-load.md).
Xth0 outp outn vdd 0 hp0 hn0 vdd 0 track_hold
Xth1 outp outn vdd 0 hp1 hn1 vdd 0 track_hold
Xth2 outp outn 0 vdd hp2 hn2 vdd 0 track_hold
Xth3 outp outn 0 vdd hp3 hn3 vdd 0 track_hold
* The two held outputs have no DC path, so every node gets a 1 Gohm shunt.
.options rshunt=1e9
Ccmpp0 hp0 0 {28f*cap_scale}
Ccmpn0 hn0 0 {28f*cap_scale}
Ccmpp1 hp1 0 {28f*cap_scale}
Ccmpn1 hn1 0 {28f*cap_scale}
Ccmpp2 hp2 0 {28f*cap_scale}
Ccmpn2 hn2 0 {28f*cap_scale}
Ccmpp3 hp3 0 {28f*cap_scale}
Ccmpn3 hn3 0 {28f*cap_scale}
Croutep outp 0 {10f*cap_scale}
Crouten outn 0 {10f*cap_scale}

.control
op
let current_ma = 1000*i(vctle)
let outcm = (v(outp)+v(outn))/2
let vsource = v(xctle.sp)
let vbias = v(vbn)
let vcm = v(vcm_in)
let cm_error_mv = 1000*(outcm-v(vref_cm))
print outcm vsource vbias vcm
echo "cm_error_mv = $&cm_error_mv"
echo "current_ma = $&current_ma"

ac dec 40 1e6 20e9
let hpad = abs(v(outp,outn)/v(padp,padn))
* The zero is the corner of the degeneration seen by the pair, v(sp,sn) over the pair's vgs. It
* includes the tails' output conductance and the source capacitance, which Rdeg Cdeg alone do not.
let zdeg = abs(v(xctle.sp,xctle.sn)/(v(tapp,tapn)-v(xctle.sp,xctle.sn)))
meas ac hdc find hpad at=1e6
meas ac h4g find hpad at=4e9
meas ac zdc find zdeg at=1e6
let zcorner = zdc/sqrt(2)
meas ac fzero when zdeg=zcorner fall=1
let peaking_db = 20*log10(h4g/hdc)
let dc_gain_db = 20*log10(hdc)
let gain_4g_db = 20*log10(h4g)
let zero_ghz = fzero/1e9
echo "dc_gain_db = $&dc_gain_db"
echo "gain_4g_db = $&gain_4g_db"
echo "peaking_db = $&peaking_db"
echo "zero_ghz = $&zero_ghz"

* Compression from a DC level, pads differential. A level of V is a 2 V peak-to-peak pattern.
dc vsrcp 0 2 0.005
let vpad = v(padp,padn)
let vout = v(outp,outn)
let slope = vout[1]/vpad[1]
let ratio = vout/(slope*vpad+1e-12)
meas dc vp1db find vpad when ratio=0.891251 fall=1
let p1db_mvppd = 2000*vp1db

echo "p1db_mvppd = $&p1db_mvppd"
.endc
.end
