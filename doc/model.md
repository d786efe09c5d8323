# Peak-distortion model

The model estimates the slice's equalised margin at 1e-12 from block simulations at one corner. `benches/receiver.py` runs it as the command bench `model`, and as the bench `lane` it goes on to the transistor lane with the model's sampling phase and the trained codes, then compares the two. Every block is the corner's transistor netlist as sign-off writes it, so the model reruns unchanged on new cells.

## Block simulations

All runs take the corner's header and cells from sign-off, one ngspice thread each, two at a time. The front end is the bias cell, termination, CTLE, four T/Hs and the 28 preamps on the ladder at code 31, as the slice wires them, each preamp in its track state (reset off, gates floating behind the coupling capacitors) as while its T/H tracks.

| Run | Stimulus | The model takes |
|---|---|---|
| `ladder_reference` | operating points at codes 31 and 63, each found by gmin stepping | the taps at code 31 and `vcm_in`, which start the other runs |
| `ladder` | operating points at codes 0 to 63, each found by gmin stepping, beside the other runs | LSB between the ladder's taps for each code, each code's taps, `vcm_in` |
| `level` | transmitter at a steady +1 and -1, through the channel | settled level at a tracking T/H |
| `probe_high`, `probe_low` | front end through the channel, 32 UI of -1, then the probe at +1 or at -1, then 56 UI of -1; `probe_low` at a 10 ps step | pulse at a tracking T/H, two T/Hs tracking and two holding as the CTLE sees them in the slice |
| `thresholds` | four clock buffers, T/Hs and sub-ADCs on the ladder at code 31 and the bias, no mismatch; a staircase of 14 levels added at the CTLE's outputs, one a period after one period of lead-in, with no quiet period: 1.08 and 1.36 times each outer tap, which brackets a threshold at its tap over the coupling ratio (0.87 to 0.91) and the T/H's gain on the staircase (0.86 to 0.99), and ±10 mV for the middle one, at a 5 ps step, and 6 UI after the last level so that its decisions are captured (`benches/staircase.py`) | each comparator's threshold at the ADC input and its preamp's gain, from the two levels around the zero of its preamp output read 25 ps before its master latches; the captured decisions that disagree with them |
| `sampler` | the slice with draw A, a 1.37 GHz sine at the pads for 2.6 ns | each phase's CMOS clock delay and skew to the latch clock, the T/H's gain, aperture and pedestal |

The thresholds are where each preamp's output crosses zero, so the latches' own offsets are left out, as the specification's mismatch leaves them out. The preamp samples its reference onto its gates, so a threshold exists only while the clocks run, and the thresholds run is clocked as the slice is. A draw's thresholds are not simulated: the offset moves the pair's trip point at its gates, which carry the held input times the coupling ratio k_j = tap_j / threshold_j, so a draw moves threshold j by -dvt / k_j (k_3, whose tap is near zero, is the mean of the others). The thresholds bench of the input structure (`thresholds_sampled`) simulated draws A to C and found this equation within 0.11 to 0.52 mV of them over the five corners (transistors, runs of 2026-12-20 on the T/H's earlier sizing). That bench left the tree once the sub-ADC bench signed the DNL row, and it last stood at commit 773e994. The sampler fits every held value (T/H k at its comparators' sampling edge) to the next T/H's tracking output, `held = g v(t_k + a) + p`, over the phase's CMOS falling edges.

The front-end runs without clocks (`level`, the pulse runs and the sampler's reference) find their operating points by source stepping alone. Gmin stepping took four times as long there and often failed before source stepping took over. The `ladder` sweep keeps gmin stepping, because with the constant-density bias source stepping alone ground on for minutes at one code at tt, and the clocked runs keep it too, which is as fast there.

`threshold_wrong_decisions` counts the latches' captured decisions on the staircase that disagree with the held level against the comparator's threshold, where the two differ by more than 2 mV. Each output d<k>_<j> is read 50 ps after the rising edge of cap<k> that follows the latch edge by 625 ps, as the lane samples it. `threshold_decisions` is the number of decisions compared, 392 when no held level lies within 2 mV of a threshold. The preamp output's own sign cannot serve, because the threshold is found from that output.

### Run time

The clocked runs step at 5 ps or less all through, so their CPU follows the simulated time. At a 10 ps step the thresholds run stopped with "timestep too small" at the bias cell's `ncm` at tt. Model bench, CPU seconds of each ngspice run and the bench's `cpu_s`, on the shared machine, where two thresholds decks one period shorter took 145 and 211 CPU-seconds at tt:

| Run | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| `thresholds` | 337 | 235 | 277 | 196 | 298 | 183 |
| `sampler` | 110 | 68 | 94 | 58 | 96 | 64 |
| `probe_high` | 100 | 67 | 70 | 63 | 74 | 58 |
| `probe_low` | 96 | 39 | 59 | 36 | 81 | 31 |
| `ladder` | 77 | 13 | 43 | 18 | 27 | 12 |
| `reference` | 48 | 18 | 26 | 13 | 25 | 13 |
| `level` | 22 | 4 | 7 | 4 | 9 | 3 |
| `cpu_s` | 802 | 454 | 589 | 400 | about 620 | 373 |

"Before" is commit 037c980 and "after" commit 34c2c8b, both `signoff sim signoff/vibrad.toml model --corner C`. The ff_hot run before ended in the thresholds analysis, so its total is the sum of its runs and the training. The staircase now has no quiet period, which moves no threshold by more than 0.06 mV at tt (below). It keeps its lead-in, without which the lowest threshold moved by 0.3 mV. T/Hs 0 and 1 return to track before the level steps, and the gates keep about 0.5 % of the level they restart on (`restart_memory` of the thresholds bench of the input structure, which last stood at commit 773e994), so the first level must be held a period before it is read.

In a second round the bench runs the ladder's codes 31 and 63 alone first (`ladder_reference`), whose taps and `vcm_in` start the other runs, and the 64 codes beside them, so the ladder no longer holds up the staircase. The staircase has no quiet period, and the decks save only the vectors that they write. Each run's log ends with ngspice's resource summary, which splits its time into operating point and transient. Model bench at tt, `signoff sim signoff/vibrad.toml model --corner tt`, before on commit 206128a with the summary added to each deck by hand, and after on commit 66ae570, with the operating point's Newton iterations and the transient's time points:

| Run | Operating point before | Transient before | Operating point after | Transient after |
|---|---|---|---|---|
| `ladder_reference` | none | none | 3.2 s (3615) | none |
| `ladder` | 50.4 s (62,980) | none | 73.4 s (62,980) | none |
| `thresholds` | 18.4 s (422) | 239.8 s (2461) | 22.3 s (422) | 206.6 s (2213) |
| `sampler` | 14.0 s (292) | 57.0 s (648) | 17.1 s (292) | 62.6 s (648) |
| `probe_high` | 2.5 s (142) | 78.7 s (2291) | 2.2 s (142) | 67.6 s (2291) |
| `probe_low` | 2.5 s (142) | 37.2 s (1148) | 2.4 s (142) | 40.6 s (1148) |
| `reference` | 1.8 s (128) | 19.4 s (528) | 1.7 s (128) | 17.9 s (528) |
| `level` | 4.1 s (264) | none | 4.0 s (264) | none |

Other simulations shared the machine in both runs, and the ladder's 62,980 iterations took 50 s in one and 73 s in the other, so the iterations and time points compare better than the seconds. The staircase is 248 time points shorter, and the bench's `wall_s` fell from 321 to 287 s, while its `cpu_s` hardly moved (534 and 532 s). Without the quiet periods the thresholds moved by at most 0.06 mV at tt and 0.03 mV at ss_hot (standalone staircase decks on the bench's own cells). On commit 66ae570 the model bench at tt and ss_hot and the lane bench at ff_hot (`signoff sim signoff/vibrad.toml lane --corner ff_hot --at wire_cmp=1`) gave every model figure within 0.02 mV and 0.001 UI of the clean-clone CI run of commit d22189b, with the same phase, code and taps, and the ff_hot lane gave the same lane figures (0 errors, 92.44 mV against 86.73 mV).

The bench stays over its 4 CPU-minute target. Of every transient's time, 92 % is the devices' evaluation, at 3.5 to 3.8 Newton iterations a time point. The clocked runs need a point every 5 ps or closer, and the staircase needs a period for each of its 14 levels and one of lead-in. The failure note "Model: the model build over its CPU budget" lists what else was tried.

## Equations

With the sampling phase φ taken from the probe's leading edge at the transmitter to T/H 0's effective sampling instant, and δ_k the offset of T/H k's instant from its ideal k UI:

- pulse: p(τ) = (v_high(τ) - v_low(τ)) / 2, so the slowly settling level cancels
- cursors: h_m = g p(φ + δ_k + m UI), from m = -2 to the end of the pulse run (35 post-cursors at tt)
- tail: L = g V_dc - Σ h_m, one lump on the mean of the 16 symbols older than the last cursor
- eye: E = h0 - |h1 - t1 LSB| - |h2 - t2 LSB| - Σ|other h_m| - |L|
- offset: O = the largest |shift_kj - p| at the thresholds in use, j = 3 + t1 d1 + t2 d2
- noise: σ² = σn² + (σj s)², with σj = 0.8 ps, s the slope of the main cursor at φ, and σn = 1.5 mV (`margin_mv`) or the bench's own noise at the ADC input (`noise_margin_mv`)
- margin: M = E - O - Q σ, with Q = 7.03 at 1e-12, the least over the four T/Hs

The LSB at the ADC input is the taps' LSB times the slope r of the nominal thresholds against the taps at code 31 (r = 1/k, about 1.12). A draw's shift is its threshold less r (j - 3) LSB(31), taken as the same at every code. The ladder's linearity is the worst deviation of LSB/(code + 1) from its mean over codes 8 to 63.

The phase is the one of the largest margin for draw A between one UI before the pulse's peak and half a UI after it, with the code and taps that the loop's stand-in picks at each phase. The margin row takes the worst of draws A to C at that phase with the trained codes. The timing margin is the distance from φ to the nearer phase where the worst draw's margin at 1.5 mV falls to zero, in UI, and 0 where that margin is already closed at φ.

## Noise at the ADC input

The estimates take σn = 1.5 mV, the specification's figure. The noise bench (`benches/noise.py`, bench `noise`) finds the slice's own noise at the ADC input, referred to the held value, as the root-sum-square of these terms:

- front end: a `.noise` run of the bias, termination, CTLE and four T/Hs behind the transmitter's 50 ohm, T/Hs 0 and 1 tracking into their hold capacitors and preamps and 2 and 3 holding, integrated at T/H 0's hold nodes and multiplied by the T/H's gain from its tracking value to its held value (0.976 to 0.980, from a run of T/H 0 behind its clock buffer). The T/H switch's kT/C is part of this integral. The transmitter's 50 ohm a side stays in, because a transmitter and a passive channel at one temperature present about that much noise to the pads; it gives 0.07 to 0.08 mV.
- preamp reset: kT/C of each gate node on its whole capacitance, 20 fF over the coupling ratio k from an AC run, referred to the input by 1/k, at the comparator of least k.
- hold short: kT/C of the hold nodes that the reset shorts, which is stored with the reference.
- preamp and master latch: the centre comparator's preamp and master devices, integrated at the master's output while it tracks (its sampling bandwidth), referred to the input through the preamp's and the master's gains and k.

Clean-clone replica of CI of 2026-12-22 on commit 0ff73bb, with the preamp's 9 kohm loads and 24-fin lvt pair and the master's own cell (`signoff run`, transistors, schematic), in mV rms:

| Corner | Front end | Preamp reset | Hold short | Preamp | Master latch | Total |
|---|---|---|---|---|---|---|
| tt | 0.574 | 0.698 | 0.227 | 0.591 | 0.149 | 1.114 |
| ss_cold | 0.488 | 0.585 | 0.192 | 0.493 | 0.115 | 0.934 |
| ss_hot | 0.596 | 0.757 | 0.251 | 0.796 | 0.251 | 1.298 |
| ff_cold | 0.563 | 0.664 | 0.212 | 0.466 | 0.103 | 1.016 |
| ff_hot | 0.678 | 0.854 | 0.277 | 0.786 | 0.232 | 1.392 |

The total is under 1.5 mV at every corner. With the former 4.7 kohm loads it was 1.53 to 2.59 mV, set by the preamp and the master latch (clean-clone CI run of commit 6c49a36); the note "Noise at the ADC input" gives the four attempts. The preamp's reset kT/C is now the largest term at every corner.

### Margin at the slice's own noise

The model bench runs the noise bench's three decks (`sampling`, `operating` and `noise`, through `figures` in `benches/noise.py`) in its own run folder, in its thread pool beside the block runs. It prints the total as `noise_mv`, the same quantity as the noise bench's `adc_noise_mv`, and `noise_margin_mv`, the trained setting's margin at 1e-12 with that noise and 0.8 ps rms jitter, worst of draws A to C. `margin_mv` stays at 1.5 mV for the eq_margin row. A project row, noise_margin, holds `noise_margin_mv` at 15 mV or more, and the crossed corners carry the same row. The three decks add about 20 CPU-seconds, and they differ from the noise bench's only in the title of the cell list, so `noise_mv` equals `adc_noise_mv` at every corner.

Model bench (`signoff sim signoff/vibrad.toml model --corner C --out build/runs/model_C`, schematic netlists, two runs at a time beside other simulations on the machine), tt and ss_cold on commit d9b3d81 and ss_hot, ff_cold and ff_hot on commit c4c33d2, which adds only the bathtub plot, its Makefile target and a test:

| Corner | `margin_mv` | `noise_mv` | `noise_margin_mv` | Timing (UI) at 1.5 mV | Timing (UI) at own noise | Code, taps | `cpu_s` | `wall_s` |
|---|---|---|---|---|---|---|---|---|
| tt | 78.07 | 1.891 | 75.51 | 0.258 | 0.252 | 20, 1, 0 | 414.7 | 227.3 |
| ss_cold | 97.63 | 1.551 | 97.28 | 0.307 | 0.307 | 26, 1, 0 | 457.7 | 238.9 |
| ss_hot | 66.96 | 2.590 | 59.33 | 0.296 | 0.274 | 21, 1, 0 | 373.4 | 197.4 |
| ff_cold | 74.40 | 1.534 | 74.16 | 0.304 | 0.303 | 24, 0, 0 | 426.0 | 230.9 |
| ff_hot | 49.32 | 2.482 | 42.67 | 0.226 | 0.205 | 13, 1, 0 | 380.7 | 201.7 |

Every other figure, the code and the taps are those of the clean-clone CI run of commit 785d548, and so is `noise_mv` against that run's noise bench. The own noise costs the most at the hot corners, 7.6 mV at ss_hot and 6.7 mV at ff_hot, and the least margin at it is 42.67 mV (ff_hot). The timing margin at the own noise is read from the bathtub data (below), and no row reads it.

## Training

The FS code and taps come from the RTL. `train(case, folder)` (vibrad/training.py) runs `vibrad_rx_logic` in Icarus from reset on the corner's case until it locks or fails, and the model and the lane take its fs_code and taps. The phase search cannot call the RTL at every phase it tries, so there a Python stand-in of the loop's choice (among the codes that put one history's cluster on a whole-LSB threshold, the code and taps of least rounding) picks the code and taps. The RTL then trains once at the chosen phase.

## Untrained setting

When training stops without LOCKED (FAIL with a cause, or the word limit), the bench goes on at the FS code, taps, cluster and level that the registers hold where it stopped. It prints a line with the state, the fail cause and the words (a line without a figure), `trained = 0`, and every other figure at that setting. Where the margin is closed at φ, `timing_margin_ui` is 0, a closed bathtub. A project row, trained, holds `trained` at 1, so an untrained run is judged and fails instead of stopping. The lane bench prints the model's figures and then stops with an error, because a lane cannot run untrained.

The fault with the CTLE's degeneration capacitor ten times too large (its patch applied to commit c4c33d2 in a scratch tree, the same command) trains to a FAIL at ss_cold and still gives every figure:

| Corner | `trained` | Where training stopped | `margin_mv` | `noise_margin_mv` | `timing_margin_ui` | `track_margin_mv` | Code, taps |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | FAIL after 4,903 words, DAC at a limit | -127.19 | -127.60 | 0 | -127.19 | 63, 0, 0 |
| tt | 1 | locked after 23,304 words | 6.18 | 3.47 | 0.031 | -22.05 | 27, 2, 0 |

At ss_cold the margin is closed at every phase of the bathtub, so the eq_margin, timing_margin, track_margin, trained and noise_margin rows all fail there. Earlier the run stopped at the training and gave no figure.

## Bathtub data

The bench writes `bathtub.csv` to its run folder from the phases that the timing margin scans, one UI either side of φ in 0.5 ps steps. Each row holds the offset from φ in UI (`offset_ui`) and the margin at 1.5 mV (`margin_mv`) and at the bench's own noise (`noise_margin_mv`), each worst of draws A to C with the trained setting. The title line names the corner, the commit and the noise. `make bathtub-plot MODEL_RUN=folder` draws a run's data into `doc/plots/bathtub.png`.

## Track margin

While tracking measures a cluster, the slice carries data at that cluster's code with the trained taps held in LSB (Receiver logic, section Tracking). `track_margin_mv` is the least statistical margin, worst of draws A to C, over the trained setting and every setting that tracking may pin with its taps: each cluster at each level whose rounding the guard admits (h0 / 4) and whose code lies strictly inside the code limits. `tracking_settings` in vibrad/equaliser.py lists these settings. It follows the tracker's integer arithmetic on the four clusters as acquisition stores them (each on 3 LSB, in quarter codes) and predicts each code as the RTL does. The settled loop steps between the two codes either side of the point where its cluster meets the level, and the predicted code is one of them. `pinned_settings` therefore takes the trained code and every admitted setting at both of these codes, which adds the dither code beside the home code and beside each measured cluster's code. The bench also prints the setting that sets the figure (`track_cluster`, `track_level`, `track_code`) and the number of settings taken (`track_settings`), and a project row, track_margin, holds the figure at 15 mV or more at every corner.

The rounding at the codes between two settings is no larger than at the two ends, so the figure also covers the code's walk from one setting to the next. The settings of a new home after a re-choice are left out. They arise only when the ISI moves and are left to the drift ramp, and since commit 877d5c9 a re-choice takes no code at a limit.

Estimates from the committed cases follow, at the codes and taps that the logic bench's training found. Each is the case's peak-distortion eye less draw A's worst offset at the thresholds in use (`eye` in vibrad/training.py), less the Q σ of the model bench's results below. They are arithmetic on the cases, not model runs, and they take draw A alone.

| Corner | Home margin (mV) | Track margin (mV) | Setting that sets it (cluster, level, code) | Settings |
|---|---|---|---|---|
| tt | 77.8 | 53.1 | 1, 3, 34 | 7 |
| ss_cold | 98.3 | 65.8 | 1, 3, 48 | 7 |
| ss_hot | 67.1 | 45.3 | 1, 3, 37 | 7 |
| ff_cold | 76.6 | 76.6 | every setting (taps 0 and 0) | 9 |
| ff_hot | 49.3 | 31.6 | 1, 3, 22 | 7 |

The ff_hot case loses 17.7 mV to tracking at cluster 1 on 3 LSB (code 22), whose rounding is 23.3 mV against 5.5 mV at home. The guard of h0 / 2 would have admitted cluster 1 on level 2 at code 33 as well, at an estimated 9.8 mV.

The model bench (`make model`, schematic netlists) gave these track margins, each over 7 settings:

| Corner | Commit | Track margin (mV) | Setting that sets it (cluster, level, code) | Trained setting's margin (mV) |
|---|---|---|---|---|
| tt | d530957 | 53.35 | 1, 3, 34 | 78.07 (code 20, taps 1 and 0) |
| ff_hot | c72c218 | 31.54 | 1, 3, 22 | 49.32 (code 13, taps 1 and 0) |

The two commits differ only in the logic bench and the notes. ss_cold, ss_hot and ff_cold were not run with this figure.

Since commit 877d5c9 the figure also takes the dither codes, 12 settings at both corners, and the estimates above still take the settings without them. The model bench on that commit gave:

| Corner | Track margin (mV) | Setting that sets it (cluster, level, code) | Before (mV) | Trained setting's margin (mV) |
|---|---|---|---|---|
| tt | 51.59 | 1, 3, 35 | 53.35 | 78.07 (code 20, taps 1 and 0) |
| ff_hot | 31.54 | 0, 3, 22 | 31.54 | 49.32 (code 13, taps 1 and 0) |

At tt the dither code 35 beside cluster 1's code 34 costs 1.76 mV. At ff_hot cluster 0's code 22 is the code that cluster 1 already set, so the figure is unchanged.

## Case file

The bench writes the case to its run folder, and `tests/cases/pulse_cases.py` (`make cases`) copies it to `tests/cases/pulse_<corner>.json` for the logic bench.

| Key | Meaning |
|---|---|
| `generator`, `corner` | the script that wrote the file, and the corner |
| `ui_ps`, `phase_ps` | 125, and the model's sampling phase |
| `cursors_mv`, `main` | sampled pulse at the ADC input, the mean over the four T/Hs, one value a UI, the main cursor at index `main` |
| `tail_mv` | the lump L |
| `lsb_mv` | 64 LSB values at the ADC input, threshold j at (j - 3) LSB |
| `offsets_mv` | draw A's threshold shifts less the T/H pedestal, [sub-ADC][threshold] |
| `noise_mv` | 1.5 |

The received level is y[n] = Σ h_m d[n - m] + L mean(d[n - N - 16 .. n - N - 1]), with N the last post-cursor and d = 0 before the first symbol.

## Agreement with the lane

The lane runs the slice with draw A, the trained code and taps, and its symbols timed to the model's phase. The transmitter starts at the earliest time at which its first symbol still reaches T/H 0 after 0.75 ns, when the clocks have started. The slice sees only the idle level during the channel's flight time, so at tt the transmitter starts at 0.18 ns and the first symbol is sampled at 2.38 ns. The preamble is the model's memory (the post-cursors above 1 % of h0), and 127 symbols, one PRBS7 period, are compared after it. The lane decides bits as the logic does: each thermometer bit is replaced by the majority of it and its two neighbours (a set bit below threshold 0 and a clear bit above threshold 6, as in `vibrad_decoder`), and the DFE's history starts at two -1 decisions, its state after reset. At each compared symbol the lane takes the held T/H voltage at the comparators' sampling edge.

Two more runs go with the lane deck, two at a time:

| Run | Stimulus | The lane takes |
|---|---|---|
| `in_use` | the model's clocked staircase (`benches/staircase.py`) at the trained code with draw A's offsets, with no quiet period; a group of levels at most 50 mV apart across each threshold in use on all four sub-ADCs (the model's thresholds ±8 mV for a T/H gain of 0.86 to 0.99 on the staircase), neighbouring groups sharing one level between them where they come within 100 mV, and one level 25 mV beyond every threshold at each end (five levels at tt and ss_cold) | each comparator's threshold at the ADC input, exact only for the thresholds in use |
| `pads` | the lane's transmitter and channel into 200 fF and 50 ohm a side to a fixed common mode | the data's own level at DC-coupled pads |

The preamp is linear enough for the sparse levels. In a staircase of 14 levels, 7 mV apart across thresholds 2 and 4, at tt with draw A and code 20 (the `in_use` deck on the cells of the lane run at commit 037c980), the thresholds in use found from two levels 27 to 48 mV apart were within 0.25 mV of those from all of them, and from two levels 75 to 92 mV apart within 0.64 mV. At ss_cold, standalone `in_use` decks on the cells of that corner's lane run gave thresholds in use within 0.35 mV of each other with five levels and with six. No quiet period is needed because the first level read is the low end level, whose sign alone matters.

- `decision_errors` counts captured thermometer bits that disagree with the held voltage against (j - 3) LSB plus draw A's shift, where the two differ by more than 2 mV.
- `decision_overdrive_min_mv` is the least |held - threshold| over the same decisions, all seven comparators of each compared symbol. `decision_errors` does not count a wrong decision closer than 2 mV, so this figure shows how near the lane came to one.
- `margin_error_pct` compares min over n of d[n] (y[n] - threshold[n]) of the held voltages against the lane's own thresholds in use with the same figure from the model's levels against the model's thresholds, on the same bits, code, taps, draw and phase, as a percentage of the model's. A comparator that sits off the model's threshold moves the lane's margin by its error wherever its symbols set the margin.
- `threshold_in_use_k<k>_j<j>_mv` and `model_threshold_k<k>_j<j>_mv` are the lane's and the model's thresholds in use, and `threshold_deviation_mv` is the largest difference, at sub-ADC `threshold_deviation_subadc` and threshold `threshold_deviation_index`. `held_rms_error_mv` is the rms difference between the held voltages and the model's levels.
- `pad_offset_mv` is the mean of v(rxp) - v(rxn) less the `pads` run's, over the 127 UI in which the compared bits pass the pads. Subtracting the same data at DC-coupled pads removes the data's own level, which a plain mean cannot do, because the channel's slow tail of the data since the idle start is worth several millivolts. A charge stored on a coupling capacitor, or any other offset of the pads, is left in. That the pads are DC-coupled to the CTLE is checked on the netlists: each pad must reach its gate of the CTLE's input pair through resistors alone, at half its level at DC (`tests/test_netlists.py`).

The lane bench at tt with wire_cmp = 1 (`signoff sim signoff/vibrad.toml lane --corner tt --at wire_cmp=1`, commit de33684, on a shared machine) gave these figures, with those of the bench before the change (commit 037c980) beside them:

| Figure | Before | After |
|---|---|---|
| lane margin, model margin (mV) | 112.64, 111.97 | 112.57, 111.97 |
| margin error | 0.60 % | 0.54 % |
| held rms error (mV) | 4.51 | 4.50 |
| thresholds in use, lane against model (mV) | not measured | within 0.49 (sub-ADC 1, threshold 2) |
| pad offset (mV) | 0.000 at the idle level | 0.0002 under data, against a plain mean of 0.608 |
| bit errors, decision errors | 0, 0 | 0, 0 |
| simulated time (ns): lane deck, `in_use`, `pads` | 22.05, none, none | 20.43, 4.00, 20.43 |
| CPU (s): model build, lane deck, `in_use`, `pads` | 797, 575, none, none | 734, 622, 106, 6 |

Other simulations shared the machine's cores throughout, and more of them during the second run, so the CPU times compare better through the simulated times. The lane deck is 7 % shorter because the transmitter starts at 0.18 ns instead of 1.68 ns and the tail is one UI shorter, and the `in_use` staircase adds 20 % of the lane deck's time.

The bench at ss_cold with wire_cmp = 2 (commit 0647ce0, whose staircase had one quiet period and six levels) gave a lane margin of 127.18 mV against the model's 129.81 mV (2.02 %), thresholds in use within 0.55 mV of the model's, a pad offset of 0.0000 mV against a plain mean of 0.873 mV, no bit or decision errors, and 612, 536, 126 and 6 CPU-seconds for the model build, lane deck, `in_use` and `pads`.

## Results

Model bench in the clean-clone CI run of 2026-12-21 on commit 6c49a36 (`signoff run signoff/vibrad.toml`, schematic netlists, estimates at 1e-12 with 1.5 mV rms noise and 0.8 ps rms jitter); `make cases` on commit 8cd3cd5, with the same circuits, gave the same figures, and so did the clean-clone CI run on commit 2f85207, after the model bench's run-time changes, to the digits shown:

| Corner | Margin (mV) | Timing (UI) | h0, h1, h2 (mV) | Rounding (mV) | Residual (mV) | Offset (mV) | Q σ (mV) | Code, taps | Ladder (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 78.1 | 0.258 | 145.1, 34.8, -5.7 | 7.8 | 37.5 | 10.2 | 11.6 | 20, 1, 0 | 0.35 |
| ss_cold | 97.6 | 0.307 | 174.9, 42.6, -6.7 | 8.0 | 48.0 | 10.2 | 11.1 | 26, 1, 0 | 0.40 |
| ss_hot | 67.0 | 0.296 | 136.7, 35.3, -1.2 | 3.0 | 46.0 | 10.1 | 10.6 | 21, 1, 0 | 0.61 |
| ff_cold | 74.4 | 0.304 | 148.9, 6.2, -4.8 | 11.0 | 39.6 | 13.3 | 10.6 | 24, 0, 0 | 0.22 |
| ff_hot | 49.3 | 0.226 | 109.1, 24.3, -1.6 | 4.8 | 33.4 | 10.3 | 11.2 | 13, 1, 0 | 0.83 |

The eq_margin row holds at every corner with at least 34 mV to spare. Against the plan's budget, the residual ISI is over 0.15 h0 at every corner, mostly the slow tail, and h0 is under 120 mV at ff_hot. With one input pair each comparator carries one draw, so the worst offset is 13.3 mV (ff_cold, where the taps use only the centre threshold) against 20.7 mV with the two-pair preamp. The timing margin misses its 0.25 UI stretch row at ff_hot only.

Lane bench in the same CI run (transistors, schematic, draw A, 127 bits compared, the lane's margin against its own thresholds in use):

| Corner | Bit errors | Decision errors | Lane margin (mV) | Model margin (mV) | Margin error | Held rms error (mV) | Thresholds in use, worst deviation (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 113.0 | 112.3 | 0.61 % | 4.63 | 0.45 |
| ss_cold | 0 | 0 | 133.1 | 135.0 | 1.38 % | 6.45 | 0.40 |
| ss_hot | 0 | 0 | 107.7 | 104.3 | 3.27 % | 7.59 | 0.60 |
| ff_cold | 0 | 0 | 118.7 | 118.1 | 0.52 % | 2.73 | 0.31 |
| ff_hot | 0 | 0 | 92.4 | 86.7 | 6.58 % | 5.34 | 0.51 |

Decision errors are counted over the 889 thermometer bits of the compared symbols. The clean-clone CI run on commit 2f85207 gave every margin within 0.1 mV of these, every margin error within 0.01 points and every deviation within 0.01 mV. The lane bench at tt with wire_cmp = 1 on commit c4c33d2 (`signoff sim signoff/vibrad.toml lane --corner tt --at wire_cmp=1`) gave every lane figure of the clean-clone CI run of commit 785d548 to the digits printed, and a `decision_overdrive_min_mv` of 0.22 mV, so one of those bits lies within 0.22 mV of its threshold.

The preamps short each hold node before its T/H tracks, so each T/H starts from zero and each restart draws charge from the CTLE's output while the next-but-one T/H samples. The fit's gain takes that in: it maps a tracking T/H in the front end of the pulse runs onto the slice's held values, on the same sine. When the fit took T/H k+1's own tracking output, which now starts from zero, the first lane at tt gave a margin error of 17.7 % and a held rms error of 11.4 mV (doc/failures/preamp-offsets-dnl.md).

## Drift ramp

The command bench `ramp` (`benches/ramp.py`) runs the RTL loops through the specification's drift while the model follows the temperature and supply. It builds its own blocks at three points of one process, (-40 °C, 0.735 V), (25 °C, 0.70 V) and (125 °C, 0.665 V), with the corner's own process, `res_scale` and `cap_scale`. Each point takes the corner's header with its `.temp` and `.param vdd` replaced.

| Run | Points | The ramp takes |
|---|---|---|
| `ladder` | each | LSB between the taps at codes 3, 7, ..., 63, and `vcm_in` |
| `probe_high`, `probe_low` | each | pulse at a tracking T/H, as in the model bench |
| `level` | each | settled level at a tracking T/H, from a DC sweep of the transmitter from -1 to +1 in 0.05 V steps |
| `sampler`, `reference` | each | each phase's CMOS clock delay and skew, and the T/H's gain, aperture and pedestal |
| `thresholds` | middle only | the nominal thresholds and the draws' shifts, used at all three points |

The runs other than `level` are the model bench's own functions, two at a time. The model bench's two operating points at +1 and -1 fail at +1 at some of the ramp's points (failure note "Ramp: the settled level at tt, -40 °C and 0.735 V"), so the ramp sweeps from -1. The ladder's step LSB/(code + 1) is linear in the code between the codes run (the ladder row holds it within 2 %), and each point's LSB at the ADC input is its taps' LSB times the slope r of the middle point's thresholds. The draws' shifts are the middle point's, because one staircase costs as much as the rest of a point.

### Interpolation

The temperature rises linearly over the ramp's 2×10^6 UI, so the middle point sits at 65/165 of the ramp, and the supply is piecewise linear through the three points. Every block figure is linear between its two neighbouring points. The pulse's shape and its delay (the rising half-peak crossing) are interpolated apart, so that a pulse which moves in time keeps its height.

The sampling phase is the model's phase search at the start point, and it is then held against the bench clocks. At each instant T/H 0 samples at its own clock delay and aperture, so the phase within the pulse moves by the change of that instant, and the pulse moves under it by the change of the signal's delay. The ramp is cut into 500 intervals of 250 words. At each of the 501 edges the interpolated model gives a case (cursors at the held phase, mean over the four T/Hs, tail, LSBs, draw A's shifts, 1.5 mV of seeded noise), and the cocotb line (`PathLine` in vibrad/training.py) moves piecewise-linearly through these cases.

### Loops and margin

In Icarus the logic starts from reset on the start case, acquires and locks with PRBS31. The counts are cleared 16 words before the ramp's first word, the ramp runs for 125,000 words and 32 more follow it, and ERROR_COUNT and BIT_COUNT are then read through the APB. If LOCKED drops or FAIL rises at any time after the counts are cleared, the bench stops with an error and prints no figures.

The margin of an interval is the least statistical margin at 1e-12 (1.5 mV rms, 0.8 ps rms, the worst of the four T/Hs and of draws A to C, as the model bench's `margin_mv`) over every setting that the loops hold in it, at the models of both its edges. A setting is the FS code fed with each word and the taps at the tracker's outputs, so a measurement round counts at the code it visits, with the taps held in LSB. A tap change reaches the decisions a few words after the codes that it goes with, so each word's code is paired with every tap pair held from 16 words before it to 16 words after. `min_margin_mv` is the least over the intervals.

| Figure | Meaning |
|---|---|
| `min_margin_mv` | least margin over the ramp (row: at least 10 mV) |
| `errors`, `bits` | ERROR_COUNT and BIT_COUNT over the ramp (rows: 0, and at least 2×10^6) |
| `min_margin_position`, `_temp_c`, `_vdd`, `_fs_code`, `_tap1`, `_tap2` | where the least margin falls, and its setting |
| `start_margin_mv`, `end_margin_mv` | margin in the first and last interval |
| `start_fs_code`, `start_tap1`, `start_tap2`, `acquisition_words`, `start_phase_ps` | the setting acquired at the start conditions |
| `end_fs_code`, `end_tap1`, `end_tap2`, `end_phase_ps` | the setting at the end |
| `rounds`, `rechoices`, `measuring_polls`, `polls` | the tracker's rounds and re-choices over the ramp, and the polls with STATUS.measuring set |
| `<point>_h0_mv`, `_h1_mv`, `_clock_delay_ps`, `_signal_delay_ps`, `_th_gain`, `_lsb31_mv` | each point's cursors at the held phase, T/H 0's clock delay, the pulse's delay, the T/H gain and the LSB at code 31 |
| `block_cpu_s`, `loops_cpu_s`, `model_cpu_s`, `cpu_s` | CPU seconds of the ngspice runs, of the Icarus build and run, of the bench's own Python, and in all |

The bench writes `ramp_trace.csv` to its folder, one row an interval with the position, temperature, supply, margin, held and visited FS codes and the taps. `make ramp-plot` draws it into `doc/plots/ramp_ff.png` (by default from the folder of `make ramp`, or `RAMP_RUN=folder`), with the run's commit in its title.

### Results

Ramp bench on commit 3423ba6, one run a process (`signoff sim signoff/vibrad.toml ramp --corner C`), with the tracker's guard of h0/4 and ROUND_SPACING at its reset value of 16384 words.

| Corner | Least margin (mV) | Where (position, °C, V) | Setting there | Errors, bits | Start margin, end margin (mV) | Rounds, re-choices |
|---|---|---|---|---|---|---|
| tt | 38.14 | 0.924, 112.5, 0.669 | 32, 1, 0 | 0, 2,000,784 | 83.34, 54.90 | 6, 1 |
| ss_hot | 41.36 | 0.998, 124.7, 0.665 | 16, 1, 0 | 0, 2,000,784 | 70.81, 41.36 | 6, 3 |
| ff_hot | 32.71 | 0.998, 124.7, 0.665 | 25, 0, 0 | 0, 2,000,784 | 74.40, 32.71 | 6, 0 |

The loops acquired at the start conditions in 4,690 (ff), 6,081 (ss) and 7,268 (tt) words, at code 24 with taps 0 and 0, code 23 with taps 1 and 0, and code 29 with taps 0 and 0. They stayed LOCKED through every ramp. At ss and ff the least margin falls at the hot end, and at tt at 112 °C during a measurement round. At ff the taps stay at 0 and 0 through the whole ramp while h1 grows from 5.8 to about 18 mV, and the margin falls from 74.4 to 32.7 mV (`doc/plots/ramp_ff.png`). The loops were away from the tracked cluster at 411 (ff), 548 (tt) and 701 (ss) of the 1,954 polls, 21 to 36 %.

The ramp bench at ff_hot on commit 877d5c9, whose re-choice admits no code at a limit, gave the same figures. The clean-clone CI run of commit 785d548 gave the same figures at the three processes, and `doc/plots/ramp_ff.png` is drawn from its ff_hot run (`make ramp-plot RAMP_RUN=` its folder).

With the earlier guard of h0/2 and no spacing between rounds (commit 178b1c5), the same blocks gave 37.57 (tt), 47.59 (ss_hot) and 26.86 mV (ff_hot), with the loops away from the tracked cluster at 93 to 95 % of the polls.

| Point | tt h0, h1 (mV) | ss h0, h1 (mV) | ff h0, h1 (mV) | Clock delay tt, ss, ff (ps) | Signal delay tt, ss, ff (ps) |
|---|---|---|---|---|---|
| -40 °C, 0.735 V | 173.03, 10.72 | 182.38, 40.87 | 148.85, 5.75 | 15.66, 17.91, 13.96 | 2149.06, 2156.26, 2142.06 |
| 25 °C, 0.70 V | 154.39, 18.90 | 157.79, 47.06 | 134.93, 12.62 | 16.93, 19.29, 14.86 | 2153.00, 2160.25, 2145.85 |
| 125 °C, 0.665 V | 128.73, 24.38 | 127.95, 48.78 | 114.26, 18.02 | 18.20, 20.76, 15.96 | 2157.59, 2164.56, 2150.57 |

The cursors are those at the held phase, the mean over the four T/Hs. From the cold end to the hot end T/H 0's instant moves 2.3 to 3.8 ps later, while the pulse moves 8.3 to 8.5 ps later, so the held phase samples the pulse 4.5 to 6.2 ps earlier at the hot end than at acquisition. Two points of the ramp are also corners of the model bench, which checks the interpolation's ends. At ff the start point is ff_cold, and the ramp's start case has the cursors of `tests/cases/pulse_ff_cold.json` to the digits given, its tail within 0.001 mV, its LSBs within 0.15 % and draw A's shifts within 0.9 mV, since the shifts come from the middle point's staircase. At ss the end point is ss_hot, and the ramp's end case has LSBs within 0.11 % (codes 8 to 63) and shifts within 0.22 mV of `tests/cases/pulse_ss_hot.json`. Its cursors differ (h1 48.8 mV against 35.0 mV), because the ramp holds the phase acquired cold, 18 ps before the phase that the model bench chooses at ss_hot.

### CPU

CPU minutes of each run, from the bench's figures:

| Corner | ngspice | Icarus and cocotb | Python | All, commit 3423ba6 | All, commit 178b1c5 |
|---|---|---|---|---|---|
| tt | 13.15 | 1.87 | 0.13 | 15.14 | 14.00 |
| ss_hot | 13.41 | 1.80 | 0.10 | 15.30 | 14.15 |
| ff_hot | 13.12 | 1.91 | 0.10 | 15.12 | 10.70 |

The three runs of commit 3423ba6 ran at once beside the logic's flow (a load average of about 6 on the 8 cores), those of commit 178b1c5 one at a time beside other jobs (about 4). The same decks took up to 40 % more CPU on the busier machine, so the bench's CPU depends on the load as much as on its work. The ngspice share at tt on commit 178b1c5 splits into the `sampler` runs (191 s), `probe_high` (184 s), the one `thresholds` staircase (172 s), `probe_low` (82 s), `reference` (52 s), `ladder` (27 s) and `level` (8 s).
