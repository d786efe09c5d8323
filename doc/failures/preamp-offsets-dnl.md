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
