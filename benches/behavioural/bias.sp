.subckt bias vbn vbp vcm_clk vcm_in vref_cm vdd vss
bbn vbn vss v = 0.46
bbp vbp vss v = v(vdd) - 0.48
bck vcm_clk vss v = 0.42
bin vin vss v = 0.50
rin vin vcm_in 5
cin vcm_in vss 5p
bref vref_cm vss v = v(vdd) - 0.25
.ends bias
