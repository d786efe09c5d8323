# DNL odds of the preamp's input structure

Each comparator's preamp has one input pair, and the specification's mismatch is a threshold offset of 5 mV sigma, as `delvtrand` on one device of that pair. The pair's gates carry the held level times the coupling ratio k, less the sampled reference, so an offset dvt moves the comparator's threshold by −dvt/k at the held level. A step's DNL is the difference between its two thresholds' offsets over the LSB, plus whatever systematic step error the sub-ADC has. The row holds every step of the four sub-ADCs within ±0.6 LSB at 50 mV (400 mVppd full scale) for each of the fixed draws A, B and C.

The first preamp had a second pair on the reference, and the two offsets added (σ 7.1 mV). It had no coupling capacitors, so its k was 1.

## Odds

A draw fails when any of its 24 steps (four sub-ADCs of six) leaves ±0.6 LSB. The seven thresholds of a sub-ADC are independent normals and each step shares one threshold with its neighbour, so `benches/dnl_odds.py` integrates that chain on a grid and prints the table below. Two million seeded draws (seed 1) agree with the grid within 3 % of each probability (`benches/dnl_odds.py --checks`).

| Structure | σ of a threshold | σ of a step | Limit in σ | One draw fails | One of three fails |
|---|---|---|---|---|---|
| two pairs (first preamp) | 7.07 mV | 0.200 LSB | 3.00 | 6.00e-02 | 1.69e-01 |
| one pair, at its gates | 5.00 mV | 0.141 LSB | 4.24 | 5.27e-04 | 1.58e-03 |
| one pair, least coupling | 5.66 mV | 0.160 LSB | 3.75 | 4.22e-03 | 1.26e-02 |
| one pair, least coupling and systematic DNL | 5.66 mV | 0.160 LSB | 3.54 | 5.64e-03 | 1.68e-02 |

- The coupling ratio raises the offset at the held level by 1/k. The comparator bench measures k on all 28 preamps at every corner, and the third and fourth rows take the least, 0.883 at ff_cold.
- The last row adds 0.033 LSB to every step, all in one sign, which bounds the systematic step error in the comparator bench's nominal thresholds. At each corner we took every falling case's error against (j − 3) times the mean outer step, and the largest difference between two errors was 0.008 to 0.033 LSB, the most at ff_cold. The falling cases are used because each follows the same high full scale late in the run. A rising case follows the low full scale and reads up to 1.1 mV lower, and the first rising samples of sub-ADCs 0 and 1 read 7.4 to 7.8 mV low at ss_cold and ss_hot. That is the sample before, not the comparator's static threshold.
- With one input pair, a draw fails about once in 180 and a set of three draws about once in 60, against once in 17 and once in 6 with two pairs. One pair is not a sure pass, because the coupling ratio alone multiplies the odds of one draw by eight.

## The fixed draws

The comparator bench prints each draw's offsets (`offset_mv_<draw>_adc<k>_th<j>`) and the largest of each draw. At every corner run they agree with −dvt/k within 0.05 to 0.14 mV, so the named draws' DNL follows from the draws and k alone. The second table is also printed by `benches/dnl_odds.py`:

| Draw | Worst DNL, k = 0.883 | Worst DNL, k = 0.911 |
|---|---|---|
| A | 0.387 LSB (sub-ADC 1, thresholds 2 to 3) | 0.375 LSB (sub-ADC 1, thresholds 2 to 3) |
| B | 0.344 LSB (sub-ADC 0, thresholds 5 to 6) | 0.333 LSB (sub-ADC 0, thresholds 5 to 6) |
| C | 0.349 LSB (sub-ADC 0, thresholds 5 to 6) | 0.338 LSB (sub-ADC 0, thresholds 5 to 6) |

The printed offsets themselves give, at 50 mV over the five corners, worst steps of 0.374 to 0.385 LSB for draw A, 0.332 to 0.342 LSB for draw B and 0.337 to 0.347 LSB for draw C, at the same places. These are offsets only. The row itself waits for the sub-ADC bench, which measures the DNL of the four sub-ADCs behind their T/Hs at 400 mVppd.

## Runs

Comparator bench (`signoff sim signoff/vibrad.toml comparator --corner C --at wire_cmp=1`) on commit 15bed33, ladder code 27:

| Corner | Resolve | Preamp gain, threshold cases | Preamp gain at code 0 | k | Largest offset, A, B, C | Offsets against −dvt/k | Systematic step (falling cases) | CPU of the run |
|---|---|---|---|---|---|---|---|---|
| tt | 327.5 ps | 2.53 to 2.54 | 2.55 | 0.899 | 10.64, 12.85, 14.15 mV | within 0.087 mV | 0.010 LSB of 49.2 mV | 429 s |
| ss_cold | 349.6 ps | 2.72 to 2.76 | 2.78 to 2.79 | 0.907 to 0.909 | 10.51, 12.67, 13.96 mV | within 0.141 mV | 0.015 LSB of 42.7 mV | 549 s |
| ss_hot | 362.9 ps | 2.00 to 2.01 | 2.02 | 0.909 to 0.911 | 10.48, 12.65, 13.95 mV | within 0.123 mV | 0.008 LSB of 42.7 mV | 443 s |
| ff_cold | 304.6 ps | 3.02 to 3.03 | 3.03 to 3.04 | 0.883 to 0.885 | 10.83, 13.07, 14.39 mV | within 0.076 mV | 0.033 LSB of 54.7 mV | 481 s |
| ff_hot | 313.3 ps | 2.19 | 2.19 | 0.888 to 0.889 | 10.79, 13.03, 14.35 mV | within 0.049 mV | 0.008 LSB of 55.2 mV | 484 s |

- The preamp gain of the threshold cases (`preamp_gain_least`, `preamp_gain_most`) is that of the seven rising cases at their own thresholds, and the gain at code 0 (`offset_gain_least`, `offset_gain_most`) and k (`coupling_least`, `coupling_most`) are those of all 28 preamps near balance. The two gains agree within 3 %, because the pair's operating point at balance does not depend on the threshold.
- With doubled comparator wire (`--at wire_cmp=2`, same commit) the draws' run gives k of 0.892 to 0.893 and agreement within 0.092 mV at tt (resolve 330.6 ps, 470 s), and 0.902 to 0.906 and 0.156 mV at ss_hot (resolve 367.5 ps after two resolve runs, 597 s). The first rising samples of sub-ADCs 0 and 1 read 11.2 and 11.4 mV low there.
- The agreement column is `offset_error_worst_mv`. The bench withholds the offsets when it exceeds 0.5 mV or when the run stops early.
- At tt, draw A's offsets matched the bench's own threshold runs with draw A on the instances at code 27 within 0.06 mV (the 14 threshold cases), and a run at code 0 with draw A throughout within 0.03 mV (28 preamps).
- The LSB is the ladder's at code 27 at each corner, from the falling cases' outer thresholds. The slice's loop sets its own code at each corner, and the odds above take 50 mV.
- CPU is the user time of `signoff sim` for the whole bench, on 8 cores shared with other runs. ngspice on the unchanged deck's netlist took 341 s at tt, started beside the changed run, so the draws cost about 88 CPU-seconds a run. Every threshold, overdrive, resolve, slave and reset figure at tt was the same as the unchanged deck's.
