# Ladder: units short of 5 uA

With plain diode references for the half-density bias, the full scale at code 31 was 344 mVppd instead of 400. The PMOS sources work at 0.1 to 0.25 V across them while their diode reference sat at 0.43 V, and the rvt devices lose about 15 % of their current over that range.

We moved the PMOS reference's drain 0.25 V above its gate with a resistor, so that it works at the sources' drain voltage at code 31. That brought the full scale to 368 mVppd. The remaining 8 % comes from the bias's own density (9.8 uA/fin) and from the NMOS side, and the string resistor was raised from 156 to 170 ohm to centre the full scale at 400 mVppd at tt.
