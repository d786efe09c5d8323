# Bias: constant current density and the latch's clock headroom

The first bias held 0.357 `vdd` across 6.25 kohm x `res_scale` with an amplifier around an rvt reference, so its current per fin followed `vdd/res_scale`. The specification biases the latch's data, regeneration and clock pairs at peak-fT current density from mirrors, and design review L10 asked for a reference whose density holds over supply, process and temperature, with the master latch's clock device kept at 0.1 V or more at 0.665 V at both temperature ends.

## Old bias

The bias bench at commit 037c980 gave these figures.

| Corner | Current per fin (uA) | `vcm_clk` (V) | `vcm_in` (V) | `vref_cm` (V) |
|---|---|---|---|---|
| tt | 9.79 | 0.399 | 0.495 | 0.452 |
| ss_cold | 8.05 | 0.416 | 0.472 | 0.432 |
| ss_hot | 7.94 | 0.385 | 0.463 | 0.431 |
| ff_cold | 12.15 | 0.404 | 0.522 | 0.473 |
| ff_hot | 12.30 | 0.376 | 0.516 | 0.468 |

The latch bench at ss_cold on the same tree read 99.2 mV on the master's track node 450 ps after the first sampling edge at -40 C and 127.0 mV at 125 C, with 770 and 611 mVppd of slave swing.

## What the kit allows

ASAP7 has no resistor, so every resistor is an ideal element scaled by `res_scale`, and a current set by a voltage over a resistor follows `res_scale`. A MOS-only reference follows the devices' strength instead, because the ss and ff cards change the oxide, the fin and the mobility together. The fT bench shows that the rvt's peak-fT density itself moves with process and hardly with temperature, from 9.6 uA a fin at ss to 11.3 at tt and 12.9 at ff (one fin with junction areas at a 0.3 V drain). We therefore hold the density at a fixed fraction of that peak rather than at one absolute value.

## Attempts

- **Attempt 1.** The reference current is 0.63 of an lvt diode's gate voltage over Rref (7 kohm), with the diode fed from the vbp mirror and `vref_cm` from the old I R replica. Near 18 uA a fin the lvt's gate voltage is flat over temperature, and it rises at ss and falls at ff as `res_scale` does. The density was 10.38 (tt), 9.08 and 8.86 (ss), 12.02 and 12.37 uA a fin (ff). The latch bench at ss_cold read 115.9 mV at 125 C, and its operating point failed at -40 C.
- **Attempt 2.** `vref_cm` from the divider at 0.643 `vdd` and Rref 7.4 kohm, which gave 9.68, 8.49, 8.33, 11.19 and 11.51 uA a fin, 0.85 to 0.91 of the peak-fT density. The latch bench's operating point still failed at -40 C, and the CTLE bench's operating point at ff_cold converged to a false solution (output common mode of -1715 V). The cause was the diode's feed: a diode fed from the mirrors adds positive feedback that cancels about half of Rref's, and in subthreshold it exceeds it.
- **Attempt 3.** The diode is fed from `vdd` through 4.3 kohm, so the loop has only negative feedback and the diode conducts from power-up, which is the start-up. The CTLE bench converges at every corner. The latch bench at ss_cold still lost its operating point at -40 C with NaN in every node. The same deck converges with the old bias, and it fails with the old bias too when only `vref_cm` is moved from its replica to the divider, so the failure is the deck's. The bench now holds `vcm_in` and `vref_cm` at their divider levels while the operating point is found. With the preamp's 5.2 kohm loads the master's clock device then had 94.5 mV at -40 C and 119.4 mV at 125 C.

## Rebalanced stack

With this bias every I R drop in the slice is a fixed fraction of the lvt diode's gate voltage, so it moves by a few percent over the corners, not with `res_scale`. `vcm_in` and `vref_cm` come from the divider at 0.714 and 0.643 of `vdd`. The ss density is 4 % above the old bias's, and `vref_cm` at ss_cold is 7 mV lower, which took 5 mV from the clock device. The preamp's loads go from 5.2 to 4.7 kohm, a 0.14 V drop, which raises the master's data gates and its track node. That costs the preamp about 10 % of its gain, which moves the comparator's regeneration by about a picosecond.

The final topology is the one of attempt 3 with the 4.7 kohm preamp loads (commit beaa437). Its bias bench gives:

| Corner | Current per fin (uA) | Peak-fT density of the rvt (uA) | Fraction | `vbn` (V) | `vcm_clk` (V) | `vcm_in` (V) | `vref_cm` (V) |
|---|---|---|---|---|---|---|---|
| tt | 9.87 | 11.27 | 0.88 | 0.469 | 0.399 | 0.495 | 0.447 |
| ss_cold | 8.39 | 10.04 | 0.84 | 0.485 | 0.419 | 0.471 | 0.425 |
| ss_hot | 8.37 | 9.59 | 0.87 | 0.476 | 0.390 | 0.461 | 0.421 |
| ff_cold | 11.76 | 12.87 | 0.91 | 0.461 | 0.402 | 0.522 | 0.471 |
| ff_hot | 12.10 | 12.70 | 0.95 | 0.454 | 0.374 | 0.516 | 0.468 |

At tt the density is 9.53 uA a fin at 0.665 V and 10.21 at 0.735 V. The peak is found by the bias bench's own 5 mV sweep of one rvt fin at the corner's temperature, so it is within about 0.8 uA.

The latch bench gives the least drain voltage of the master's track clock device over its track phase (`clock_vds_mv`) and the slave's swing:

| Corner | -40 C clock V_DS (mV) | 125 C clock V_DS (mV) | -40 C swing (mVppd) | 125 C swing (mVppd) |
|---|---|---|---|---|
| tt (0.70 V) | 122.9 | 147.4 | 862 | 705 |
| ss (0.665 V) | 102.8 | 128.3 | 779 | 625 |
| ff (0.735 V) | 144.3 | 166.5 | 930 | 765 |

The ss figures are from commit beaa437 and the tt and ff figures from the commit after it (86acaa5), which reads the second sampling edge from the rising crossing. At ff the clock's low phase is a picosecond over 250 ps, so the first rule read the same low phase twice and printed no usable window. At ss it found the track phase, and its least value sits just under the 103.6 mV read 450 ps after the first edge. The latch row's temperature ends make ss_hot the same runs as ss_cold and ff_hot the same as ff_cold.

## Other rows on the new bias

The CTLE bench (commit beaa437) gives 8.36, 7.80, 6.33, 9.53 and 7.96 dB of peaking at 4 GHz and 1219, 1208, 1059, 1317 and 975 mVppd of 1 dB compression at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 5.5 dB and 900 mVppd. The comparator bench (`wire_cmp` 1, on the circuits of commit beaa437, run from commits 86acaa5 and ec7bb42) resolves in 361 ps at ss_hot and 302 ps at ff_cold, against 400 ps, with a preamp gain of 2.00 and 3.03 where it was 2.16 and 3.35.

The model bench at ss_hot (circuits of commit beaa437) gives 67.1 mV of equalised margin against 15 mV, where it was 65.2 mV, and 0.61 % of ladder linearity against 2 %, at FS code 27.

## The model bench's ladder sweep and the replica

The model bench at tt on the circuits of commit beaa437 stopped in its ladder code sweep (the ladder and the bias cell alone, one operating point a code): the operating point at code 29 ended with "Transient op failed, timestep too small" and NaN from the bias cell's divider node on. The same sweep failed at codes 19, 23 and 24 at ff_cold and ran past the bench's time-out at ss_cold. It failed with gmin stepping and with source stepping alone, and a lone operating point at code 29 converged or not with changes as small as the shunt's value, so the sweep was not robust with `vref_cm` on the divider.

`vref_cm` now follows an I R replica again (two fins of the reference density through 12.5 kohm x `res_scale` from `vdd`, commit 8cd3cd5). With the constant-density reference that drop is a fixed fraction of the lvt diode's gate voltage, as every other I R drop in the slice is, so the replica sits within about 12 mV of 0.643 `vdd` at every corner. The ladder sweep then converged at all 64 codes at tt, ss_cold and ff_cold (a copy of each corner's sweep deck with the replica, 41 to 93 CPU-seconds), and the model bench ran to its end at all five corners (make cases on commit 8cd3cd5: eq_margin 78.1, 97.6, 67.0, 74.4 and 49.3 mV, ladder linearity 0.22 to 0.83 %). The latch bench at ss_cold on the same commit gives 103.9 mV of clock V_DS at -40 C and 129.8 mV at 125 C, and 773 and 618 mVppd of swing. The latch bench still holds `vref_cm` at 0.643 `vdd` while its operating point is found, which is within the replica's spread.
