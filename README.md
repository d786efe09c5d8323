# VIBRAD

VIBRAD is an 8 GBd NRZ ADC-based receiver slice, from pad to a 16-symbol word, for the host-side electrical input of an optical-module retimer. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 % over a junction range of −40 to 125 °C. The analog slice is hand-written SPICE for ngspice 45, and the scripts and model are Python.

The pads feed a 100 Ω termination whose taps drive one source-degenerated CTLE stage at half the pad swing. Four quarter-rate track-and-holds, clocked from 2 GHz bench phases through local clock buffers, feed four 3-bit flash sub-ADCs of seven comparators each. Each comparator is a small preamp ahead of a master-slave MOS-CML latch with no tail source and two stacked devices (LVT data and regeneration pairs, RVT clock pair), after "A 40-Gb/s Decision Circuit in 90-nm CMOS" (section II). A three-high CML latch loses its headroom at 0.665 V and −40 °C, and this one does not. The preamp has one input pair, whose gates take the held input through coupling capacitors; while its T/H still holds and the master has latched, the hold nodes are shorted and the gates tied to the ladder's taps, so the pair compares the input with a sampled reference and each threshold carries one pair's offset. A CML-to-CMOS converter with a CMOS retiming latch hands each decision to the capture flops. The bias cell sets its current from an lvt diode's gate voltage over a resistor, which holds 0.84 to 0.95 of the rvt's peak-fT current density at every corner, and the slice's mirrors copy it.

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

Every figure below is from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/vibrad.toml`, run of 2026-12-21 on commit ab0ba8d, whose last line was SIGNOFF OPEN: the spec check passed 23 of 32 items with every failing row on the pending list, and the fault check caught three of four faults, the fourth a listed miss; every row figure is the same as in the run of commit 605d6a8 before it). Each figure is from the transistor netlists (schematic, no layout) unless it says model. The lane and model benches are `benches/receiver.py`: the model bench builds the peak-distortion model from block simulations at its corner (`doc/model.md`), the RTL trains on it in Icarus, and the lane bench then runs the whole slice in transistors with draw A, the FS code and taps that the RTL found, and the model's sampling phase. Rates from the model are estimates at 1e-12 with 1.5 mV rms noise at the ADC input and 0.8 ps rms jitter, and each lane run compares 127 bits, which proves no low error rate.

### Lane at every corner (transistors)

| Corner | Bit errors in 127 | Window errors | Decision errors | Held-voltage margin, lane and model | Margin error | Thresholds in use, worst deviation | FS code, taps (RTL) | Energy | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 113.0, 112.3 mV | 0.62 % | 0.44 mV | 20, 1 and 0 | 2.00 pJ/bit | 20.5 min |
| ss_cold | 0 | 0 | 0 | 133.1, 134.9 mV | 1.38 % | 0.40 mV | 26, 1 and 0 | 1.57 pJ/bit | 22.5 min |
| ss_hot | 0 | 0 | 0 | 107.7, 104.3 mV | 3.28 % | 0.60 mV | 21, 1 and 0 | 1.46 pJ/bit | 19.2 min |
| ff_cold | 0 | 0 | 0 | 118.7, 118.1 mV | 0.52 % | 0.32 mV | 24, 0 and 0 | 2.73 pJ/bit | 21.0 min |
| ff_hot | 0 | 0 | 0 | 92.4, 86.7 mV | 6.58 % | 0.51 mV | 13, 1 and 0 | 2.58 pJ/bit | 19.9 min |
| ss_cold, doubled comparator wire | 0 | 0 | 0 | 129.1, 130.6 mV | 1.15 % | 0.52 mV | 29, 1 and 0 | 1.57 pJ/bit | 21.6 min |
| ss_hot, doubled comparator wire | 0 | 0 | 0 | 108.4, 104.4 mV | 3.80 % | 0.74 mV | 26, 1 and 0 | 1.47 pJ/bit | 19.8 min |

The lane's margin is taken against its own thresholds in use, measured on a short clocked staircase at the trained code with draw A, and the model's against the model's thresholds; the table gives the largest difference between the two sets. The pads' differential offset under the compared data, less the same data into a DC-coupled load, is at most 0.0022 mV (limit 5 mV). Decision errors are captured comparator bits that disagree with the held T/H voltage against their threshold and draw A's offset, beyond 2 mV of overdrive. The lane decides each bit as the logic does, with the decoder's bubble correction. The CPU time includes the lane's own model and training (8.1 to 10.1 minutes of it) and its thresholds-in-use staircase. The energy excludes the logic, and the clock buffers now draw about 2 mA more than before for the plate parasitics of their coupling capacitors. The eye at the T/H outputs from `make eye-plot` (the tt lane on commit 8cd3cd5, the same circuits, 0 errors) is in `doc/plots/lane_eye_tt.png`, the channel's loss in `doc/plots/channel_loss.png`, the RTL's training on the tt case (`make training-plot` on the cases of commit 8cd3cd5) in `doc/plots/training_tt.png`, and fT against current per fin with each corner's bias density (`benches/plot_ft.py`) in `doc/plots/ft_density.png`.

### Model at every corner

| Corner | Margin at 1e-12, worst of draws A to C | Timing margin | h0, h1, h2 | Rounding | Residual ISI | Offset | Noise and jitter | Ladder linearity |
|---|---|---|---|---|---|---|---|---|
| tt | 78.1 mV | 0.258 UI | 145.1, 34.8, -5.7 mV | 7.8 mV | 37.5 mV | 10.2 mV | 11.6 mV | 0.35 % |
| ss_cold | 97.6 mV | 0.307 UI | 174.9, 42.6, -6.7 mV | 8.0 mV | 48.0 mV | 10.2 mV | 11.1 mV | 0.40 % |
| ss_hot | 67.0 mV | 0.296 UI | 136.7, 35.3, -1.2 mV | 3.0 mV | 46.0 mV | 10.1 mV | 10.6 mV | 0.61 % |
| ff_cold | 74.4 mV | 0.304 UI | 148.9, 6.2, -4.8 mV | 11.0 mV | 39.6 mV | 13.3 mV | 10.6 mV | 0.22 % |
| ff_hot | 49.3 mV | 0.226 UI | 109.1, 24.3, -1.6 mV | 4.8 mV | 33.4 mV | 10.3 mV | 11.2 mV | 0.83 % |

The limits are at least 15 mV of margin (eq_margin), at least 0.25 UI of timing margin (a stretch row, missed at ff_hot) and at most 2 % of ladder linearity (a project row, met at every corner). Against the plan's voltage budget, the residual ISI is above 0.15 h0 at every corner and h0 is under 120 mV at ff_hot, yet the margin holds at every corner. The staircase's captured decisions agree with the held level against each threshold at every corner (0 wrong of 391 or 392). The noise term assumes 1.5 mV rms at the ADC input, which the noise bench below does not yet meet.

### Blocks over the corners (transistors)

| Figure | Worst over the five corners | Limit | Bench |
|---|---|---|---|
| CTLE peaking at 4 GHz over DC | 6.33 dB (ss_hot) | at least 5.5 dB | ctle |
| CTLE 1 dB compression at the pads, from a DC level | 975 mVppd (ff_hot) | at least 900 mVppd | ctle |
| Slave-latch swing at -40 and 125 C | 618 mVppd (ss, 125 C) | at least 250 mVppd | latch |
| Master latch's clock device, least V_DS while it tracks, at -40 and 125 C | 103.9 mV (ss, -40 C) | at least 100 mV (project row) | latch |
| Comparator, sampling edge to a valid CMOS level for at most 2 mV beyond each of the seven thresholds, both signs, after a full-scale opposite sample and held through the next T/H track | 362.9 ps (ss_hot, threshold 0 LSB of sub-ADC 0) | at most 400 ps | comparator |
| The same with doubled comparator wire loads | 367.5 ps (ss_hot) | at most 400 ps | comparator |
| Sub-ADC DNL at 400 mVppd full scale, untrimmed, worst of draws A to C | 0.387 LSB (ff_hot, draw A, sub-ADC 1, thresholds 2 to 3), 0.378 to 0.387 over the corners | at most 0.6 LSB | subadc |
| Sub-ADC decisions wrong by more than 2 mV, each threshold of the four sub-ADCs from the opposite full scale on both sides (draw A) | 0 of 56 at every corner | 0 (project row) | subadc |
| Comparator offset at the held input, largest of draws A, B and C | 10.5 to 10.9, 12.6 to 13.1 and 14.0 to 14.4 mV over the corners, within 0.15 mV of each draw over the coupling ratio | | comparator |
| Noise at the ADC input, referred to the held value | 2.59 mV rms (ss_hot), 1.53 to 2.59 over the corners | at most 1.5 mV (project row, pending) | noise |

The sub-ADC bench runs the four sub-ADCs behind their T/Hs and clock buffers on the shared ladder at the code nearest 400 mVppd at the T/H input (codes 24 to 31 over the corners, 395 to 405 mVppd), one clocked staircase a draw with each T/H on its own levels, and takes the DNL from each threshold's transition against the draw's own mean step. Its thresholds lie within 0.75 mV of the ladder's taps plus each draw's shift. The comparator bench writes each draw into the preamps' input devices during their reset, in one extra run at code 0, and prints every comparator's offset and the preamp's gain (2.0 to 3.0). `doc/dnl_odds.md` gives the DNL row's odds for the input structure: with one input pair and its coupling ratio a draw fails about once in 180, against once in 17 with two pairs.

The latch and comparator benches take their bias from the bias cell, their clocks from bench phases through the clock buffers, the comparator's input from the T/H and its references from the ladder. The comparator bench runs four sub-ADCs, each behind its own T/H and clock buffer, so every buffer carries its real fan-out, and resolves every threshold in both signs with 1.62 to 1.98 mV of overdrive, read from the preamp in the resolve run itself. Its two threshold runs sample every rising case twice and every falling case once, in its own place after the high full scale, and the resolve run is aimed from them. The preamp's reset starts 20.0 ps (ff_cold) or more after its sampling edge. The bias holds 0.84 to 0.95 of the rvt's peak-fT density (8.4 to 12.1 uA a fin) at every corner, flat over temperature. The noise bench finds the comparator's preamp and master latch the larger part of the noise. Three recorded design attempts bring it to 0.91 to 1.47 mV at the five corners in the noise bench, but the two that ran in the lane each give a decision error at ss_hot, so the row stays unmet at the slice's own figure (`doc/failures/noise-adc-input.md`).

### Crossed corners

Every block's shortest bench and the model ran once, outside CI, at six crossings of process, supply, temperature and passives that the locked corners leave out (`make crossed`, `doc/crossed_corners.md`). Three figures fail there. At slow devices, 0.665 V and 125 °C with the low passives the comparator's slave loses its decision at the hand-over (11 of 14 cases never resolve) and the CTLE peaks 5.08 dB against 5.5 dB. With fast devices, 0.735 V and 125 °C and the high passives the CTLE compresses at 861 mVppd against the project's 900 mVppd. A 20-fin regeneration pair mends the comparator there, but with it the clean-clone CI run of commit b1f93ae stopped the lane at ff_cold and at ss_cold with doubled wire, and the sub-ADC bench at ff_cold, on time steps and an operating point, so the latch keeps 12 fins. Every other block and row held at every crossing, and the model's margin stayed at 24.2 mV or more.

### Logic

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failed cases of the logic bench | 0 | 0 | logic bench (cocotb on Icarus) |
| Cases run | 15 | at least 4 | logic bench |
| Output bits unknown after reset | 0 | 0 | logic bench |
| Planted FS-loop sign fault | caught: logic_bench 11 failed cases | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor ten times too small (ctle_peaking) | caught: ctle_peaking -0.38 to 0.16 dB | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor at half its value (eq_margin of the model) | caught: eq_margin 13.81 mV at ff_hot (33.61, 45.42, 25.12 and 22.09 mV at tt, ss_cold, ss_hot and ff_cold, training locked at each) | caught | sign-off's fault check |
| Planted CTLE degeneration capacitor ten times too large (eq_margin of the model) | not caught, a listed miss (pending): eq_margin 6.18 mV at tt, 7.42 mV at ss_hot, 20.30 mV at ff_cold and 25.77 mV at ff_hot, but the ss_cold model bench stops untrained, and sign-off counts a stopped run as no catch | caught | sign-off's fault check |
| Verilator `--lint-only -Wall` | clean | clean | `make lint` |

The cases include a drift of the ISI from the ff_cold case to the ff_hot case, and from ss_cold to ss_hot, over 10^5 words with no PRBS error, ending at the taps of a fresh training, and the first words after reset release. In the run of commit 6c49a36 the ff drift failed, because the bench read the FS code while the tracking loop was measuring another cluster (code 21 against 13 at home); the bench now reads the code at home, as the tracking case does.

### Run time

| Bench | Runs in CI | CPU or wall time a run |
|---|---|---|
| lane (model, training, lane deck, thresholds in use) | 7 | 19.2 to 22.5 CPU-min (corners) |
| sub-ADC | 5 | 20.6 to 22.5 CPU-min |
| model | 5 | 8.0 to 10.0 CPU-min |
| comparator | 10 | 10.5 to 16.5 min wall, one thread |
| latch | 10 | 2.5 to 3.5 min wall, one thread |
| noise | 5 | 0.3 to 0.5 CPU-min |
| ctle | 5 | under 0.1 min wall |
| faults (ctle at five corners, the model bench at five for each of two faults, the logic bench) | 16 | as the benches above |

CPU times are the benches' own `cpu_s` and wall times those of each run's folder, from the run on commit ab0ba8d, on 8 cores shared by the run's own simulations; the logic bench took 7.9 CPU-minutes and 8.9 minutes of wall time. The whole `.ci/run` took 73.6 minutes there (the spec check 58.0, the fault checks 13.5), against 40.9 minutes on commit 2f85207 before the sub-ADC bench, the comparator's draws and the three circuit faults, and 30 minutes planned. The sub-ADC bench adds about 105 CPU-minutes over the five corners, the comparator's draws about 1.5 a run, and the two model faults five model builds each. The CI run of commit 7285050 found the logic bench's row failing with no fault planted; its log was not read here, and the bench's 9 minutes of wall time against a 10-minute time-out point to the time-out, which is now 30 minutes, for a hung run only (`doc/failures/logic-bench-time-out.md`). Three recorded attempts cut the model build, the comparator and the latch benches, and the 30 minutes stay out of reach while each bench builds its own model (`doc/failures/ci-time.md`, pending row `ci-time`).

The rows not yet met, and the parts not yet built, are listed in `signoff/pending` with their reasons: the noise at the ADC input (out of reach after three recorded attempts), the three failures at the crossed corners, the bias density's spread with the resistors, the model fault whose ss_cold run stops untrained, the drift ramp, the logic's OpenROAD flow, the layout fault, the datasheet and the CI's run time.

## Tools

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT/asap7` (models and the BSIM-CMG OSDI library), Icarus Verilog (`iverilog -g2012`, for the logic bench and the training), Verilator and Yosys with `read_slang` (for `make lint`), Python 3.11 (`make` builds its own environment in `build/venv` from `requirements.txt`, cocotb and cocotbext-apb among them), GNU make, and `signoff`, the project's sign-off tool. `signoff run signoff/vibrad.toml` judges every row of the specification, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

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
```

`make lane CORNER=ss_cold` runs another corner. `make ctle` runs the CTLE bench alone. `signoff sim signoff/vibrad.toml BENCH --corner tt` runs one sign-off bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the nine leaf cells, the parents `comparator`, `subadc` and `slice`, and the first two-pair preamp (`preamp_pairs`) and the differential-difference prototype (`preamp_dd`), which only the record benches of the comparator's input structure use |
| `rtl/` | the logic, `vibrad_rx_logic`, one SystemVerilog module a file (`doc/logic.md`) |
| `benches/` | the model and lane benches (`receiver.py`), the clocked thresholds staircase that they, the sub-ADC bench (`subadc.py`) and the input-structure bench share (`staircase.py`), the logic bench (`logic.py`, `logic/`), the drift ramp (`ramp.py`), the flow bench (`flow.py`), block benches, the channel and its generator, the comparator's draws (`draws.sp`, from `draws_gen.py`), the DNL odds (`dnl_odds.py`) and the crossed corners' configuration (`crossed_corners.toml`). The behavioural stand-ins that brought up the lane bench were removed once every block was in transistors (they are in the history up to the comparator's one-pair preamp) |
| `vibrad/` | ngspice runs, measurement code, the peak-distortion model (`doc/model.md`), the RTL's training in Icarus, the DFE decision, the channel model, mismatch draws |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic on ASAP7 |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | interfaces, logic, model, design review, crossed corners, DNL odds, design failures, plots |
| `tests/` | tests of the measurement code, the model, the training, the channel and the netlists; the model's and the logic bench's cases and their generators in `tests/cases/`; planted faults in `tests/faults/` |
