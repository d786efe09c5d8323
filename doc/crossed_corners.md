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

The crossings and benches are in `signoff/crossed_corners.toml`, a configuration of kind models like the sign-off one. The sign-off configuration does not include it and CI does not run it. It carries the specification's limits and the project's rows for the benches that it runs, with the latch rows at the crossing's own temperature. The clock buffer, T/H and converter benches have no entry in the sign-off configuration and run here as deck benches. One bench at one crossing is rerun with

```
signoff sim signoff/crossed_corners.toml BENCH --corner CROSSING --out build/crossed/BENCH/CROSSING
```

## Rows

Every figure in this table is from transistors (schematic) except the model's margins, which are estimates at 1e-12 with 1.5 mV rms noise and 0.8 ps rms jitter. All runs are on commit 73a0852, before the latch change described below.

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

A resolve time of 750 ps means that a case never reached a valid level before the retiming latch reopens. The timing margin is a stretch row and is missed at the locked `ff_hot` too (0.226 UI in the clean-clone CI run of commit 2f85207).

## What failed

- **Comparator at `ss_rc_fast_hot`.** Eleven of the fourteen cases never resolve. The slave loses its decision at the hand-over, as in "Comparator: the slave loses its decision at the master-slave hand-over", because the latch's hold current does not rise as its load resistors fall. The regeneration pair is now 20 fins (commit b1a7cf1), see below and "Comparator: the slave loses its decision with low resistors at 125 C".
- **CTLE peaking at `ss_rc_fast_hot`**, 5.08 dB against the specification's 5.5 dB. Low resistors with slow hot devices cut the degeneration factor. It is not mended and stays open, see "CTLE: peaking short with slow devices and low resistors".
- **CTLE compression at `ff_rc_slow_hot`**, 861 mVppd against the project's 900 mVppd. The lower mirror current with high resistors lifts the pair's sources. It is not mended and stays open, see "CTLE: compression with fast devices and high resistors".

The model's staircase (the captured decisions of all 28 comparators against their thresholds, levels a period apart) found no wrong decision at any crossing, 391 or 392 compared, including `ss_rc_fast_hot` with the 12-fin pair, because no opposite full-scale symbol follows a level there. The lane was not run at the crossings.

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

The bias cell starts at every crossing. Its density follows the peak-fT density's move with process only in part, because the resistor that sets it has its own spread: with slow devices and low resistors it runs above the peak (1.13 to 1.16 of it), and with fast devices and high resistors well below it (0.65 to 0.68). The pending row on the bias density gives 0.84 to 0.95 over the locked corners. The shortest clock-to-out of the converter is 44.1 ps, so each decision still stands beyond the 150 ps capture window at every crossing (see "cml2cmos: decisions changed inside the capture window"). The ladder's full scale at code 63 stays well above the 400 mVppd of the DNL row at every crossing.

## Latch change

The regeneration pair of `cml_latch` grew from 12 to 20 fins (commit b1a7cf1). Nothing else changed. Its figures at the crossings and at the locked corners are in "Comparator: the slave loses its decision with low resistors at 125 C". The lane and the model at the locked corners were not rerun for this change.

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

The noise bench and the lane were not run at the crossings.
