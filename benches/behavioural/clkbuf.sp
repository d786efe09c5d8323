.subckt clkbuf ckp ckn lckp lckn cmos cmosb vcm_clk vbn vdd vss
blp lp vss v = v(vcm_clk) + 0.2*tanh(8*(v(ckp) - v(ckn)))
bln ln vss v = v(vcm_clk) - 0.2*tanh(8*(v(ckp) - v(ckn)))
bcp cp vss v = v(vdd)*0.5*(1 + tanh(20*(v(ckp) - v(ckn))))
bcn cn vss v = v(vdd)*0.5*(1 - tanh(20*(v(ckp) - v(ckn))))
rlp lp lckp 100
rln ln lckn 100
rcp cp cmos 100
rcn cn cmosb 100
clp lckp vss 20f
cln lckn vss 20f
ccp cmos vss 20f
ccn cmosb vss 20f
.ends clkbuf
