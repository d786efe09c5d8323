# CTLE: peaking short with slow devices and low resistors

## What failed

The CTLE bench gave 5.08 dB of peaking at 4 GHz over DC with slow devices at 0.665 V and 125 C and the passives at their low ends (res_scale 0.85, cap_scale 0.90), against the specification's 5.5 dB. The same crossing at -40 C gave 5.94 dB. The locked ss_hot corner, with the passives at their high ends, gives 6.33 dB on the same cells. These are runs of `benches/ctle.sp` through the crossed corners configuration at commit 73a0852 (see the note on crossed corners) and of `signoff sim signoff/vibrad.toml ctle --corner ss_hot` on the same tree.

## Cause

The peaking is bounded by the degeneration factor, about 1 + gm Rdeg / 2, which the bench prints as `zdc` (the degeneration voltage over the pair's gate-source voltage at DC). Rdeg follows `res_scale`, so at the crossing it is 255 ohm against 345 ohm at ss_hot, while the slow devices at 125 C have the least gm. The factor falls from 2.61 at ss_hot to 2.23 at the crossing, which alone bounds the peaking at 7.0 dB before the output pole and the pads take their share. The zero moves from 0.57 to 1.04 GHz, because Rdeg and Cdeg are both at their low ends.

| Run | gm Rdeg / 2 (`zdc`) | Zero | DC gain | Gain at 4 GHz | Peaking |
|---|---|---|---|---|---|
| ss_hot (res 1.15, cap 1.10) | 1.61 | 0.57 GHz | -5.33 dB | 1.00 dB | 6.33 dB |
| ss, 0.665 V, 125 C, res 0.85, cap 0.90 | 1.23 | 1.04 GHz | -5.32 dB | -0.24 dB | 5.08 dB |
| ss, 0.665 V, -40 C, res 0.85, cap 0.90 | 1.61 | 1.10 GHz | -3.81 dB | 2.13 dB | 5.94 dB |

A larger degeneration capacitor gains little, because the zero is not what limits the peaking. In a scratch copy of the cells, 1.3 pF gave 5.33 dB and 1.5 pF gave 5.51 dB at the failing crossing, while the peaking with fast devices and high resistors at -40 C rose from 10.76 to 11.22 dB.

## Fix

Most of the degeneration is now a triode device that tracks the pair. It is an LVT device of 40 fins, the pair's flavour, between the two sources, and its gate takes the input common mode through 10 kohm from each input, so its gate-source voltage is the pair's. Its resistance then follows 1/gm of the pair over process and temperature, and `res_scale` does not move it. A 900 ohm x `res_scale` resistor stays beside it and carries about a quarter of the degeneration, and the capacitor is 1.2 pF. The DC gain from the pads at tt stays at 0.55. The ctle bench on commit 63cd842:

| Run | gm Rdeg / 2 (`zdc`) | Zero | DC gain | Peaking | Compression |
|---|---|---|---|---|---|
| tt | 2.24 | 0.61 GHz | -5.19 dB | 8.46 dB | 1189 mVppd |
| ss_cold | 2.17 | 0.54 GHz | -4.10 dB | 7.76 dB | 1084 mVppd |
| ss_hot | 1.75 | 0.48 GHz | -5.84 dB | 6.93 dB | 1088 mVppd |
| ff_cold | 2.62 | 0.81 GHz | -4.66 dB | 9.09 dB | 1216 mVppd |
| ff_hot | 2.02 | 0.74 GHz | -6.31 dB | 8.36 dB | 1080 mVppd |
| ss, 0.735 V, -40 C, res 1.15, cap 1.10 | 2.45 | 0.50 GHz | -4.50 dB | 8.65 dB | 1232 mVppd |
| ff, 0.665 V, 125 C, res 0.85, cap 0.90 | 1.89 | 0.76 GHz | -6.21 dB | 7.88 dB | 1095 mVppd |
| ss, 0.665 V, -40 C, res 0.85, cap 0.90 | 1.68 | 0.97 GHz | -4.06 dB | 6.41 dB | 972 mVppd |
| ss, 0.665 V, 125 C, res 0.85, cap 0.90 | 1.42 | 0.82 GHz | -6.11 dB | 6.05 dB | 1076 mVppd |
| ff, 0.735 V, -40 C, res 1.15, cap 1.10 | 2.89 | 0.50 GHz | -4.24 dB | 9.75 dB | 1203 mVppd |
| ff, 0.735 V, 125 C, res 1.15, cap 1.10 | 2.23 | 0.45 GHz | -6.11 dB | 8.84 dB | 1006 mVppd |

The degeneration factor at the failing crossing rises from 1.23 to 1.42, and it now spans 1.42 to 2.89 against 1.23 to 3.37 with the resistor. The same table with the resistor (commit daaea20) gave 5.08 dB at the failing crossing and 861 mVppd with fast devices and high resistors at 125 C (see "CTLE: compression with fast devices and high resistors").

The CTLE moves every corner's pulse, so the model bench was run again on commit 63cd842 (`signoff sim signoff/vibrad.toml model --corner CORNER`, and the crossed corners' configuration for the crossing). The figures in parentheses are those of the model table on commit 0137898 with the resistor, and for the crossing those of the note on crossed corners (commit dc45cb5). Training locked at every run.

| Run | Margin at 1e-12 | Margin at the bench's own noise | Least margin over the settings tracking may visit | Timing margin |
|---|---|---|---|---|
| tt | 77.28 mV (78.1) | 74.71 mV (75.5) | 52.57 mV (53.4) | 0.249 UI (0.258) |
| ss_cold | 91.52 mV (97.6) | 91.18 mV (97.3) | 62.77 mV (66.3) | 0.289 UI (0.307) |
| ss_hot | 65.59 mV (67.0) | 57.97 mV (59.3) | 44.20 mV (45.9) | 0.293 UI (0.296) |
| ff_cold | 73.29 mV (74.4) | 73.04 mV (74.2) | 73.29 mV (74.4) | 0.308 UI (0.304) |
| ff_hot | 50.68 mV (49.3) | 44.05 mV (42.7) | 32.90 mV (31.5) | 0.224 UI (0.226) |
| ss, 0.665 V, 125 C, res 0.85, cap 0.90 | 40.84 mV (24.2) | 28.69 mV (12.05) | 24.88 mV (8.27) | 0.269 UI (0.183) |

At the failing crossing h0 rises from 100.6 to 101.2 mV and the residual ISI falls from 49.7 to 38.1 mV, so the noise margin and the track margin there, which the crossed corners listed as open with this peaking, now hold. The noise at the ADC input there is unchanged (3.234 mV rms). The timing margin, a stretch row, falls to 0.249 UI at tt, just under its 0.25 UI, where the resistor gave 0.258 UI, and stays missed at ff_hot. The model bench on the scratch copy of daaea20 gave 78.07 mV and 0.258 UI at tt, the same as the table on 0137898.

The capacitor was chosen on the model at tt. With the triode device and 1.0, 1.1, 1.2 and 1.3 pF the margin at tt was 72.77, 74.35, 77.28 and 79.51 mV and the timing margin 0.238, 0.235, 0.249 and 0.249 UI (scratch copies of commit 0d8af20 with only the capacitor and the sense resistors changed). With 1.1 pF the pulse undershot more at the second and third post-cursors than with the resistor (-7.3 and -3.9 mV against -6.1 and -3.0 mV at tt). 1.3 pF puts the zero at 0.56 GHz at tt, below the 0.6 to 0.7 GHz that the design review asks for, so the CTLE takes 1.2 pF (0.61 GHz).

The planted fault with the capacitor at half its value (600 fF) is no longer caught by the eq_margin row at ff_hot. The model bench there gives 15.93 mV against 13.81 mV with the resistor, while its noise_margin (9.12 mV) and track_margin (4.10 mV) rows fail (commit 63cd842 with the patch, in a scratch copy). The faults with the capacitor ten times too small and the output wire loads in pF are still caught by ctle_peaking, at -0.13 to 0.27 dB and at 4.20 dB (ss_hot) and 4.94 dB (ss_cold).

The lane at ss_hot and ff_hot (`signoff sim signoff/vibrad.toml lane --corner CORNER`, the cells of commit 63cd842) carried 127 PRBS7 bits with no error, no window error and no decision error at each, with and without the doubled comparator wire. The figures in parentheses are those of the lane table on commit 0137898.

| Run | Held-voltage margin, lane and model | Margin error | Thresholds in use, worst deviation | FS code, taps | Energy |
|---|---|---|---|---|---|
| ss_hot | 102.64, 100.45 mV (107.7, 104.3) | 2.18 % (3.28) | 0.61 mV | 22, 1 and 0 | 1.46 pJ/bit |
| ss_hot, doubled comparator wire | 101.98, 99.62 mV (108.4, 104.4) | 2.37 % (3.80) | 0.75 mV | 27, 1 and 0 | 1.47 pJ/bit |
| ff_hot | 88.75, 83.98 mV (92.4, 86.7) | 5.68 % (6.58) | 0.55 mV | 14, 1 and 0 | 2.58 pJ/bit |
| ff_hot, doubled comparator wire | 92.45, 87.61 mV | 5.52 % | 0.50 mV | 12, 1 and 0 | 2.59 pJ/bit |

## Attempts

Each of these ran the ctle bench's deck and cells of commit daaea20 in a scratch copy, at the five locked corners and the six crossings, with only the CTLE changed.

- A triode device alone, 60 fins with its gate on the input common mode: tt nearly unchanged (8.28 dB, -5.16 dB of DC gain) and 6.41 dB at the failing crossing, but compression fell to 886 mVppd with slow devices, 0.665 V, -40 C and low passives.
- The same device with its gate on a divider of `vdd` at 0.714, the ratio that sets `vcm_in`, in place of the input common mode: 5.52 dB at the failing crossing for about the same DC gain at tt (-5.01 dB). The bias cell's `vcm_in` sits 26 mV below 0.714 `vdd` at that crossing, so the triode's gate sat above the pair's and its resistance fell. Lowering the ratio to 0.68 to 0.70 reached 5.9 to 6.4 dB only with 0.6 to 1.5 dB less DC gain at tt.
- The gate set by two LVT diodes from the sources, fed from `vdd` through a resistor: the gate followed the pair's gate level within 6 mV at every run but the failing crossing (17 mV), and 5.60 dB there, but compression fell to 516 mVppd with fast devices, 0.735 V, -40 C and high passives, because the gate follows the lower source at large levels.
- Two triode devices in series between the sources, each gated by its own input: 5.92 to 6.41 dB at the failing crossing, and 268 to 317 mVppd of compression with fast devices, 0.735 V, -40 C and high passives.
- An SLVT triode device (15 to 20 fins beside 700 to 1200 ohm): 6.27 to 6.72 dB at the failing crossing, but 869 to 971 mVppd at fast devices, 0.735 V, 125 C and high passives, and 0.5 to 1.4 dB less DC gain at tt.

## Common-mode sense and the operating point

With 20 kohm from each input (commit ce67471) the model bench at the failing crossing stopped in its noise analysis: both of its searches for the front end's operating point failed ("timestep too small" at the bias cell's `ncm`). The same deck converged by source stepping with the resistor CTLE, and with 5 or 10 kohm a side, and failed with 20 kohm whether the sense node had 0, 200 fF or 1 pF on it (one ngspice run each of that crossing's deck from commit ce67471, with the slaves started decided). The CTLE uses 10 kohm.

The sense network puts 20 kohm across the taps, so each pad reaches its gate of the input pair at 3.1e-4 below one half. The netlist test had compared those gains to 1e-6 and 1e-9, and it now compares them to 1e-3, which is what its checker already allowed. Its planted series capacitors and swapped pads still fail it.
