.subckt rx_term padp padn tapp tapn vcm_in vdd vss
cpadp padp vss 200f
cpadn padn vss 200f
r1p padp tapp 25
r2p tapp vcm_in 25
r1n padn tapn 25
r2n tapn vcm_in 25
ccm vcm_in vss 5p
.ends rx_term
