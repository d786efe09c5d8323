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

The logic, `vibrad_rx_logic` in `rtl/`, captures the 28 bits on their four capture clocks, retimes them into a 500 MHz word clock, decodes them with bubble correction and decides each symbol with a two-tap loop-unrolled DFE. Its data-filtered sign-sign loop sets the ladder's FS code and the taps, a sequencer runs calibration with time-outs, and a PRBS7/PRBS31 checker counts errors (`doc/logic.md`). A peak-distortion model built from block simulations at each corner (`doc/model.md`) carries training, and the lane runs on the codes that the RTL found on it.

## Results

Every figure below is from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/vibrad.toml`, which ended SIGNOFF OPEN). Each figure is from the transistor netlists (schematic, no layout) unless it says model. The lane and model benches are `benches/receiver.py`: the model bench builds the peak-distortion model from block simulations at its corner (`doc/model.md`), the RTL trains on it in Icarus, and the lane bench then runs the whole slice in transistors with draw A, the FS code and taps that the RTL found, and the model's sampling phase. Rates from the model are estimates at 1e-12 with 1.5 mV rms noise at the ADC input and 0.8 ps rms jitter, and each lane run compares 127 bits, which proves no low error rate.

### Lane at every corner (transistors)

| Corner | Bit errors in 127 | Window errors | Decision errors | Held-voltage margin, lane and model | Margin error | FS code, taps (RTL) | Energy | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 112.6, 112.0 mV | 0.60 % | 20, 1 and 0 | 1.78 pJ/bit | 15.0 min |
| ss_cold | 0 | 0 | 0 | 127.3, 129.5 mV | 1.75 % | 27, 1 and 0 | 1.37 pJ/bit | 15.5 min |
| ss_hot | 0 | 0 | 0 | 105.4, 101.9 mV | 3.48 % | 27, 1 and 0 | 1.26 pJ/bit | 14.0 min |
| ff_cold | 0 | 0 | 0 | 119.5, 118.7 mV | 0.71 % | 24, 0 and 0 | 2.48 pJ/bit | 15.0 min |
| ff_hot | 0 | 0 | 0 | 94.8, 88.2 mV | 7.48 % | 12, 1 and 0 | 2.32 pJ/bit | 13.8 min |
| ss_cold, doubled comparator wire | 0 | 0 | 0 | 127.6, 129.8 mV | 1.74 % | 26, 1 and 0 | 1.38 pJ/bit | 18.8 min |
| ss_hot, doubled comparator wire | 0 | 0 | 0 | 103.4, 100.1 mV | 3.26 % | 27, 1 and 0 | 1.27 pJ/bit | 16.5 min |

The pads' differential offset at the start of every run is 0.000 mV (limit 5 mV). Decision errors are captured comparator bits that disagree with the held T/H voltage against their threshold and draw A's offset, beyond 2 mV of overdrive. The CPU time includes the lane's own model and training, 7.4 to 10.5 minutes of it; the clocked thresholds staircase and the lane run itself cost more since the preamps reset on every period, and the lane took 5.4 to 8.1 minutes a corner with the two-pair preamp. The energy excludes the logic. The eye at the T/H outputs from the first lane run at tt, before the model, is in `doc/plots/lane_eye_tt.png`, the channel's loss in `doc/plots/channel_loss.png`, and the RTL's training on the tt model (`make training-plot`) in `doc/plots/training_tt.png`.

### Model at every corner

| Corner | Margin at 1e-12, worst of draws A to C | Timing margin | h0, h1, h2 | Rounding | Residual ISI | Offset | Noise and jitter | Ladder linearity |
|---|---|---|---|---|---|---|---|---|
| tt | 77.8 mV | 0.257 UI | 144.9, 34.9, -5.9 mV | 7.8 mV | 37.5 mV | 10.3 mV | 11.6 mV | 0.34 % |
| ss_cold | 96.1 mV | 0.315 UI | 174.0, 41.7, -7.6 mV | 8.9 mV | 47.7 mV | 10.2 mV | 11.0 mV | 0.35 % |
| ss_hot | 65.2 mV | 0.260 UI | 130.5, 44.3, -0.8 mV | 2.4 mV | 41.5 mV | 10.2 mV | 11.1 mV | 0.50 % |
| ff_cold | 75.1 mV | 0.306 UI | 149.4, 6.4, -4.3 mV | 10.7 mV | 39.9 mV | 13.2 mV | 10.6 mV | 0.26 % |
| ff_hot | 49.2 mV | 0.195 UI | 106.6, 26.4, -1.3 mV | 1.9 mV | 33.7 mV | 10.4 mV | 11.4 mV | 0.75 % |

The limits are at least 15 mV of margin (eq_margin), at least 0.25 UI of timing margin (a stretch row, missed at ff_hot) and at most 2 % of ladder linearity (a project row, met at every corner). Against the plan's voltage budget, the residual ISI is above 0.15 h0 at every corner and h0 is under 120 mV at ff_hot, yet the margin holds at every corner. With one input pair a comparator carries one draw, so the worst offset fell from 20.7 mV to 13.2 mV at ff_cold (the taps there use only the centre threshold). The model bench takes 7.7 to 9.5 CPU-minutes a corner, against 2.6 to 4.1 with the two-pair preamp, mostly for the clocked thresholds staircase.

### Blocks over the corners (transistors)

| Figure | Worst over the five corners | Limit | Bench |
|---|---|---|---|
| CTLE peaking at 4 GHz over DC | 6.47 dB (ss_hot) | at least 5.5 dB | ctle |
| CTLE 1 dB compression at the pads, from a DC level | 961 mVppd (ff_hot) | at least 900 mVppd | ctle |
| Slave-latch swing at -40 and 125 C | 611 mVppd (ss, 125 C) | at least 250 mVppd | latch |
| Comparator, sampling edge to a valid CMOS level for 2 mV after a full-scale opposite sample, held through the next T/H track | 361 ps (ss_hot) | at most 400 ps | comparator |
| The same with doubled comparator wire loads | 365 ps (ss_hot) | at most 400 ps | comparator |

The latch and comparator benches take their bias from the bias cell, their clocks from bench phases through the clock buffers, the comparator's input from the T/H and its references from the ladder. Each has two sub-ADCs and two T/Hs, wired so that each of its two buffers carries a T/H, seven latch pairs with their converters and seven preamp resets, as in the slice. The comparator bench finds each threshold from the preamp's output at the sampling edge, since the preamp divides the reference by its coupling ratio; the least preamp gain there is 2.16 (ss_hot). The CTLE bench loads the CTLE with two T/Hs tracking and two holding, each output with the seven preamps' 28 fF.

### Logic

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failed cases of the logic bench | 0 | 0 | logic bench (cocotb on Icarus) |
| Cases run | 12 | at least 4 | logic bench |
| Output bits unknown after reset | 0 | 0 | logic bench |
| Planted FS-loop sign fault | caught | caught | sign-off's fault check |
| Verilator `--lint-only -Wall` | clean | clean | `make lint` |

The rows not yet met, and the parts not yet built, are listed in `signoff/pending` with their reasons: the sub-ADC DNL row, whose bench is not built (the one-pair preamp gives 0.34 to 0.40 LSB over draws A to C at the five corners in the thresholds bench of its input structure, `doc/failures/preamp-offsets-dnl.md`), the drift ramp, the logic's OpenROAD flow, two circuit faults and the datasheet. The whole `.ci/run` took 42.3 minutes on 8 cores (274 CPU-minutes) on the final tree less two document commits, with the same figures as above (the lane CPU times 10 to 20 % higher); earlier runs took 38.6 minutes (248 CPU-minutes), which gave the CPU column above, and 32.0 minutes (215 CPU-minutes) before the CTLE bench's load was corrected. That is over the 30 minutes that the next issue sets: the lane, model, comparator and thresholds runs cost two to three times their two-pair figures, because the preamps switch every period and the model's thresholds need a clocked run.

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
```

`make lane CORNER=ss_cold` runs another corner. `make ctle` runs the CTLE bench alone. `signoff sim signoff/vibrad.toml BENCH --corner tt` runs one sign-off bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the nine leaf cells, the parents `comparator`, `subadc` and `slice`, and the first two-pair preamp (`preamp_pairs`) and the differential-difference prototype (`preamp_dd`), which only the record benches of the comparator's input structure use |
| `rtl/` | the logic, `vibrad_rx_logic`, one SystemVerilog module a file (`doc/logic.md`) |
| `benches/` | the model and lane benches (`receiver.py`), the clocked thresholds staircase that they and the input-structure bench share (`staircase.py`), the logic bench (`logic.py`, `logic/`), block benches, the channel and its generator. The behavioural stand-ins that brought up the lane bench were removed once every block was in transistors (they are in the history up to the comparator's one-pair preamp) |
| `vibrad/` | ngspice runs, measurement code, the peak-distortion model (`doc/model.md`), the RTL's training in Icarus, the DFE decision, the channel model, mismatch draws |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | interfaces, logic, model, design review, design failures, plots |
| `tests/` | tests of the measurement code, the model, the training, the channel and the netlists; the model's and the logic bench's cases and their generators in `tests/cases/`; planted faults in `tests/faults/` |
