.subckt ctle inp inn outp outn vbn vdd vss
* Lead network: zero at 0.65 GHz, 8 dB of peaking
bin x0 vss v = v(inp) - v(inn)
rlead x0 x 1.5k
clead x0 x 163f
rshunt x vss 1k
bop op vss v = v(vdd) - 0.25 + 0.125*tanh(2.5*v(x)/0.25)
bon on vss v = v(vdd) - 0.25 - 0.125*tanh(2.5*v(x)/0.25)
rop op outp 120
ron on outn 120
cop outp vss 150f
con outn vss 150f
.ends ctle
