# Crossed corners

The five locked corners tie the passives and the supply to the process: slow devices run at 0.665 V with the resistors and capacitors at their high ends, and fast devices at 0.735 V with them at their low ends. The specification's ranges (0.7 V ±5 %, -40 to 125 °C, resistors ±15 %, capacitors ±10 %) allow the other combinations too. Every block's bench and the model run at six of these crossings outside CI, and the lane runs at the worst of them, so that each block is shown to work and meet its rows there.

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

The crossings and benches are in `benches/crossed_corners.toml`, a configuration of kind models like the sign-off one. It stays out of `signoff/`, whose every configuration CI runs whole, and the sign-off configuration does not include it. `make crossed` runs every block bench and the model at the six crossings and the lane at `ss_rc_fast_hot`, `CROSSED_JOBS` runs at a time (one by default, longest first), and prints each row's verdict. It carries the specification's limits and the project's rows for the benches that it runs, with the latch rows at the crossing's own temperature. The clock buffer, T/H and converter benches have no entry in the sign-off configuration and run here as deck benches. One bench at one crossing is rerun with

```
signoff sim benches/crossed_corners.toml BENCH --corner CROSSING --out build/crossed/BENCH/CROSSING
```

## Rows

Every figure in this table is from transistors (schematic) except the model's margins, which are estimates at 1e-12 with 0.8 ps rms jitter and 1.5 mV rms noise at the ADC input, or the noise that the model bench's own analysis finds for `noise_margin`. All runs are one `make crossed CROSSED_JOBS=8` on commit 23a1a0b, the cells of the clean-clone CI run that the README names. The slave time and hold have project rows at the locked corners only, and are given here from the same comparator runs.

| Row | Limit | `ss_cold_hv` | `ff_hot_lv` | `ss_rc_fast_cold` | `ss_rc_fast_hot` | `ff_rc_slow_cold` | `ff_rc_slow_hot` |
|---|---|---|---|---|---|---|---|
| CTLE peaking (`ctle_peaking`), dB | at least 5.5 | 8.65 | 7.88 | 6.41 | 6.05 | 9.75 | 8.84 |
| CTLE 1 dB compression (`ctle_compression`), mVppd | at least 900 | 1232 | 1095 | 972 | 1076 | 1203 | 1006 |
| Slave-latch swing (`latch_swing`), mVppd | at least 250 | 1021 | 807 | 779 | 635 | 1143 | 1026 |
| Master clock device V_DS in track (`latch_clock_vds`), mV | at least 100 | 156.0 | 173.6 | 142.9 | 184.9 | 170.0 | 205.4 |
| Comparator resolve (`comparator_resolve`), ps | at most 400 | 337.0 | 319.5 | 341.3 | 353.4 | 308.2 | 317.9 |
| Slave time, slowest case, ps | at most 125 | 14.5 | 17.0 | 14.6 | 28.2 | 13.3 | 18.2 |
| Slave's least level in hold, mV | at least 100 | 382.9 | 303.9 | 283.5 | 237.3 | 439.4 | 381.8 |
| Equalised margin, worst of draws A to C (`eq_margin`, model), mV | at least 15 | 91.88 | 50.81 | 50.59 | 38.39 | 105.56 | 76.54 |
| Timing margin (`timing_margin`, model), UI | at least 0.25 (stretch) | 0.274 | 0.241 | 0.237 | 0.257 | 0.237 | 0.269 |
| Ladder linearity (`ladder_linearity`), % | at most 2 | 0.29 | 0.46 | 0.57 | 1.24 | 0.18 | 0.73 |
| Training locked (`trained`, model) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Margin over the settings tracking may pin (`track_margin`, model), mV | at least 15 | 64.78 | 33.03 | 29.68 | 20.89 | 76.96 | 49.36 |
| Noise at the ADC input, the model bench's own analysis, mV rms |  | 0.942 | 1.384 | 0.997 | 1.390 | 0.956 | 1.318 |
| Equalised margin at that noise (`noise_margin`, model), mV | at least 15 | 95.39 | 51.58 | 53.97 | 39.16 | 108.53 | 77.73 |

Every row is met at every crossing. The timing margin, a stretch row that the locked ff_hot misses too, is under 0.25 UI at three crossings. The model's staircase (the captured decisions of all 28 comparators against their thresholds) found no wrong decision at any crossing.

The lane at `ss_rc_fast_hot` (`signoff sim benches/crossed_corners.toml lane --corner ss_rc_fast_hot`, in the same `make crossed`) carried 127 PRBS7 bits with no error, no window error and no decision error, at FS code 17 with taps 1 and 0. Its held-voltage margin was 76.88 mV against the model's 76.93 mV (0.06 % apart), the thresholds in use deviated by at most 0.55 mV from the model's, the least decision overdrive was 0.15 mV, and the slice took 1.85 pJ/bit.

## What changed

The six crossings of commit 73a0852 failed five figures, all at slow devices with the low passives or fast devices with the high ones. Each was mended in a cell, and every locked row holds with it in the clean-clone CI run.

- **CTLE peaking at `ss_rc_fast_hot`** (5.08 dB before) and **compression at `ff_rc_slow_hot`** (861 mVppd before). About three quarters of the degeneration is now a 40-fin lvt triode device whose gate sits at the input common mode, so its resistance follows the pair's 1/gm and not `res_scale`. A 900 ohm resistor beside it keeps the compression at the low resistors, and the capacitor went to 1.2 pF. See "CTLE: peaking short with slow devices and low resistors" and "CTLE: compression with fast devices and high resistors".
- **Comparator at `ss_rc_fast_hot`** (11 of 14 cases never resolved). The master and the slave are cells of their own, and each holds with a 20-fin regeneration pair on an lvt hold tail. The slave alone was not enough, because the master then lost four cases while its preamp followed the next symbol. The simulator stops that the 20-fin pair met in the clean-clone CI run of commit b1f93ae are solved by a second attempt, run only after a stop, with the bias cell started at its own operating point and a 4 ps cap. See "Comparator: the slave loses its decision with low resistors at 125 C".
- **Noise margin and track margin at `ss_rc_fast_hot`** (12.05 and 8.27 mV before). They follow the CTLE's peaking, and the comparator's higher preamp gain (fourth attempt of "Noise at the ADC input") takes the noise there from 3.23 to 1.39 mV rms.

The noise analysis's operating point at `ss_cold_hv` failed with the new comparator cells in both of its searches, at the bias cell's `ncm`. A third search starts the bias cell at its own operating point under sparse, and the model bench found it there.

## Blocks without rows

These figures are printed by the block benches and read by no row. Each block worked at every crossing.

| Figure | `ss_cold_hv` | `ff_hot_lv` | `ss_rc_fast_cold` | `ss_rc_fast_hot` | `ff_rc_slow_cold` | `ff_rc_slow_hot` |
|---|---|---|---|---|---|---|
| Bias current per fin, uA | 8.95 | 11.21 | 11.61 | 10.85 | 8.33 | 8.61 |
| Over the rvt's peak-fT density | 0.89 | 0.88 | 1.16 | 1.13 | 0.65 | 0.68 |
| vcm_in move for 100 uA drawn, mV | 12.6 | 27.3 | 27.6 | 55.6 | 4.5 | 16.7 |
| Latch clock swing a side, mV | 425 | 321 | 324 | 304 | 438 | 411 |
| Latch clock crossing, ps | 11.9 | 14.4 | 13.4 | 15.9 | 11.6 | 12.8 |
| CMOS clock edge behind the latch clock, ps | 11.8 | 11.5 | 14.8 | 17.3 | 7.1 | 9.3 |
| T/H track bandwidth, GHz | 7.24 | 7.08 | 6.40 | 5.48 | 9.70 | 7.48 |
| T/H droop over the hold, mV | 0.01 | -0.61 | -0.02 | -0.32 | -0.09 | -0.02 |
| Converter clock to out, ps | 65.8 | 47.3 | 65.9 | 70.9 | 44.1 | 49.0 |
| Converter, sampling edge to a valid out, ps | 328 | 309 | 329 | 339 | 303 | 310 |
| Ladder full scale at code 63, mVppd | 853 | 756 | 600 | 604 | 885 | 910 |
| Ladder loops' least phase margin, deg | 44.0 | 68.9 | 44.9 | 58.4 | 48.2 | 68.1 |

The clock buffer, T/H and converter benches feed their mirrors from a fixed current in place of the bias cell, so their current does not follow `res_scale` at a crossing as it does in the slice. The comparator bench runs the same blocks on the bias cell, and is the one to read for the slice. The T/H's bandwidth fell by 0.3 to 0.6 GHz from commit 73a0852 because it drives the preamps' larger input pairs.

The bias cell's density follows the peak-fT density's move with process only in part, because the resistor that sets it has its own spread: with slow devices and low resistors it runs above the peak (1.13 to 1.16 of it), and with fast devices and high resistors well below it (0.65 to 0.68). The pending row on the bias density gives 0.84 to 0.95 over the locked corners. The shortest clock-to-out of the converter is 44.1 ps, so each decision still stands beyond the 150 ps capture window at every crossing.

## Runs

`make crossed CROSSED_JOBS=8` on commit 23a1a0b ran the 55 runs eight at a time in 13 minutes of wall time, each one `signoff sim` with one ngspice thread. Wall time a run, with the machine full:

| Bench | Wall time a run |
|---|---|
| lane (`ss_rc_fast_hot` only) | 7.1 min (468 CPU-s of its own) |
| model, with its own noise analysis | 3.3 to 3.7 min |
| comparator | 3.8 to 6.6 min |
| ladder | 29 to 58 s |
| latch | 40 to 44 s |
| track_hold | 32 to 40 s |
| bias, cml2cmos, clkbuf, ctle | 10 s or less |
