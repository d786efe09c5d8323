# Ladder: FS not proportional to code + 1

## What failed

The logic reads cluster levels in DAC steps, so FS must follow code + 1 within 2 % over codes 8 to 63 at every corner. The first ladder's FS/(code + 1) fell from 13.06 to 11.44 mVppd between codes 8 and 63 at tt. Measured as the largest deviation from the mean over codes 8 to 63 (DC code sweep, no preamp loads), it was 6.9 % at tt, 5.8 % at ss_cold, 7.0 % at ss_hot, 6.6 % at ff_cold and 8.9 % at ff_hot.

After the first fix below, ss_hot still missed with 2.36 % (model bench, and the same DC sweep in the ladder bench).

## Cause

The PMOS sources sit between `vdd` and the top tap, which rises to within 0.1 V of the supply at code 63. Their reference device worked at a fixed drain level set for code 31, so every source lost current against it as the code grew (about 20 % on the PMOS half). The NMOS half lost about 4 % the same way, between 0.43 and 0.30 V on the bottom tap.

The rest at ss_hot was the NMOS reference's own current. Its source was an RVT device on `vbp` with an LVT cascode on the same gate, and it had only `vdd` less tm3 across it, 0.25 V at code 8 and 0.38 V at code 63. The bias sets `vbp` for an RVT device with 0.38 V across it, which at ss_hot means 0.22 V of overdrive and a saturation voltage of 0.29 V. The source device therefore ran in triode at every code and the cascode at all but the top codes, and the pair behaved as a resistor to `vdd`:

| Code | `vdd` less tm3 | Source device, V_DS and V_DSsat | Cascode, V_DS and V_DSsat | Reference current |
|---|---|---|---|---|
| 8 | 0.25 V | 0.19 V, 0.29 V | 0.07 V, 0.19 V | 6.04 uA |
| 31 | 0.30 V | 0.21 V, 0.29 V | 0.10 V, 0.18 V | 6.34 uA |
| 63 | 0.38 V | 0.22 V, 0.29 V | 0.16 V, 0.17 V | 6.53 uA |

(DC operating points at ss_hot from a diagnostic sweep of the bias and ladder alone, not kept in the project.)

The loop copies the reference current exactly into every sink, so the NMOS half's step rose with it, 8.1 % from code 8 to code 63 (ladder bench, ss_hot). The same drift was 1.4 to 4.3 % at the other corners. A one-fin cascode or a cascode gate nearer `vdd` could not help, because either takes voltage from a source device that is already in triode.

## Fix

Each reference device is driven by a two-stage amplifier that holds its drain at its own end tap (tp3 for the PMOS reference, tm3 for the NMOS one), so every source works at the reference's drain voltage at any code. Four points mattered:

- A single 5-transistor stage had a gain of about 5 and left 20 to 30 mV of error at code 63. The loads are now stacked pairs, and the second stage is the same device type as the first stage's mirror, to avoid a systematic offset.
- The first stage's input devices ran out of drain voltage at the top codes until their load and input flavours were chosen for the tap's level (RVT inputs under SLVT loads on the PMOS side, SLVT PMOS inputs over SLVT loads on the NMOS side).
- The PMOS reference's current followed tp3 through its own output conductance (about 10 % over the range) until its sink got an SLVT cascode with its gate on `vref_cm`.
- The NMOS reference's source is now a mirror of a `vbn` current, built like the PMOS reference's sink (one RVT fin with an SLVT cascode on `vref_cm`). The mirror is a pair of 8-fin self-cascodes (RVT under an SLVT device on a common gate) at about 1 uA a fin, whose saturation voltage is low enough for the 0.25 V at code 8, so the reference current no longer follows tm3.

The NMOS half now carries about the same current as the PMOS half at every corner. Before, it carried 6 to 13 % less at tt and the fast corners and 1 to 2 % more at the slow ones. The units are about 18 % under 5 uA, and the string resistor is 192 ohm to keep FS at 400 mVppd at code 31 at tt.

## Loop stability

While checking the fix we measured each loop's return ratio with the loop cut at its amplifier's output (ladder bench). The previous ladder had only 10 to 13 degrees of phase margin on the NMOS loop and 21 to 22 degrees on the PMOS loop at the cold corners. The reason is the reference's drain, which is a high-impedance node inside the loop and puts a second pole under the crossover. The old triode source loaded vbnd enough to help, so the saturated source alone lowered the NMOS loop's margin to below zero at ss_cold (diagnostic AC run, not kept).

Each reference drain now has a series RC of 70 kohm and 100 fF to its end tap, which damps it above 23 MHz and carries no DC current. A capacitor to `vss` instead must follow the tap after every code step, and that left a tail of 0.01 to 0.02 LSB at 16 ns after a step (diagnostic transient at ss_cold and ss_hot). The dominant pole is still 4 pF on each DAC gate line.

## Convergence

The loops' operating point did not converge at ff_cold at some codes (ngspice names `xbias.ncm`). With `.options rshunt=1e9` and the default solver, a DC sweep of all 64 codes converges at ff_cold, so the ladder bench carries that option, as the DC thresholds bench did until it left the tree (it last stood at commit 773e994). Under KLU with the same shunt, three codes still fail. The lane's own ladder sweep has neither option, and it stops at ff_cold with this ladder. With the shunt added to that sweep (a trial edit of the lane bench, not kept), the sweep passes but the whole slice's operating point then fails at ff_cold (trouble on `ckip`), where the lane ran before this change. The lane at tt ran with the first version of this ladder: 0 errors in 127 bits, no window errors, 1.86 pJ/bit, with both wire loads. Until the lane starts from a defined state, this ladder costs the lane its ff_cold run. The lane was not run on the present ladder.

## Result

Ladder bench (`signoff sim signoff/vibrad.toml ladder --corner C`: the model bench's DC code sweep of the ladder and bias, reference currents at codes 8 and 63, return ratios at codes 0, 8, 31 and 63, and two code steps), run at each corner on the present ladder:

| Corner | FS at code 31 | FS at codes 8 and 63 | Linearity, codes 8 to 63 | Reference drift, NMOS and PMOS | Least phase margin, NMOS and PMOS loops | Settling to 0.01 LSB after codes 31 to 32 and 62 to 63 |
|---|---|---|---|---|---|---|
| tt | 401.5 mVppd | 112.5, 801.4 mVppd | 0.34 % | 0.83, 0.83 % | 55.5, 68.5 degrees | 7.1, 11.8 ns |
| ss_cold | 355.2 mVppd | 99.6, 711.6 mVppd | 0.35 % | 0.58, 0.96 % | 41.6, 55.9 degrees | 8.9, 9.3 ns |
| ss_hot | 351.6 mVppd | 98.3, 700.5 mVppd | 0.50 % | 1.30, 0.92 % | 68.6, 77.9 degrees | 11.1, 10.3 ns |
| ff_cold | 448.2 mVppd | 125.7, 895.6 mVppd | 0.26 % | 0.74, 0.62 % | 49.3, 55.1 degrees | 5.3, 6.1 ns |
| ff_hot | 445.7 mVppd | 124.8, 883.4 mVppd | 0.75 % | 1.23, 0.71 % | 68.1, 77.6 degrees | 6.1, 9.7 ns |

The same bench on the previous ladder (the circuit at commit 6bf10c0):

| Corner | FS at code 31 | Linearity, codes 8 to 63 | Reference drift, NMOS and PMOS | Least phase margin, NMOS and PMOS loops | Settling to 0.01 LSB after codes 31 to 32 and 62 to 63 |
|---|---|---|---|---|---|
| tt | 401.7 mVppd | 0.97 % | 2.79, 0.97 % | 21.4, 39.2 degrees | 7.2, 11.1 ns |
| ss_cold | 369.5 mVppd | 0.79 % | 2.02, 0.79 % | 10.3, 21.2 degrees | 9.0, 8.7 ns |
| ss_hot | 363.2 mVppd | 2.36 % | 8.14, -0.01 % | 64.6, 73.1 degrees | 10.3, 11.1 ns |
| ff_cold | 432.0 mVppd | 0.49 % | 1.43, 0.84 % | 12.6, 22.2 degrees | 5.5, 6.6 ns |
| ff_hot | 434.9 mVppd | 1.20 % | 4.28, 1.16 % | 44.4, 64.9 degrees | 6.1, 8.8 ns |

Every loop keeps at least its former margin at each corner. The step settling moved by less than 1 ns either way. The residual drift of both references comes from their cascodes' finite output resistance. At ff_hot FS/(code + 1) also drops about 1 % at the top codes, where the PMOS loop's input pair runs out of drain voltage and leaves about 5 mV between tp3 and the reference's drain (diagnostic sweep).

FS at code 31 moved by -0.1 % at tt, -3.9 % at ss_cold, -3.2 % at ss_hot, +3.8 % at ff_cold and +2.5 % at ff_hot, because the NMOS half now follows the `vbn` current as the PMOS half does.

Kickback bench (`benches/ladder.sp`: the code sweep 0 to 63 in a transient, with the 28 preamps' reference inputs on the taps), run at each corner through a scratch configuration that lists it as a deck bench:

| Corner | FS at code 31 | Largest deviation of FS/(code + 1), codes 8 to 63 | Kick peak (0.05 LSB) | Settling | Ladder current at code 31 |
|---|---|---|---|---|---|
| tt | 401.5 mVppd | 0.34 % | 1.88 mV (2.51 mV) | 0 ps | 0.185 mA |
| ss_cold | 355.1 mVppd | 0.36 % | 1.79 mV (2.22 mV) | 0 ps | 0.143 mA |
| ss_hot | 351.6 mVppd | 0.61 % | 1.79 mV (2.20 mV) | 0 ps | 0.143 mA |
| ff_cold | 448.2 mVppd | 0.26 % | 1.97 mV (2.80 mV) | 0 ps | 0.242 mA |
| ff_hot | 445.7 mVppd | 0.90 % | 1.97 mV (2.79 mV) | 0 ps | 0.242 mA |

The previous ladder gave the same kick peaks to within 0.01 mV and no settling time (same bench, rerun here at tt, ss_cold and ff_cold, the other corners from the earlier runs), and 0.177 mA at tt. The new mirror branch adds about 8 uA.

Model bench at ss_hot (`signoff sim signoff/vibrad.toml model --corner ss_hot`, 159 CPU-seconds): ladder_linearity_pct 0.50 % against the 2 % row, margin_mv 72.74 mV at FS code 25. The last CI run gave 2.36 % and 73.3 mV there, and the lower FS adds about 1 mV of rounding.

Not run on the present ladder: the lane bench, the model bench at corners other than ss_hot, the thresholds and comparator benches, which take their references from the ladder.
