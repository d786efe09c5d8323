.subckt track_hold inp inn ck ckb outp outn vdd vss
sp inp outp ck vss switch_th
sn inn outn ck vss switch_th
chp outp vss 20f
chn outn vss 20f
.model switch_th sw vt=0.35 vh=0.02 ron=300 roff=1e12
.ends track_hold
