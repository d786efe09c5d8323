.subckt comparator inp inn refp refn lckp lckn ck ckb out vbn vdd vss
+ params: dvt_in=0 dvt_ref=0
* Sign of the input against the reference, offsets as input-referred shifts
bpre a vss v = tanh((v(inp) - v(inn) - v(refp) + v(refn) + dvt_in - dvt_ref)/0.5m)
smaster a m lckp lckn switch_cmp
cm m vss 5f
bslave b vss v = v(m)
sslave b s lckn lckp switch_cmp
cs s vss 5f
brail r vss v = v(vdd)*u(v(s))
sretime r out ck vss switch_ck
cout out vss 2f
.model switch_cmp sw vt=0 vh=0.01 ron=1k roff=1e12
.model switch_ck sw vt=0.35 vh=0.02 ron=1k roff=1e12
.ends comparator
