# Crossed corners

The five locked corners tie the passives and the supply to the process: slow devices run at 0.665 V with the resistors and capacitors at their high ends, and fast devices at 0.735 V with them at their low ends. The specification's ranges (0.7 V ±5 %, -40 to 125 °C, resistors ±15 %, capacitors ±10 %) allow the other combinations too. We ran each block's shortest bench once at six of these crossings, outside CI, to find where a block stops working or misses a row.

## Crossings

| Crossing | Process | Supply | Temperature | `res_scale` | `cap_scale` |
|---|---|---|---|---|---|
| `ss_cold_hv` | ss | 0.735 V | -40 °C | 1.15 | 1.10 |
| `ff_hot_lv` | ff | 0.665 V | 125 °C | 0.85 | 0.90 |
| `ss_rc_fast_cold` | ss | 0.665 V | -40 °C | 0.85 | 0.90 |
| `ss_rc_fast_hot` | ss | 0.665 V | 125 °C | 0.85 | 0.90 |
| `ff_rc_slow_cold` | ff | 0.735 V | -40 °C | 1.15 | 1.10 |
| `ff_rc_slow_hot` | ff | 0.735 V | 125 °C | 1.15 | 1.10 |

Slow devices at -40 °C and 0.665 V with the high passives are the locked `ss_cold`, which CI runs, so slow and cold is run here at 0.735 V only. Every crossing has `wire_cmp = 1`.

The crossings and benches are in `benches/crossed_corners.toml`, a configuration of kind models like the sign-off one. It stays out of `signoff/`, whose every configuration CI runs whole, and the sign-off configuration does not include it. `make crossed` runs every block bench and the model at the six crossings, one run at a time (about 3 CPU-hours), and prints each row's verdict. It carries the specification's limits and the project's rows for the benches that it runs, with the latch rows at the crossing's own temperature. The clock buffer, T/H and converter benches have no entry in the sign-off configuration and run here as deck benches. One bench at one crossing is rerun with

```
signoff sim benches/crossed_corners.toml BENCH --corner CROSSING --out build/crossed/BENCH/CROSSING
```

## Rows

Every figure in this table is from transistors (schematic) except the model's margins, which are estimates at 1e-12 with 1.5 mV rms noise and 0.8 ps rms jitter. All runs are on commit 73a0852, with the 12-fin regeneration pair that the latch has, except the last four rows, which the model bench printed from commit dc45cb5 on (commit 09eca16 at `ff_hot_lv`, the noise analysis's operating point below). The model's margins at 1.5 mV and its timing margins on dc45cb5 are the same as on 73a0852 to the digits printed.

| Row | Limit | `ss_cold_hv` | `ff_hot_lv` | `ss_rc_fast_cold` | `ss_rc_fast_hot` | `ff_rc_slow_cold` | `ff_rc_slow_hot` |
|---|---|---|---|---|---|---|---|
| CTLE peaking (`ctle_peaking`) | at least 5.5 dB | 9.03 | 7.25 | 5.94 | **5.08** | 10.76 | 8.88 |
| CTLE 1 dB compression (`ctle_compression`) | at least 900 mVppd | 1404 | 999 | 1079 | 1080 | 1210 | **861** |
| Slave-latch swing (`latch_swing`) | at least 250 mVppd | 882 | 653 | 616 | 374 | 1043 | 890 |
| Master clock device V_DS in track (`latch_clock_vds`) | at least 100 mV | 132.7 | 141.0 | 106.1 | 137.0 | 151.3 | 175.5 |
| Comparator resolve (`comparator_resolve`) | at most 400 ps | 337.2 | 319.7 | 341.5 | **750** | 308.3 | 318.0 |
| Equalised margin, worst of draws A to C (`eq_margin`, model) | at least 15 mV | 100.6 | 46.9 | 40.1 | 24.2 | 99.5 | 69.5 |
| Timing margin (`timing_margin`, model, stretch) | at least 0.25 UI | 0.277 | 0.222 | 0.229 | 0.183 | 0.274 | 0.233 |
| Ladder linearity (`ladder_linearity`) | at most 2 % | 0.29 | 0.46 | 0.57 | 1.24 | 0.18 | 0.73 |
| Training locked (`trained`, model) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Margin over the settings tracking may visit (`track_margin`, model) | at least 15 mV | 72.89 | 29.97 | 17.69 | **8.27** | 99.45 | 45.35 |
| Noise at the ADC input, the model bench's own analysis | | 1.519 mV | 2.565 mV | 1.875 mV | 3.234 mV | 1.372 mV | 2.181 mV |
| Equalised margin at that noise (`noise_margin`, model) | at least 15 mV | 100.51 | 39.64 | 37.54 | **12.05** | 100.34 | 64.99 |

A resolve time of 750 ps means that a case never reached a valid level before the retiming latch reopens. The timing margin is a stretch row and is missed at the locked `ff_hot` too (0.226 UI in the clean-clone CI run of commit 2f85207).

## What failed

- **Comparator at `ss_rc_fast_hot`.** Eleven of the fourteen cases never resolve. The slave loses its decision at the hand-over, as in "Comparator: the slave loses its decision at the master-slave hand-over", because the latch's hold current does not rise as its load resistors fall. A 20-fin regeneration pair mends it (354.3 ps, and no error in 127 bits in the lane at that crossing), but with it the clean-clone CI run of commit b1f93ae stopped the lane at ff_cold and at ss_cold with doubled wire, and the sub-ADC bench at ff_cold, on time steps and an operating point. The latch keeps its 12 fins and the failure stays open. See "Candidate latch change" below and "Comparator: the slave loses its decision with low resistors at 125 C".
- **CTLE peaking at `ss_rc_fast_hot`**, 5.08 dB against the specification's 5.5 dB. Low resistors with slow hot devices cut the degeneration factor. It is not mended and stays open, see "CTLE: peaking short with slow devices and low resistors".
- **CTLE compression at `ff_rc_slow_hot`**, 861 mVppd against the project's 900 mVppd. The lower mirror current with high resistors lifts the pair's sources. It is not mended and stays open, see "CTLE: compression with fast devices and high resistors".

- **Noise margin and track margin at `ss_rc_fast_hot`**, 12.05 and 8.27 mV against 15 mV. The short CTLE peaking leaves h0 at 100.6 mV with 49.7 mV of residual ISI, so the margin at 1.5 mV is already the least of the crossings (24.23 mV). The model bench's own noise analysis finds 3.23 mV rms at the ADC input there, against 1.37 to 2.57 mV at the other crossings, which costs 12.2 mV more at 1e-12. Of the seven settings that tracking may visit there, cluster 0 on level 3 at code 32 leaves the least, 8.27 mV at 1.5 mV rms. Both follow the two open failures at this crossing, the CTLE's peaking and the comparator's noise (`adc_noise`), and they stay open with them in the pending list.

The model's staircase (the captured decisions of all 28 comparators against their thresholds, levels a period apart) found no wrong decision at any crossing, 391 or 392 compared, including `ss_rc_fast_hot`, because no opposite full-scale symbol follows a level there. The lane was run at `ss_rc_fast_hot` only, and only with the 20-fin pair.

## Blocks without rows

These figures are printed by the block benches and read by no row. They are given for the next design step, and each block worked at every crossing.

| Figure | `ss_cold_hv` | `ff_hot_lv` | `ss_rc_fast_cold` | `ss_rc_fast_hot` | `ff_rc_slow_cold` | `ff_rc_slow_hot` |
|---|---|---|---|---|---|---|
| Bias current per fin | 8.95 uA | 11.21 uA | 11.61 uA | 10.85 uA | 8.33 uA | 8.61 uA |
| The same over the rvt's peak-fT density | 0.89 | 0.88 | 1.16 | 1.13 | 0.65 | 0.68 |
| `vcm_in` move for 100 uA of load | 12.6 mV | 27.3 mV | 27.6 mV | 55.6 mV | 4.5 mV | 16.7 mV |
| Latch clock swing a side | 425 mV | 321 mV | 324 mV | 304 mV | 438 mV | 411 mV |
| Latch clock crossing, +0.2 to -0.2 V | 11.9 ps | 14.4 ps | 13.4 ps | 15.9 ps | 11.6 ps | 12.8 ps |
| CMOS clock edge behind the latch clock crossing | 11.8 ps | 11.5 ps | 14.8 ps | 17.3 ps | 7.1 ps | 9.3 ps |
| T/H track bandwidth | 7.54 GHz | 8.39 GHz | 6.70 GHz | 6.06 GHz | 10.13 GHz | 8.58 GHz |
| T/H droop over the hold | 0.01 mV | -0.74 mV | -0.02 mV | -0.38 mV | -0.10 mV | -0.07 mV |
| Converter clock to `out` | 65.8 ps | 47.3 ps | 65.9 ps | 70.9 ps | 44.1 ps | 49.0 ps |
| Converter, sampling edge to a valid `out` | 328 ps | 309 ps | 329 ps | 339 ps | 303 ps | 310 ps |
| Ladder full scale at code 63 | 853 mVppd | 756 mVppd | 600 mVppd | 604 mVppd | 885 mVppd | 910 mVppd |
| Ladder loops' least phase margin | 44.0° | 68.9° | 44.9° | 58.4° | 48.2° | 68.1° |

The clock buffer, T/H and converter benches feed their mirrors from a fixed current in place of the bias cell, so their current does not follow `res_scale` at a crossing as it does in the slice. The comparator bench runs the same blocks on the bias cell, and is the one to read for the slice.

The bias cell starts at every crossing. Its density follows the peak-fT density's move with process only in part, because the resistor that sets it has its own spread: with slow devices and low resistors it runs above the peak (1.13 to 1.16 of it), and with fast devices and high resistors well below it (0.65 to 0.68). The pending row on the bias density gives 0.84 to 0.95 over the locked corners. The shortest clock-to-out of the converter is 44.1 ps, so each decision still stands beyond the 150 ps capture window at every crossing (see "cml2cmos: decisions changed inside the capture window"). The ladder's full scale at code 63 stays well above the 400 mVppd of the DNL row at every crossing.

## Candidate latch change

A regeneration pair of 20 fins in `cml_latch` in place of 12, with nothing else changed, was committed as b1a7cf1, reverted in cb8cdf2 while the noise bench could not find its operating point with it, taken again once it could (commits 4cb1e16 and 16f4a97), and reverted again (commits b74a8a7 and b0e223d) after the clean-clone CI run of b1f93ae stopped three clocked runs with it. The comparator and latch benches at the crossings with it:

| Figure | Limit | `ss_cold_hv` | `ff_hot_lv` | `ss_rc_fast_cold` | `ss_rc_fast_hot` | `ff_rc_slow_cold` | `ff_rc_slow_hot` |
|---|---|---|---|---|---|---|---|
| Comparator resolve | at most 400 ps | 337.2 | 319.7 | 341.4 | 354.3 | 308.3 | 318.0 |
| Slave time | | 18.2 ps | 28.3 ps | 23.9 ps | 47.9 ps | 15.0 ps | 22.4 ps |
| Slave's least level in hold | | 307 mV | 207 mV | 189 mV | 103 mV | 394 mV | 322 mV |
| Slave-latch swing | at least 250 mVppd | 941 | 712 | 689 | 529 | 1092 | 929 |
| Master clock device V_DS in track | at least 100 mV | 132.7 | 140.9 | 106.1 | 136.9 | 151.3 | 175.4 |
| Latch loop gain | | 3.02 | 2.18 | 2.26 | 1.53 | 4.27 | 2.86 |

These runs are on commit f924e4d, whose cells are those of b1a7cf1 and whose configuration adds only the lane and noise entries. The same benches at the locked corners, and the steps from 12 to 20 fins, are in "Comparator: the slave loses its decision with low resistors at 125 C". There the worst resolve stays at 362.7 ps (ss_hot) and 367.3 ps with doubled wire loads, and the master's clock device keeps its 103.9 mV at ss, -40 C. The noise bench's front-end operating point at first failed at the locked ff_hot and at `ff_rc_slow_cold` with the 20-fin pair, because the bench forced source stepping and started its slaves at balance. It now starts them decided and lets KLU take its default steps, and it converges at every locked corner and crossing. The lane at ss_cold, ss_hot and ff_hot with the 20-fin pair (commit 16f4a97, one `signoff sim` a corner) gave 0 errors, 0 window errors and 0 decision errors, but in the clean-clone CI run of b1f93ae the lane stopped at ff_cold ("timestep too small" at a clock crossing) and at ss_cold with doubled wire (no initial operating point for its thresholds-in-use staircase), and the sub-ADC bench stopped at ff_cold. The steps that would take the pair again are in the comparator's failure note.

The lane at the failing crossing with the 20-fin pair (`signoff sim benches/crossed_corners.toml lane --corner ss_rc_fast_hot`, commit f924e4d) carried 127 PRBS7 bits with no error, no window error and no decision error, at FS code 19 with taps 1 and 0. Its held-voltage margin was 74.8 mV against the model's 72.2 mV (3.61 % apart), the thresholds in use deviated by at most 0.73 mV, and the slice took 1.72 pJ/bit.

The noise bench with the 20-fin pair, in mV rms referred to the held value (commit f924e4d):

| Crossing | Front end | Preamp reset | Hold short | Preamp | Master latch | Total |
|---|---|---|---|---|---|---|
| `ss_cold_hv` | 0.534 | 0.567 | 0.192 | 1.028 | 0.579 | 1.426 |
| `ff_hot_lv` | 0.691 | 0.825 | 0.277 | 1.708 | 1.199 | 2.364 |
| `ss_rc_fast_cold` | 0.501 | 0.630 | 0.212 | 1.226 | 0.894 | 1.731 |
| `ss_rc_fast_hot` | 0.620 | 0.821 | 0.277 | 1.954 | 1.890 | 2.920 |
| `ff_rc_slow_cold` | no operating point with source stepping; 1.307 mV total with the slaves started decided (commit 16f4a97) | | | | | |
| `ff_rc_slow_hot` | 0.698 | 0.741 | 0.251 | 1.519 | 0.864 | 2.038 |

The `adc_noise` row is open at the locked corners, and the crossings add `ss_rc_fast_hot` as its worst case, 2.92 mV against 2.38 mV at ss_hot with the same cells. At `ff_rc_slow_cold` the noise bench's front-end operating point failed with source stepping ("timestep too small" at the bias cell's `ncm`), and with its slaves started decided it gave 1.307 mV there (commit 16f4a97). The noise bench in the tree keeps source stepping, with the 12-fin pair, and repeats a failed search with its slaves started decided and KLU's default steps. That second search serves only `ff_hot_lv` (ff, 0.665 V, 125 °C), where source stepping ends on a singular slave tail in the model bench's noise analysis (commit 09eca16); the noise bench alone gives 2.565 mV there.

## Runs

Every run is one `signoff sim` of one bench at one crossing, one ngspice thread each and at most three at once on the shared machine. CPU is user plus system time of the whole `signoff sim`, its simulations included.

| Bench | Commit | Crossings | CPU a run |
|---|---|---|---|
| ctle | 73a0852 | all six | 2 to 3 s |
| bias | 73a0852 | all six | 14 to 22 s |
| clkbuf | 73a0852 | all six | 4 to 7 s |
| track_hold | 73a0852 | all six | 60 to 85 s |
| cml2cmos | 73a0852 | all six | 9 to 10 s |
| ladder | 73a0852 | all six | 63 to 122 s |
| latch | 73a0852 | all six | 79 to 89 s |
| comparator | 73a0852 | all six | 4.6 to 5.9 min |
| model | 73a0852 | all six | 7.3 to 10.0 min |
| comparator | f924e4d | all six | 5.9 to 6.5 min |
| latch | f924e4d | all six | 88 to 118 s |
| noise | f924e4d | all six | 23 to 29 s, and 282 s where the operating point failed |
| lane | f924e4d | `ss_rc_fast_hot` | 16.2 min |
| model, with its own noise analysis | dc45cb5, and 09eca16 at `ff_hot_lv` | all six | 5.9 to 7.8 min |

The lane was run at `ss_rc_fast_hot` only.
