# Ladder: FS not proportional to code + 1

## What failed

The logic reads cluster levels in DAC steps, so FS must follow code + 1 within 2 % over codes 8 to 63 at every corner. The first ladder's FS/(code + 1) fell from 13.06 to 11.44 mVppd between codes 8 and 63 at tt. Measured as the largest deviation from the mean over codes 8 to 63 (DC code sweep, no preamp loads), it was 6.9 % at tt, 5.8 % at ss_cold, 7.0 % at ss_hot, 6.6 % at ff_cold and 8.9 % at ff_hot.

## Cause

The PMOS sources sit between `vdd` and the top tap, which rises to within 0.1 V of the supply at code 63. Their reference device worked at a fixed drain level set for code 31, so every source lost current against it as the code grew (about 20 % on the PMOS half). The NMOS half lost about 4 % the same way, between 0.43 and 0.30 V on the bottom tap.

## Fix

Each reference device is now driven by a two-stage amplifier that holds its drain at its own end tap (tp3 for the PMOS reference, tm3 for the NMOS one), so every source works at the reference's drain voltage at any code. Three points mattered:

- A single 5-transistor stage had a gain of about 5 and left 20 to 30 mV of error at code 63. The loads are now stacked pairs, and the second stage is the same device type as the first stage's mirror, to avoid a systematic offset.
- The first stage's input devices ran out of drain voltage at the top codes until their load and input flavours were chosen for the tap's level (RVT inputs under SLVT loads on the PMOS side, SLVT PMOS inputs over SLVT loads on the NMOS side).
- The reference currents followed the tap voltages through their own output conductance (about 10 % over the range) until each got a cascode: an SLVT device with its gate on `vref_cm` for the PMOS reference's sink, and an LVT device with its gate on `vbp` for the NMOS reference's source.

The cascodes leave the units about 20 % under 5 uA, so the string resistor went from 170 to 196 ohm to bring FS back to 400 mVppd at code 31 at tt. The dominant pole of each loop is 4 pF on the DAC's gate line.

The loops' operating point did not converge at ff_cold at some codes (ngspice names `xbias.ncm`). With `.options rshunt=1e9` and the default solver, a DC sweep of all 64 codes converges at ff_cold, so the ladder and thresholds benches carry that option. Under KLU with the same shunt, three codes still fail. The lane's own ladder sweep has neither option, and it stops at ff_cold with this ladder. With the shunt added to that sweep (a trial edit of the lane bench, not kept), the sweep passes but the whole slice's operating point then fails at ff_cold (trouble on `ckip`), where the lane ran before this change. The lane at tt runs with this ladder: 0 errors in 127 bits, no window errors, 1.86 pJ/bit, with both wire loads. Until the lane starts from a defined state, this ladder costs the lane its ff_cold run.

## Result

Ladder bench (`benches/ladder.sp`, code sweep 0 to 63 with the 28 preamps' reference inputs on the taps), run at each corner:

| Corner | FS at code 31 | FS at codes 8 and 63 | Largest deviation of FS/(code + 1), codes 8 to 63 | Kick peak (0.05 LSB) | Settling | Ladder current at code 31 |
|---|---|---|---|---|---|---|
| tt | 401.8 mVppd | 111.8, 802.7 mVppd | 0.96 % | 1.88 mV (2.51 mV) | 0 ps | 0.177 mA |
| ss_cold | 369.5 mVppd | 103.1, 741.5 mVppd | 0.79 % | 1.78 mV (2.31 mV) | 0 ps | 0.137 mA |
| ss_hot | 363.3 mVppd | 99.7, 729.2 mVppd | 2.30 % | 1.79 mV (2.27 mV) | 0 ps | 0.136 mA |
| ff_cold | 432.0 mVppd | 120.9, 863.3 mVppd | 0.49 % | 1.97 mV (2.70 mV) | 0 ps | 0.230 mA |
| ff_hot | 434.9 mVppd | 120.6, 861.2 mVppd | 1.16 % | 1.97 mV (2.72 mV) | 0 ps | 0.231 mA |

The tt and slow-corner runs were made before the shunt option went into the bench, and converged without it.

At ss_hot the deviation stays above 2 %, and the DC sweeps put the drift on the NMOS half, whose step per code rises with the code although both loops hold their drains within 2 mV. The NMOS reference's cascode has only about 0.1 V across it at the low codes there, which may be the cause, but neither a one-fin cascode nor a cascode gate set 0.125 V below `vdd` helped (DC sweeps at ss_hot gave 2.50 % and 2.82 %), because the reference source then had too little voltage of its own. This is still open.
