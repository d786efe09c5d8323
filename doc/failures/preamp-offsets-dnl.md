# Preamp: the fixed draws fail the DNL row

## What failed

With draw C, sub-ADC 0 has a DNL of 0.617 LSB between thresholds 3 and 4 at tt, against the specification's ±0.6 LSB. The thresholds bench (`benches/thresholds.py`, DC, 28 preamps on the ladder at code 31, LSB 50.2 mV) measures shifts of +20.48 mV at threshold 3 and −10.50 mV at threshold 4. The same bench gives 0.292 LSB for draw A and 0.550 LSB for draw B. The offsets alone (`vibrad.mismatch`) give 0.620, 0.292 and 0.539 LSB, and the measured shifts agree with them within 0.67 mV.

The same bench with draw C at every corner, at the code nearest 400 mVppd:

| Corner | Code | LSB | Worst DNL (sub-ADC 0, thresholds 3 to 4) | Largest offset | Measured against `vibrad.mismatch` |
|---|---|---|---|---|---|
| tt | 31 | 50.22 mV | 0.617 LSB | 20.48 mV | within 0.67 mV |
| ss_cold | 34 | 50.55 mV | 0.613 LSB | 20.48 mV | within 0.75 mV |
| ss_hot | 34 | 49.77 mV | 0.622 LSB | 20.48 mV | within 0.60 mV |
| ff_cold | 29 | 50.61 mV | 0.612 LSB | 20.47 mV | within 0.59 mV |
| ff_hot | 29 | 50.92 mV | 0.608 LSB | 20.47 mV | within 0.47 mV |

## Cause

Each preamp has two pairs, inp against refp and inn against refn, and each carries one draw. Every threshold therefore moves by the sum of two draws (σ 7.1 mV). Both pairs sit at balance at every threshold, so the thresholds stay exact over the whole code range, and that property is what makes the structure hard to replace.

## Options weighed

We worked the two structures of the review by arithmetic and short DC runs at tt.

| Structure | Offsets-only DNL, draws A, B, C | What blocks it |
|---|---|---|
| two pairs at balance (present) | 0.29, 0.54, 0.62 LSB | fails draw C |
| one input pair, reference summed ahead of its gates | 0.34, 0.30, 0.31 LSB | needs a floating level or switched capacitors |
| reference pair at α = 0.71 of the input pair's transconductance, ladder span × 1/α | 0.24, 0.41, 0.53 LSB | ladder headroom above code 43 to 47 |

- A gate-side sum needs a level shift that draws no current from the 15 fF hold node. Only sampling capacitors can do that, and they need a clock and a reset level. The preamp has no clock port, so this needs an interface change. A source follower ahead of a second pair would do the sum but adds that pair's own offset, which the mismatch model does not cover.
- The reference pair can be linearised by source degeneration at the same tail current as the input pair, so the gain stays near today's. A DC run at tt (degeneration 1.2 kΩ, α = 0.71, gain 1.39) places the thresholds at 50, 100 and 150 mV with errors of +0.4, +3.4 and +9.5 mV. With those errors added the worst DNL over draws A to C is 0.53 LSB (draw B) at tt. The other corners were not run.
- With α = 0.71 the ladder's outer taps sit 3/16 of (code + 1) × 17.5 mV from `vref_cm`. The regulated PMOS sources work down to about 90 mV (the least they see at code 63 in the ladder runs), so the top tap must stay under about 0.61 V at tt and 0.575 V at the slow corners. That caps the code at about 47 at tt and 43 at ss_cold, short of the 56 that the loop reaches at ss_cold.

## Status

The preamp is unchanged and the row is not met with draw C. Holding it needs either a clock port on the preamp for a sampled reference, or the reference pair together with a lower ceiling on the FS code (or a lower ladder centre, which `vref_cm` does not allow today).

## Attempt 2: differential-difference preamp on the present ladder

We tried a differential-difference preamp (`circuits/preamp_dd.sp`, cell `preamp_dd`) with the ports and parameters of `preamp`. An NMOS input pair (inp, inn) and an NMOS reference pair (refp, refn) drive the same 2.2 kΩ loads in opposite senses. Each pair has two 4-fin tails on `vbn` and a resistor between its sources (5 kΩ on the input pair, 8 kΩ on the reference pair), so the reference pair's transconductance is α ≈ 0.76 of the input pair's and the threshold moves by −(dvt_in + α dvt_ref). As in `preamp`, dvt_in sits on the inp device and dvt_ref on the refn device, which drains to the same output as the inp device. The ladder is unchanged. Its span reaches the input scaled by α, so ladder code c gives an LSB of about α (c + 1) × 1.5625 mV at the ADC input, and 400 mVppd falls near code 41 at tt.

### Where the ladder's centre can go

We measured the present ladder's window at code 63 with a DC bench (`benches/preamp_headroom.py` under `signoff sim`, bias and ladder as in the slice, one `preamp` with all four inputs on each end tap).

| Corner | Centre | Top tap | Bottom tap | Left to the PMOS sources | Tail of a pair on the bottom tap | PMOS source-gate voltage at 31 µA (12 fins, SLVT) |
|---|---|---|---|---|---|---|
| tt | 452.6 mV | 606.2 mV | 304.9 mV | 93.8 mV | 87.8 mV | 273.9 mV |
| ss_cold | 431.6 mV | 569.2 mV | 291.1 mV | 95.8 mV | 56.9 mV | 308.3 mV |
| ss_hot | 427.2 mV | 560.2 mV | 286.0 mV | 104.8 mV | 93.6 mV | 274.1 mV |
| ff_cold | 474.7 mV | 646.3 mV | 322.6 mV | 88.7 mV | 91.1 mV | 278.0 mV |
| ff_hot | 469.7 mV | 636.0 mV | 312.4 mV | 99.0 mV | 124.7 mV | 219.7 mV |

- The present preamp already puts an NMOS pair on both end taps at code 63, so the window is full at both ends. At ss_cold the bottom pair's tail has 57 mV left. A lower centre gains room at the top but loses it at the bottom, so an NMOS reference pair reaches a highest code of about 64α − 1 whatever the centre: 44 at α = 0.71, 48 at 0.78 and 54 at 0.87.
- The NMOS pair's current also falls with its gate level (5 % below its value at 0.45 V once the gates are at 0.40 to 0.41 V, and 10 % at 0.36 to 0.38 V over the five corners), so a reference pair on a lower centre would carry a corner-dependent α.
- A PMOS reference pair folded into the resistor loads has its drains at the output common mode (at least 0.45 V at ss_cold) and needs about 50 mV for its tail under 0.665 V. Its sources then have about 65 mV of room for degeneration after 0.1 V of drain-source voltage, where a linear range of ±3 LSB needs 0.2 V or more. With 308 mV of source-gate voltage its gates must also stay under about 0.31 V. We did not build it.

### Gain bound

In a differential-difference preamp the input pair is off balance by 3 LSB at the outer thresholds, where the present preamp's pairs are at balance. Both pairs must carry the current imbalance ΔI that sets the outer thresholds, so each tail is at least ΔI and each load carries at least ΔI at the common-mode drop. The preamp's gain up to the outer threshold is about R_L ΔI / (3 LSB), and R_L ΔI cannot exceed the drop from `vdd` to the output common mode. The gain is therefore at most (vdd − 0.45 V) / (3 LSB) at ss_cold, which is 0.93 at the 77 mV LSB that the loop needs there. In the ss_cold run at code 63 below, the bound with that run's own drop of 148 mV is 0.69, and the gain is 0.43 to 0.59. Active loads with a common-mode loop would lift the bound, but their own mismatch is not covered by the mismatch model, and we did not try them.

### Runs

DC thresholds of the 28 preamps of each draw on the ladder and bias, at the code nearest 400 mVppd (`benches/thresholds_dd.py --code N` under `signoff sim`, one corner a run). The LSB is the nominal preamps' own step, from their end thresholds. Gain and output common mode are those of the nominal preamps at their trip points.

| Corner | Code | LSB | α | Systematic DNL | DNL draw A | DNL draw B | DNL draw C | Gain, least | Output common mode, least |
|---|---|---|---|---|---|---|---|---|---|
| tt | 41 | 50.36 mV | 0.762 | 0.008 LSB | 0.238 LSB | 0.422 LSB | 0.552 LSB | 0.517 | 537.5 mV |
| ss_cold | 44 | 50.23 mV | 0.772 | 0.012 LSB | 0.238 LSB | 0.421 LSB | 0.560 LSB | 0.528 | 516.7 mV |
| ss_hot | 44 | 50.58 mV | 0.786 | 0.006 LSB | 0.239 LSB | 0.427 LSB | 0.555 LSB | 0.457 | 515.9 mV |
| ff_cold | 39 | 50.17 mV | 0.742 | 0.008 LSB | 0.238 LSB | 0.419 LSB | 0.547 LSB | 0.561 | 561.0 mV |
| ff_hot | 39 | 52.01 mV | 0.763 | 0.004 LSB | 0.231 LSB | 0.407 LSB | 0.531 LSB | 0.489 | 556.3 mV |

- The worst DNL of draw C is on sub-ADC 0 between thresholds 3 and 4 at tt, ss_cold, ss_hot and ff_hot, as with the present preamp. The measured DNL agrees with −(dvt_in + α dvt_ref) plus the systematic errors within 0.03 LSB at every corner.
- The systematic threshold errors stay under 0.9 mV, because the degeneration keeps both pairs linear well past the outer thresholds.
- At code 63 and no mismatch, the LSB is 77.04 mV at tt and 71.55 mV at ss_cold, with a gain of 0.43 at the outer thresholds and 0.56 to 0.59 at the centre. The 77 mV that the loop needs at ss_cold is not reached.
- With less degeneration (2 kΩ and 4 kΩ) at tt and code 63, the gain at the centre rises to 0.86 but falls to 0.26 at the outer thresholds, and the systematic errors grow to 3.4 mV.

### Outcome

No cell passes. The differential-difference preamp holds the output common mode and keeps its thresholds linear, but its gain of 0.46 to 0.59 is far under the 1.2 to 1.9 of the present preamp that the master latch needs, and the arithmetic above bounds it under 1 at the codes the loop uses at ss_cold. Its draw C DNL of 0.53 to 0.56 LSB leaves little margin, and at ss_cold the ladder's top code falls short of the loop's code. The gates run were the DNL over draws A to C at all five corners, the gain and output common mode of the nominal preamps, and the range at code 63 at tt and ss_cold. The ladder is unchanged, and its linearity row, the comparator and latch benches and every transient run were not repeated with the prototype. `preamp` is unchanged, and no netlist instantiates `preamp_dd`. Holding the DNL row with these draws still needs a sampled reference with a clock port on the preamp.

## Attempt 3: one input pair with a sampled reference

The prototype cell `preamp_sampled`, with `comparator_sampled` and `subadc_sampled` as its parents, is now `circuits/preamp.sp` (cell `preamp`) with `comparator` and `subadc`; the prototype files last stood at commit b29bfdc. It has one NMOS input pair, so each comparator carries one draw, filled one value a comparator in the usual order (`mismatch.draw(name)`, whose default pairs are `mismatch.PAIRS`). The held input reaches the pair's gates through 20 fF coupling capacitors, which a capacitor element stands in for, with 10 % of bottom plate on the hold node and 2 % of top plate on the gate. The preamp has clock ports for the T/H's track clock (phase k) and the latch phase's CMOS clock (phase k+1). In the window where both are low, from just after the master latches until T/H k returns to track, the hold nodes are shorted and each gate is tied to its crossed tap (the gate on the inp side to rn_j, the other to rp_j). When the window ends, each gate carries k (inp − inn) less its reference, with k about 0.89. The reference is applied whole and the T/H's 250 ps of track time is unchanged, while the hold node now returns to zero differential before every sample. The loads are 5.2 kΩ at half the current of the two-pair preamp.

### Runs

The thresholds bench (`benches/thresholds_sampled.py`, [[bench]] `thresholds_sampled`) places the 28 comparators of one draw behind four real T/Hs and clock buffers on the ladder and the bias. It drives a staircase of held levels, reads each preamp output just before the master latches, and finds each threshold by interpolation. The resolve deck (then `benches/comparator_sampled.sp`, [[bench]] `comparator_sampled`, now the comparator bench `benches/comparator.sp`) ran the ±2 mV decisions after a full-scale opposite sample.

First sizing, thresholds bench at tt (code 27, 405.9 mVppd at the T/H input):

| Figure | Value |
|---|---|
| Worst DNL, draws A, B, C | 0.390, 0.353, 0.350 LSB |
| Systematic DNL of the nominal comparators | 0.006 LSB |
| Gain from hold node to preamp output at the trip point | 2.63 to 2.64 |
| Coupling ratio k | 0.865 |
| Input-referred reset noise | 0.69 mV rms |
| Ladder tap kick, peak and left at the next reset | 0.0012, 0.0007 LSB |
| Input left on the gates at the reset's end | 0.020 LSB |
| T/H gain with the new load | 0.976 to 0.978 |
| Load on the hold node, one comparator | 3.86 fF, against 0.40 fF for the two-pair preamp |
| Wrong decisions on the staircase | 0 |

- The measured DNL agrees with the offsets alone within 0.16 mV at each draw.
- At ss_hot the first sizing's reset left 0.055 LSB of the previous input on the gates. The second sizing widens the gate switches to 10 fins a side, the hold short to 6 fins and their drives.

Second sizing, thresholds bench at every corner (`signoff sim signoff/vibrad.toml thresholds_sampled --corner C`, runs of 2026-12-20 on the preamp as the slice now takes it, behind the T/H's earlier sizing, an 8-fin switch and 15 fF, which `track_hold-bandwidth-preamp-load.md` explains; the DNL follows the offsets and the coupling ratio, which the T/H does not set; on the new T/H the bench was run once more at tt with draw A only, which gave 0.382 LSB, k = 0.893 and the equation within 0.16 mV, and a T/H gain of 0.996 to 1.007). Each corner runs at the code nearest 400 mVppd at the T/H input; DNL is untrimmed, over the four sub-ADCs:

| Corner | Code | FS at T/H input | k | Least gain | DNL A, B, C | Equation against measured | Reset noise | Input left on the gates | Wrong decisions |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 401.4 mVppd | 0.895 | 2.78 | 0.382, 0.345, 0.342 LSB | within 0.33 mV | 0.69 mV rms | 0.0021 | 0 |
| ss_cold | 30 | 394.6 mVppd | 0.906 | 3.01 | 0.391, 0.354, 0.352 LSB | within 0.29 mV | 0.57 mV rms | 0.0011 | 0 |
| ss_hot | 30 | 394.6 mVppd | 0.904 | 2.16 | 0.396, 0.355, 0.355 LSB | within 0.20 mV | 0.75 mV rms | 0.0021 | 0 |
| ff_cold | 24 | 403.1 mVppd | 0.878 | 3.35 | 0.379, 0.348, 0.345 LSB | within 0.52 mV | 0.65 mV rms | 0.0035 | 0 |
| ff_hot | 24 | 400.0 mVppd | 0.879 | 2.41 | 0.384, 0.345, 0.344 LSB | within 0.36 mV | 0.85 mV rms | 0.0038 | 0 |

"Equation against measured" compares each drawn threshold with the nominal one moved by the draw's offset over its threshold's coupling ratio, which is how the model now places a draw. "Input left on the gates" is the share of a 0.2 V pulse at T/H 0's return to track that sub-ADC 0's gates keep at the next sample. The hold-node load is 3.7 to 4.3 fF a comparator, the T/H gain from its input to the latch edge 0.953 to 0.992, and the ladder tap kick left at the next reset 0.0004 to 0.0008 LSB.

### Into the slice

The structure held at every corner, so it replaced the two-pair preamp. `circuits/preamp.sp` is now the one-pair preamp (the two-pair one became `circuits/preamp_pairs.sp` for the record benches above, section Out of the tree), and `comparator`, `subadc` and `slice` carry phase k's CMOS clock pair to the preamps of sub-ADC k, so each clock buffer drives seven more reset gates. Each comparator carries one draw, filled one value a comparator in the usual order (`vibrad.mismatch.PAIRS`).

Two parts of the model changed with it:

- A threshold exists only while the clocks run, so the model's thresholds come from a clocked staircase (`benches/staircase.py`, shared then with the thresholds bench and now with the sub-ADC bench): four clock buffers, T/Hs and sub-ADCs on the ladder at code 31, 20 levels, three about each outer threshold and two about the middle one. The first placing, two levels 12 mV either side of each tap over 0.88, missed the top threshold at ss_hot and with doubled wire at tt: the T/H, which now starts every track from zero, holds only 0.87 to 0.91 of a level at ss_hot, so the highest level fell 5 mV short of the top threshold. A draw's thresholds are the nominal ones moved by the offset over the coupling ratio, as in the table.
- The T/H fit took T/H k+1's tracking output as its reference. The preamps now short each hold node before its track, so that T/H starts from zero and is no longer a tracking reference: the first lane run at tt gave an agreement of 17.7 % and 11.4 mV rms between the held voltages and the model. The fit now takes a tracking T/H in the front end of the pulse runs, on the same sine.

### Status

The structure is in the slice. The DNL row itself stays listed until the sub-ADC bench (four sub-ADCs behind their T/Hs on the shared ladder at 400 mVppd, draws A to C) is built; the lane, latch and comparator runs on the new preamp are in the README's results.

## Out of the tree

The sub-ADC bench (`benches/subadc.py`, [[bench]] `subadc`) now signs the DNL row, so the prototypes and the record benches of this note left the tree. They last stood at commit 773e994:

- the two-pair preamp `circuits/preamp_pairs.sp` (cell `preamp_pairs`) and the differential-difference prototype `circuits/preamp_dd.sp` (cell `preamp_dd`)
- the DC thresholds bench `benches/thresholds.py` ([[bench]] `thresholds`) and its differential-difference variant `benches/thresholds_dd.py` ([[bench]] `thresholds_dd`)
- the ladder window bench `benches/preamp_headroom.py` ([[bench]] `preamp_headroom`)
- the clocked thresholds bench of the sampled reference `benches/thresholds_sampled.py` ([[bench]] `thresholds_sampled`)

The figures above are the records of those runs and were not repeated. The LSB and DNL arithmetic that the sub-ADC bench took from the clocked thresholds bench moved into the sub-ADC bench unchanged.
