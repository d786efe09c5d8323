.subckt ladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6
+ vref_cm vbn vbp vdd vss
bcode code vss v = 1 + u(v(code0)-0.35) + 2*u(v(code1)-0.35) + 4*u(v(code2)-0.35)
+ + 8*u(v(code3)-0.35) + 16*u(v(code4)-0.35) + 32*u(v(code5)-0.35)
* Half an LSB a tap: FS = (code+1) x 12.5 mVppd, LSB = FS/8
bp0 rp0 vss v = v(vref_cm) - 1.5*v(code)*12.5m/8
bp1 rp1 vss v = v(vref_cm) - 1.0*v(code)*12.5m/8
bp2 rp2 vss v = v(vref_cm) - 0.5*v(code)*12.5m/8
bp3 rp3 vss v = v(vref_cm)
bp4 rp4 vss v = v(vref_cm) + 0.5*v(code)*12.5m/8
bp5 rp5 vss v = v(vref_cm) + 1.0*v(code)*12.5m/8
bp6 rp6 vss v = v(vref_cm) + 1.5*v(code)*12.5m/8
bn0 rn0 vss v = v(vref_cm) + 1.5*v(code)*12.5m/8
bn1 rn1 vss v = v(vref_cm) + 1.0*v(code)*12.5m/8
bn2 rn2 vss v = v(vref_cm) + 0.5*v(code)*12.5m/8
bn3 rn3 vss v = v(vref_cm)
bn4 rn4 vss v = v(vref_cm) - 0.5*v(code)*12.5m/8
bn5 rn5 vss v = v(vref_cm) - 1.0*v(code)*12.5m/8
bn6 rn6 vss v = v(vref_cm) - 1.5*v(code)*12.5m/8
.ends ladder
