# VIBRAD

VIBRAD is an 8 GBd NRZ ADC-based receiver slice, from pad to a 16-symbol word, for the host-side electrical input of an optical-module retimer. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 % over a junction range of −40 to 125 °C. The analog slice is hand-written SPICE for ngspice 45, and the scripts and model are Python.

The pads feed a 100 Ω termination whose taps drive one source-degenerated CTLE stage at half the pad swing. Most of its degeneration is a triode device at the input pair's own gate-source voltage, so the peaking follows the pair's gm over process and temperature rather than the resistors' spread. Four quarter-rate track-and-holds, clocked from 2 GHz bench phases through local clock buffers, feed four 3-bit flash sub-ADCs of seven comparators each. Each comparator is a small preamp ahead of a master-slave MOS-CML latch with no tail source and two stacked devices (an RVT track clock device under the data pair and an LVT hold clock device under a regeneration pair 2.5 times the data pair), after "A 40-Gb/s Decision Circuit in 90-nm CMOS" (section II). A three-high CML latch loses its headroom at 0.665 V and −40 °C, and this one does not. The master and the slave are cells of their own: the master's SLVT data pair sits low enough to take the preamp's 0.26 to 0.31 V load drop, which gives the preamp a gain of about 4.5 at the hot corners and keeps the noise at the ADC input under 1.5 mV. The preamp has one input pair, whose gates take the held input through coupling capacitors; while its T/H still holds and the master has latched, the hold nodes are shorted and the gates tied to the ladder's taps, so the pair compares the input with a sampled reference and each threshold carries one pair's offset. A CML-to-CMOS converter with a CMOS retiming latch hands each decision to the capture flops. The bias cell sets its current from an lvt diode's gate voltage over a resistor, which holds 0.84 to 0.95 of the rvt's peak-fT current density at every corner, and the slice's mirrors copy it.

```
 bench                                            | slice (ASAP7, 0.7 V)
 PRBS7 - TX 2x50 ohm, 30 ps - pad - channel ------+- rx_term - ctle -+- track_hold - 7 x comparator -+
                                                  |  (2:1 taps)      +- track_hold - 7 x comparator -+ 28 CMOS bits d<k>_<j>
 phases 0..3, 2 GHz - 50 ohm -------- clkbuf x 4 -+---- clocks ------+- track_hold - 7 x comparator -+ captured on cap<k>
                                                  |  ladder + FS DAC +- track_hold - 7 x comparator -+
                                                  |  bias (start-up) to every block
```

The logic, `vibrad_rx_logic` in `rtl/`, captures the 28 bits on their four capture clocks, retimes them into a 500 MHz word clock, decodes them with bubble correction and decides each symbol with a two-tap loop-unrolled DFE. Its data-filtered sign-sign loop sets the ladder's FS code and the taps and, once locked, measures the ISI afresh in rounds spaced by a register, visiting only settings whose rounding stays within h0/4. A sequencer runs calibration with time-outs, and a PRBS7/PRBS31 checker counts errors and losses of sync (`doc/logic.md`). The logic is placed and routed by the stock OpenROAD flow for ASAP7 (`flow/`). A peak-distortion model built from block simulations at each corner (`doc/model.md`) carries training, and the lane runs on the codes that the RTL found on it.

## Input coupling

The slice expects its input AC-coupled, as a module's host input is, through off-die capacitors of about 100 nF a side. The termination's centre tap then holds the pads' common mode at `vcm_in` and carries no DC current. The bias cell's buffer sets `vcm_in` at 0.471 V (ss_cold), 0.461 V (ss_hot), 0.495 V (tt), 0.522 V (ff_cold) and 0.516 V (ff_hot), and it moves 6 to 50 mV for 100 µA drawn from it (19 mV at tt, 50 mV at ss_hot), and 4 to 29 mV for 100 µA pushed into it, which it sinks up to its 150 µA standing current (bias bench at the five corners, commit 064aaa2).

A DC-coupled transmitter must set its own common mode to `vcm_in`, and the lane bench couples DC in just this way, because the coupling capacitors' 10 µs time constant can't settle within a run. The buffer does not hold `vcm_in` against a transmitter of another common mode: with its output resistance of about 190 Ω at tt and 500 Ω at ss_hot behind the 50 Ω common-mode path of the source and the termination, the pads' common mode goes about 80 % (tt) to 90 % (ss_hot) of the way to the transmitter's. No run covers a DC-coupled source away from `vcm_in`.

## Results

Every figure below is from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/vibrad.toml`, run of 2026-12-22 on commit 0ff73bb in a clean-clone replica of CI, whose last line was SIGNOFF OPEN: the spec check passed 39 of 39 items, and the fault check caught five of its six faults, the sixth the halved degeneration capacitor on eq_margin, a listed miss that the same patch's second entry on track_margin catches). Each figure is from the transistor netlists (schematic, no layout) unless it says model. The lane and model benches are `benches/receiver.py`: the model bench builds the peak-distortion model from block simulations at its corner (`doc/model.md`), the RTL trains on it in Icarus, and the lane bench then runs the whole slice in transistors with draw A, the FS code and taps that the RTL found, and the model's sampling phase. Rates from the model are estimates at 1e-12 with 1.5 mV rms noise at the ADC input and 0.8 ps rms jitter, and each lane run compares 127 bits, which proves no low error rate. The datasheet (`doc/datasheet.md`) gives the full tables, every row at every corner with the margins' moves under doubled wire loads, the energy, the error-rate estimates, the bits simulated and the run time, generated from one clean-clone sign-off run by `benches/datasheet.py`.

### Lane at every corner (transistors)

| Corner | Bit errors in 127 | Window errors | Decision errors | Held-voltage margin, lane and model | Margin error | Thresholds in use, worst deviation | FS code, taps (RTL) | Energy | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 111.0, 107.7 mV | 3.01 % | 1.24 mV | 18, 1 and 0 | 2.14 pJ/bit | 9.2 min |
| ss_cold | 0 | 0 | 0 | 133.5, 137.5 mV | 2.91 % | 1.45 mV | 26, 1 and 0 | 1.68 pJ/bit | 12.8 min |
| ss_hot | 0 | 0 | 0 | 99.8, 97.2 mV | 2.62 % | 1.03 mV | 26, 1 and 0 | 1.58 pJ/bit | 8.5 min |
| ff_cold | 0 | 0 | 0 | 112.9, 116.0 mV | 2.66 % | 0.67 mV | 23, 0 and 0 | 2.87 pJ/bit | 9.6 min |
| ff_hot | 0 | 0 | 0 | 89.4, 84.3 mV | 6.00 % | 1.04 mV | 12, 1 and 0 | 2.74 pJ/bit | 8.7 min |
| ss_cold, doubled comparator wire | 0 | 0 | 0 | 129.6, 133.8 mV | 3.16 % | 1.28 mV | 24, 1 and 0 | 1.69 pJ/bit | 12.6 min |
| ss_hot, doubled comparator wire | 0 | 0 | 0 | 98.5, 96.1 mV | 2.41 % | 1.01 mV | 25, 1 and 0 | 1.58 pJ/bit | 8.7 min |

The lane's margin is taken against its own thresholds in use, measured on a short clocked staircase at the trained code with draw A, and the model's against the model's thresholds; the table gives the largest difference between the two sets. The pads' differential offset under the compared data, less the same data into a DC-coupled load, is at most 0.0011 mV (limit 5 mV). Decision errors are captured comparator bits that disagree with the held T/H voltage against their threshold and draw A's offset, beyond 2 mV of overdrive. The lane decides each bit as the logic does, with the decoder's bubble correction. The smallest overdrive of any compared decision, the held voltage's distance from its threshold, is 0.02 to 0.69 mV over the seven runs (`decision_overdrive_min_mv`), so some comparators decide inside the 2 mV that the decision-error count leaves out, which the count does not judge, while the lane's bits stay free of errors. The CPU time includes the lane's own model, noise analysis and training and its thresholds-in-use staircase, and at ss_cold a stopped first search of the front end's operating point (`doc/failures/front-end-operating-point-sparse.md`). The energy excludes the logic. The lvt hold tails of the master and slave draw more than the former rvt ones, and the lane takes 0.11 to 0.16 pJ/bit more than in the run of commit 0137898. The eye at the T/H outputs from `make eye-plot` (the tt lane on commit 8cd3cd5, the same circuits, 0 errors) is in `doc/plots/lane_eye_tt.png`, the channel's loss in `doc/plots/channel_loss.png`, the RTL's training on the tt case (`make training-plot` on the cases of commit 8cd3cd5) in `doc/plots/training_tt.png`, and fT against current per fin with each corner's bias density (`benches/plot_ft.py`) in `doc/plots/ft_density.png`.

### Model at every corner

| Corner | Margin at 1e-12, worst of draws A to C | Noise at the ADC input, the bench's own analysis | Margin at that noise | Least margin over the settings tracking may visit | Timing margin | h0, h1, h2 | Rounding | Residual ISI | Offset | Noise and jitter at 1.5 mV | Ladder linearity |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 76.6 mV | 1.11 mV | 79.0 mV | 47.1 mV | 0.247 UI | 146.0, 35.1, -8.0 mV | 8.1 mV | 40.0 mV | 10.0 mV | 11.4 mV | 0.35 % |
| ss_cold | 88.7 mV | 0.93 mV | 92.4 mV | 58.1 mV | 0.303 UI | 175.0, 41.9, -9.4 mV | 10.8 mV | 54.4 mV | 10.0 mV | 11.1 mV | 0.40 % |
| ss_hot | 62.4 mV | 1.30 mV | 63.8 mV | 48.1 mV | 0.265 UI | 131.8, 44.6, -2.4 mV | 4.2 mV | 44.1 mV | 10.1 mV | 10.9 mV | 0.61 % |
| ff_cold | 69.4 mV | 1.02 mV | 72.8 mV | 69.4 mV | 0.310 UI | 151.3, 8.5, -6.0 mV | 14.5 mV | 42.5 mV | 14.3 mV | 10.6 mV | 0.22 % |
| ff_hot | 52.3 mV | 1.39 mV | 53.0 mV | 31.6 mV | 0.224 UI | 110.1, 25.5, -3.5 mV | 4.8 mV | 31.5 mV | 10.2 mV | 11.3 mV | 0.83 % |

The limits are at least 15 mV of margin (eq_margin), at least 15 mV at the slice's own noise (noise_margin, a project row, met at every corner), at least 15 mV over the settings that tracking may visit (track_margin, a project row, met at every corner), training locked (trained, a project row, met at every corner), at least 0.25 UI of timing margin (a stretch row, missed at tt and ff_hot) and at most 2 % of ladder linearity (a project row, met at every corner). While tracking measures another cluster the slice carries data at that cluster's code with the taps held in LSB, so the track margin is the least margin over the home setting and every cluster, level and code that the tracker's guard of h0/4 admits, each at both codes between which the FS loop dithers. A re-choice takes only codes strictly inside the DAC's limits (design review L29). Against the plan's voltage budget, the residual ISI is above 0.15 h0 at every corner and h0 is under 120 mV at ff_hot, yet the margin holds at every corner. The staircase's captured decisions agree with the held level against each threshold at every corner (0 wrong of 392). The noise term assumes 1.5 mV rms at the ADC input, which the noise bench below meets at every corner, and the model bench also runs the noise bench's analysis in its own folder and gives the margin at the noise that it finds, with the same 0.8 ps rms of jitter. Where training does not lock, the bench prints every figure at the code and taps where it stopped and trained = 0, so that a run is judged rather than lost. Each model run writes both bathtubs, and `doc/plots/bathtub.png` (`make bathtub-plot` on the ff_hot model run of this sign-off) draws them at ff_hot, the corner of least margin.

### Drift ramp (model, with the RTL loops)

| Process | Least margin | Where (share of the ramp, temperature, setting) | Errors in bits checked | Rounds, re-choices | CPU |
|---|---|---|---|---|---|
| tt | 43.75 mV | 0.888, 106.5 °C, code 32 with taps 1 and 0 | 0 in 2,000,784 | 6, 3 | 8.6 min |
| ss_hot | 40.08 mV | 0.992, 123.7 °C, code 15 with taps 1 and 0 | 0 in 2,000,784 | 6, 4 | 8.4 min |
| ff_hot | 34.87 mV | 0.998, 124.7 °C, code 24 with taps 0 and 0 | 0 in 2,000,784 | 6, 0 | 8.4 min |

The ramp bench (`benches/ramp.py`) builds the pulse, clock paths, T/H fit and ladder of its process at (-40 °C, 0.735 V), (25 °C, 0.70 V) and (125 °C, 0.665 V), and one thresholds staircase at the middle point. The RTL acquires and locks in Icarus at the start conditions, then 2x10^6 UI follow while the temperature rises to 125 °C and the supply falls to 0.665 V, with every block figure interpolated between the points and the sampling phase of acquisition held. The margin at each instant is the model's at 1e-12 (1.5 mV rms, 0.8 ps rms, worst T/H and draw) for the setting that the loops hold then, measurement rounds included. The limits are at least 10 mV (ramp_margin), no PRBS error (ramp_errors) and at least 2x10^6 bits (ramp_bits). `doc/plots/ramp_ff.png` (`make ramp-plot` on the ff_hot ramp of this run) draws the margin, FS code and taps along the ff ramp. The CPU is the bench's own, ngspice and Icarus included, in the loaded CI run; the plan allows 15 minutes a process, which the ramp meets in this run (8.4 to 8.6 minutes) on a faster machine than that of commit 0137898, where it took 15.2 to 15.7 (pending row `ramp-cpu`).

### Blocks over the corners (transistors)

| Figure | Worst over the five corners | Limit | Bench |
|---|---|---|---|
| CTLE peaking at 4 GHz over DC | 6.93 dB (ss_hot) | at least 5.5 dB | ctle |
| CTLE 1 dB compression at the pads, from a DC level | 1080 mVppd (ff_hot) | at least 900 mVppd | ctle |
| Slave-latch swing at -40 and 125 C | 787 mVppd (ss, 125 C) | at least 250 mVppd | latch |
| Master latch's clock device, least V_DS while it tracks, at -40 and 125 C | 133.0 mV (ss, -40 C) | at least 100 mV (project row) | latch |
| Comparator, sampling edge to a valid CMOS level for at most 2 mV beyond each of the seven thresholds, both signs, after a full-scale opposite sample and held through the next T/H track | 362.4 ps (ss_hot, threshold 0 LSB of sub-ADC 0) | at most 400 ps | comparator |
| The same with doubled comparator wire loads | 367.1 ps (ss_hot) | at most 400 ps | comparator |
| Slave latch, sampling edge to 125 mV the right way, slowest case | 22.4 ps (ss_hot), 26.0 ps with doubled wire loads | at most 125 ps (project rows slave_time and slave_time_wire2x) | comparator |
| Slave latch, least level while it holds, 250 to 500 ps after the edge | 286.8 mV (ss_hot), 286.9 mV with doubled wire loads | at least 100 mV (project rows slave_hold and slave_hold_wire2x) | comparator |
| Sub-ADC DNL at 400 mVppd full scale, untrimmed, worst of draws A to C | 0.401 LSB (ss_hot, draw A, sub-ADC 1, thresholds 2 to 3), 0.393 to 0.401 over the corners | at most 0.6 LSB | subadc |
| Sub-ADC decisions wrong by more than 2 mV, each threshold of the four sub-ADCs from the opposite full scale on both sides (draw A) | 0 of 56 at every corner | 0 (project row) | subadc |
| Comparator offset at the held input, largest of draws A, B and C | 10.8 to 11.7, 13.0 to 14.2 and 14.5 to 15.5 mV over the corners, within 0.70 mV of each draw over the coupling ratio | | comparator |
| Noise at the ADC input, referred to the held value | 1.39 mV rms (ff_hot), 0.93 to 1.39 over the corners | at most 1.5 mV (project row) | noise |

The sub-ADC bench runs the four sub-ADCs behind their T/Hs and clock buffers on the shared ladder at the code nearest 400 mVppd at the T/H input (codes 23 to 29 over the corners, 393.5 to 407.5 mVppd), one clocked staircase a draw with each T/H on its own levels, and takes the DNL from each threshold's transition against the draw's own mean step. Its thresholds lie within 0.75 mV of the ladder's taps plus each draw's shift. The comparator bench writes each draw into the preamps' input devices during their reset, in one extra run at code 0, and prints every comparator's offset and the preamp's gain (4.0 to 6.5). The offsets are drawn with the sigma of the former 12-fin slvt pair, so they err high for the 24-fin lvt pair. `doc/dnl_odds.md` gives the DNL row's odds for the input structure: with one input pair and its coupling ratio a draw fails about once in 180, against once in 17 with two pairs.

The latch and comparator benches take their bias from the bias cell, their clocks from bench phases through the clock buffers, the comparator's input from the T/H and its references from the ladder. The comparator bench runs four sub-ADCs, each behind its own T/H and clock buffer, so every buffer carries its real fan-out, and resolves every threshold in both signs with 1.62 to 1.98 mV of overdrive, read from the preamp in the resolve run itself. Its two threshold runs sample every rising case twice and every falling case once, in its own place after the high full scale, and the resolve run is aimed from them. The preamp's reset starts 20.0 ps (ff_cold) or more after its sampling edge. The bias holds 0.84 to 0.95 of the rvt's peak-fT density (8.4 to 12.1 uA a fin) at every corner, flat over temperature. The noise bench finds 0.93 (ss_cold) to 1.39 mV (ff_hot) at the ADC input. The preamp's 9 kohm loads give it a gain of 4.5 to 4.8 at the hot corners, so the preamp and master latch no longer set the total, and the preamp's reset kT/C (0.76 and 0.85 mV at ss_hot and ff_hot) is now its largest term (`doc/failures/noise-adc-input.md`, fourth attempt).

### Crossed corners

Every block bench and the model also run, outside CI, at six crossings of process, supply, temperature and passives that the locked corners leave out, and the lane at the worst of them (`make crossed`, `doc/crossed_corners.md`, run on commit 23a1a0b, the cells of the sign-off run above). Every row is met at every crossing but the timing margin, a stretch row, at three. At slow devices, 0.665 V and 125 °C with the low passives the CTLE peaks 6.05 dB, the comparator resolves in 353.4 ps with its slave deciding within 28.2 ps, and the model keeps 38.39 mV at 1.5 mV rms, 39.16 mV at its own 1.39 mV rms of noise and 20.89 mV over the settings that tracking may pin. The lane carries 127 bits there with no error, at 1.85 pJ/bit. With fast devices, 0.735 V and 125 °C and the high passives the CTLE compresses at 1006 mVppd. The five figures that failed there before (commit 73a0852) were mended by the triode degeneration and by the master's and slave's own holds.

### Logic

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failed cases of the logic bench | 0 | 0 | logic bench (cocotb on Icarus) |
| Cases run | 19 | at least 4 | logic bench |
| Output bits unknown after reset | 0 | 0 | logic bench |
| Planted FS-loop sign fault | caught: logic_bench 15 failed cases | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor ten times too small (ctle_peaking) | caught: ctle_peaking -0.13 to 0.27 dB | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor at half its value (eq_margin of the model) | missed: eq_margin 15.60 mV at ff_hot, its least (36.37, 50.06, 35.37 and 23.83 mV at tt, ss_cold, ss_hot and ff_cold, training locked at each); a listed miss in signoff/pending | caught | sign-off's fault check |
| The same capacitor judged on track_margin of the model | caught: track_margin 3.18 mV at ff_hot and 7.11 mV at ff_cold (16.03 to 25.43 mV at the others) | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor ten times too large (eq_margin of the model) | caught: eq_margin -3.89 mV at tt, -16.25 mV at ss_hot, 7.40 mV at ff_cold, 11.60 mV at ff_hot and -174.92 mV at ss_cold, where training stops with the DAC at a limit and the bench prints trained = 0 and its figures at code 63 | caught | sign-off's fault check |
| Planted layout fault: the CTLE's output wire loads, which stand in for its routing, in pF where fF is meant (ctle_peaking) | caught: ctle_peaking 4.20 dB at ss_hot and 4.94 dB at ss_cold (6.19 to 7.35 dB at the other corners), the ctle bench at five corners in about 0.1 CPU-minute | caught | sign-off's fault check |
| Verilator `--lint-only -Wall` | clean | clean | `make lint` |

The cases include a drift of the ISI from the ff_cold case to the ff_hot case, and from ss_cold to ss_hot, over 10^5 words with no PRBS error, ending at the taps of a fresh training, ten measurement rounds at ff_hot with 2.5 mV rms of noise on the sampled values and no PRBS error, a polarity swap after lock that sets the sticky sync-loss flag and counts one loss (PRBS7 and PRBS31), and the first words after reset release at ten instants. With ROUND_SPACING at its default of 16384 words the loop is home at 65 to 85 % of the polls in LOCKED in the tracking and drift cases. In the run of commit 6c49a36 the ff drift failed, because the bench read the FS code while the tracking loop was measuring another cluster (code 21 against 13 at home), and the bench now reads the code at home, as the tracking case does.

The logic is placed and routed by the stock OpenROAD flow for ASAP7 from `flow/` (bench `flow`, `make flow`), with the four capture clocks at 2 GHz, `word_clk` generated after its flop, the sub-ADC inputs 275 ps (max) and 125 ps (min) after their own clocks, the APB on `word_clk` and a 5 % derate. Synthesis maps at the slow corner, and placement, the tree and routing repair the slow and fast corners together. Each corner is then timed alone.

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow corner (SS, 0.63 V, 100 C) | 0.088 ns | at least 0 (flow_setup_slow) |
| Hold slack, slow corner | 0.039 ns | at least 0 (flow_hold_slow) |
| Setup slack, fast corner (FF, 0.77 V, 25 C) | 0.169 ns | at least 0 (flow_setup_fast) |
| Hold slack, fast corner | 0.019 ns | at least 0 (flow_hold_fast) |
| Detailed-route violations | 0 | 0 (flow_route) |
| Cells and cell area, LVT, without fill, decap and tap cells | 12,612 cells, 1586.0 µm² | |
| Power at the fast corner, sub-ADC inputs toggling on half the capture edges | 2.89 mW | |

The routed layout, from the same run (`make layout-plot`), is in `doc/plots/logic_layout.png`. Neither the flow's DRC nor its LVS ran (the flow's `make lvs` fails as installed), so the violations are the detailed router's own count. `doc/logic.md` gives the constraints, the settings that differ from the stock flow and why.

### Run time

| Bench | Runs in CI | CPU-minutes in all | Wall time a run |
|---|---|---|---|
| flow (synthesis, placement, tree, routing, timing at two corners) | 1 | 47.6 | 32.0 min |
| lane (model, noise analysis, training, lane deck, thresholds in use) | 7 | 70.2 (8.5 to 12.8 a run) | 9.7 to 16.1 min |
| sub-ADC | 5 | 50.6 (9.2 to 10.8 a run) | 6.2 to 9.5 min |
| ramp (block simulations at three points, Icarus) | 3 | 25.4 (8.4 to 8.6 a run) | 8.0 to 8.6 min |
| model (with its own noise analysis) | 5 | 24.5 (3.9 to 7.8 a run) | 3.2 to 9.0 min |
| comparator (one thread, wall time) | 10 | | 6.3 to 9.1 min |
| latch (one thread, wall time) | 6 | | 0.9 to 1.4 min |
| logic | 1 | 3.6 | 3.7 min |
| noise | 5 | 0.9 | 0.2 to 0.3 min |
| ctle | 5 | | under 0.1 min |
| fault: CTLE degeneration capacitor halved, on eq_margin (model bench at five corners) | 5 | 22.3 | 3.6 to 6.7 min |
| fault: the same capacitor, on track_margin (model bench at five corners) | 5 | 21.9 | 2.3 to 6.6 min |
| fault: CTLE degeneration capacitor ten times too large (model bench at five corners) | 5 | 22.2 | 2.4 to 6.8 min |
| faults: the CTLE's capacitor ten times too small and its wire loads in pF (ctle bench at five corners each) | 10 | | under 0.1 min |
| fault: FS-loop sign (logic bench) | 1 | 0.5 | 0.5 min |

The figures are the benches' own `cpu_s` and each run folder's wall time, as `.ci/run` prints them (`benches/run_table.py`), from the clean-clone replica of CI on commit 0ff73bb on 8 cores shared by the run's own simulations. The command benches printed 289.7 CPU-minutes, and the deck runs, which print no CPU time, took 118.3 minutes of wall time at one thread each, so the run took about 408 CPU-minutes. The whole `.ci/run` took 52.0 minutes (the spec check 38.3, the fault checks 13.0). The machine was faster than that of commit 0137898, whose run took 86.3 minutes and about 648 CPU-minutes: the flow took 32.0 minutes of wall time here against 65.1 there, and the ramp 8.4 to 8.6 CPU-minutes a process against 15.2 to 15.7, on the same decks. The lanes at ss_cold include a stopped first search of the front end's operating point, about 3 CPU-minutes each. The 30 minutes of design review L16 stay out of reach while each bench builds its own model (`doc/failures/ci-time.md`, pending row `ci-time`).

Every part of the specification is built, and every row of it is met at the five locked corners. The noise at the ADC input, out of reach with the former comparator, is met with its fourth attempt (0.93 to 1.39 mV). What is not met is listed in `signoff/pending` with its reason: the halved degeneration capacitor's fault entry on eq_margin, a listed miss that its entry on track_margin catches; the bias density's spread with the resistors, a limitation of the kit; the tracker's measurement plan from an earlier round's clusters, a finding covered by no case; and two aims, the CI's run time against the 30 minutes of design review L16 and the ramp's CPU time against its 15 minutes a process on the slower machine. The timing margin, a stretch row, is missed at tt (0.247 UI) and ff_hot (0.224 UI).

## Tools

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT/asap7` (models and the BSIM-CMG OSDI library), Icarus Verilog (`iverilog -g2012`, for the logic bench and the training), Verilator and Yosys with `read_slang` (for `make lint`), OpenROAD and OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME` (for the flow bench), KLayout's Python module in `$PYTHON_EXE` (for `make layout-plot` only), Python 3.11 (`make` builds its own environment in `build/venv` from `requirements.txt`, cocotb and cocotbext-apb among them), GNU make, and `signoff`, the project's sign-off tool. `signoff run signoff/vibrad.toml` judges every row of the specification, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

## Use

```
make check          # the test command: environment, channel netlist against its generator, lint, tests
make model          # the peak-distortion model at tt, through signoff sim
make lane           # the model, the RTL's training on it, then the typical lane in transistors
make logic          # the logic bench (cocotb on Icarus)
make lint           # Verilator -Wall and a Yosys synthesis of the logic
make cases          # the model's case at every corner, into tests/cases
make training-plot  # the RTL's training trace on the tt case, doc/plots/training_tt.png
make eye-plot       # the typical lane with its eye plot, doc/plots/lane_eye_tt.png
make crossed        # every block bench and the model at the six crossed corners (doc/crossed_corners.md)
make ramp           # the drift ramp at ff_hot (CORNER= for another process)
make ramp-plot      # margin, FS code and taps along a ramp, doc/plots/ramp_ff.png (RAMP_RUN=folder)
make flow           # the logic through the OpenROAD flow, with its slack, violations, area and power
make layout-plot    # the routed logic, doc/plots/logic_layout.png
make bathtub-plot   # both bathtubs of one model run, doc/plots/bathtub.png (MODEL_RUN=folder)
make datasheet      # the generated tables of doc/datasheet.md from one sign-off run (DATASHEET_RUN=clone DATASHEET_LOG=log)
```

`make lane CORNER=ss_cold` runs another corner. `make ctle` runs the CTLE bench alone. `signoff sim signoff/vibrad.toml BENCH --corner tt` runs one sign-off bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the nine leaf cells and the parents `comparator`, `subadc` and `slice`. The first two-pair preamp (`preamp_pairs`) and the differential-difference prototype (`preamp_dd`) left the tree once the sub-ADC bench signed the DNL row, and last stood at commit 773e994 |
| `rtl/` | the logic, `vibrad_rx_logic`, one SystemVerilog module a file (`doc/logic.md`) |
| `benches/` | the model and lane benches (`receiver.py`), the clocked thresholds staircase that they and the sub-ADC bench (`subadc.py`) share (`staircase.py`), the logic bench (`logic.py`, `logic/`), the drift ramp (`ramp.py`), the flow bench (`flow.py`), block benches, the channel and its generator, the comparator's draws (`draws.sp`, from `draws_gen.py`), the DNL odds (`dnl_odds.py`), the crossed corners' configuration (`crossed_corners.toml`), the plots (`plot_*.py`), the datasheet's generator (`datasheet.py`) and the CI's run table (`run_table.py`). The behavioural stand-ins that brought up the lane bench were removed once every block was in transistors (they are in the history up to the comparator's one-pair preamp). The record benches of the comparator's input structure (`thresholds.py`, `thresholds_dd.py`, `thresholds_sampled.py`, `preamp_headroom.py`) left with the two prototypes and last stood at commit 773e994 |
| `vibrad/` | ngspice runs, measurement code, the peak-distortion model (`doc/model.md`), the RTL's training in Icarus, the DFE decision, the channel model, mismatch draws |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic on ASAP7 |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | the datasheet, interfaces, logic, model, design review, crossed corners, DNL odds, design failures, plots |
| `tests/` | tests of the measurement code, the model, the training, the channel and the netlists; the model's and the logic bench's cases and their generators in `tests/cases/`; planted faults in `tests/faults/` |
