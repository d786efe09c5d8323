# VIBRAD

VIBRAD is an 8 GBd NRZ ADC-based receiver slice, from pad to a 16-symbol word, for the host-side electrical input of an optical-module retimer. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 % over a junction range of −40 to 125 °C. The analog slice is hand-written SPICE for ngspice 45, and the scripts and model are Python.

The pads feed a 100 Ω termination whose taps drive one source-degenerated CTLE stage at half the pad swing. Four quarter-rate track-and-holds, clocked from 2 GHz bench phases through local clock buffers, feed four 3-bit flash sub-ADCs of seven comparators each. Each comparator is a small reference-subtracting preamp ahead of a master-slave MOS-CML latch with no tail source and two stacked devices (LVT data and regeneration pairs, RVT clock pair), after "A 40-Gb/s Decision Circuit in 90-nm CMOS" (section II). A three-high CML latch loses its headroom at 0.665 V and −40 °C, and this one does not. A CML-to-CMOS converter with a CMOS retiming latch hands each decision to the capture flops.

```
 bench                                            | slice (ASAP7, 0.7 V)
 PRBS7 - TX 2x50 ohm, 30 ps - pad - channel ------+- rx_term - ctle -+- track_hold - 7 x comparator -+
                                                  |  (2:1 taps)      +- track_hold - 7 x comparator -+ 28 CMOS bits d<k>_<j>
 phases 0..3, 2 GHz - 50 ohm -------- clkbuf x 4 -+---- clocks ------+- track_hold - 7 x comparator -+ captured on cap<k>
                                                  |  ladder + FS DAC +- track_hold - 7 x comparator -+
                                                  |  bias (start-up) to every block
```

## Results

Figures are from the transistor netlists (schematic, no layout) unless marked as an estimate. Each names the run that made it: "lane bench" and "model bench" are `signoff sim signoff/vibrad.toml lane --corner C` and `... model --corner C` (as `make lane` and `make model` run them), and "sign-off" is `signoff run signoff/vibrad.toml`, whose runs CI repeats. The lane's FS code, taps and sampling phase come from the peak-distortion model at its corner (`doc/model.md`), with a Python stand-in of the loop's choice in place of the RTL's training.

### Lane at tt

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 errors in 127 bits | 0 errors, at least 127 bits | lane bench, tt |
| Captured bits changing within 100 ps of the sample | 0 | 0 | lane bench, tt |
| Captured comparator bits against the held T/H voltage, beyond 2 mV | 0 of 889 | 0 | lane bench, tt |
| Equalised margin of the held voltages, lane and model | 122.4 and 121.9 mV (0.37 %) | within 20 % | lane bench, tt |
| Energy per bit, logic excluded | 1.85 pJ/bit | at most 5 pJ/bit (stretch) | lane bench, tt |
| Pads' differential offset at the start | 0.000 mV | under 5 mV | lane bench, tt |
| T/H CMOS clock after the latch clock, per phase | 7.6 to 8.2 ps | recorded | lane bench, tt |
| FS code, taps (model, loop stand-in) | 21 (LSB 35 mV), 1 and 0 LSB | | lane bench, tt |
| Sampled h0, h1, h2 at the ADC input (model) | 147, 36, -7 mV | h0 at least 120 mV | lane bench, tt |
| Preamble, from the channel's memory | 9 UI | | lane bench, tt |
| CPU time of the lane bench, model included | 5.8 min (the model 2.0 min) | 8 min | lane bench, tt |

The eye at the T/H outputs from the first lane run at tt, before the model, is in `doc/plots/lane_eye_tt.png`, and the channel's loss in `doc/plots/channel_loss.png`.

### Blocks over the corners

| Figure | Worst over the five corners | Limit | Run |
|---|---|---|---|
| CTLE peaking at 4 GHz over DC | 6.2 dB (ss_hot), 9.3 dB at best | at least 5.5 dB | sign-off, ctle bench |
| CTLE 1 dB compression at the pads, from a DC level | 961 mVppd (ff_hot), 1231 mVppd at ss_cold | at least 900 mVppd | sign-off, ctle bench |
| Slave-latch swing at -40 and 125 C | 382 mVppd (ss, 125 C) | at least 250 mVppd | sign-off, latch bench |
| Comparator, sampling edge to a valid CMOS level for 2 mV | 347 ps (ss_hot) | at most 400 ps | sign-off, comparator bench |
| The same with doubled comparator wire loads | 352 ps (ss_hot) | at most 400 ps | sign-off, comparator bench |

### Lane at the other corners

Each run takes the model's phase and codes at its corner. These runs use the latch before its rework.

| Corner | Bit errors in 127 | Decision errors | Margin error against the model | Energy | Run |
|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 0.65 % | 1.42 pJ/bit | lane bench, ss_cold |
| ss_hot | 30 | 215 | 4.42 % | 1.32 pJ/bit | lane bench, ss_hot |
| ff_cold | 0 | 0 | 1.23 % | 2.59 pJ/bit | lane bench, ff_cold |
| ff_hot | 0 | 0 | 1.80 % | 2.45 pJ/bit | lane bench, ff_hot |

The sign-off run recorded before the model met prbs_typical, and its lane at ff_hot stopped at the operating point, which left the capture_window, prbs_bits and pad_offset rows open. The lane now starts with its latches decided and runs at ff_hot (table above), and a whole sign-off run has not been repeated since. Every row not yet met or built is in `signoff/pending`, with its reason. A whole `.ci/run` took 9 to 11 minutes on 8 cores over three runs, before the model.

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
```

`make lane CORNER=ss_cold` runs another corner. `make ctle` runs the CTLE bench alone. `signoff sim signoff/vibrad.toml BENCH --corner tt` runs one sign-off bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the nine leaf cells, and the parents `comparator`, `subadc` and `slice` |
| `rtl/` | the logic, `vibrad_rx_logic`, one SystemVerilog module a file (`doc/logic.md`) |
| `benches/` | the model and lane benches (`receiver.py`), the logic bench (`logic.py`, `logic/`), block benches, the channel and its generator, behavioural stand-ins used to bring up the lane bench |
| `vibrad/` | ngspice runs, measurement code, the peak-distortion model (`doc/model.md`), the RTL's training in Icarus, the DFE decision, the channel model, mismatch draws |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | interfaces, logic, model, design review, design failures, plots |
| `tests/` | tests of the measurement code, the model, the training, the channel and the netlists; the model's and the logic bench's cases and their generators in `tests/cases/`; planted faults in `tests/faults/` |
