# Noise at the ADC input: the comparator's own noise is over the model's 1.5 mV

## What failed

The model's error-rate estimates assume 1.5 mV rms of noise at the ADC input. The noise bench (`benches/noise.py`, runs of 2026-12-20 at commit c03e32f, `signoff sim signoff/vibrad.toml noise --corner CORNER`) gives more than that at four of the five corners, so the `adc_noise` row fails at tt, ss_cold, ss_hot and ff_hot:

| Corner | Front end | Preamp reset | Hold short | Preamp | Master latch | Total (mV rms) |
|---|---|---|---|---|---|---|
| tt | 0.598 | 0.675 | 0.227 | 1.328 | 0.828 | 1.820 |
| ss_cold | 0.504 | 0.567 | 0.192 | 1.100 | 0.656 | 1.501 |
| ss_hot | 0.615 | 0.739 | 0.251 | 1.813 | 1.433 | 2.516 |
| ff_cold | 0.596 | 0.635 | 0.212 | 1.038 | 0.548 | 1.477 |
| ff_hot | 0.710 | 0.826 | 0.277 | 1.721 | 1.186 | 2.373 |

Every term is referred to the held value. The terms are defined in the Peak-distortion model note, section Noise at the ADC input.

## Cause

The comparator costs the excess. The front end (termination, CTLE and T/H switch) and the two reset terms add to 0.78 to 1.12 mV, which fits at every corner. The preamp and the master latch add 1.17 to 2.31 mV on top.

- The preamp's outputs carry only the master's data pair, the junctions and the wire behind 5.2 kohm, so they are wide-band. Integrated at the preamp's output, the centre preamp's own devices give 1.34 to 2.41 mV at the input. At the master's output at tt the input pair gives two thirds of the preamp's noise power and the load resistors the rest.
- The preamp's gain is 2.33 (ss_hot) to 3.65 (ff_cold) and the master's in track 1.16 to 1.73, so the master's noise is divided by the preamp gain times k only (2.1 to 3.2). Its own devices give 0.55 to 1.43 mV at the input while it tracks. Its noise during regeneration is not simulated.
- At the hot corners the preamp's gain is least and kT is largest, so both terms peak at ss_hot and ff_hot.

## Attempts in the bench

These changed only how the bench measures, toward the slice as it is wired. None brought the total under 1.5 mV.

1. The preamp's noise was integrated at its own output, with the seven masters as its load. Its term was 1.71 mV at the input at tt, which with the front end (0.60 mV) and the reset (0.68 mV) makes 1.93 mV.
2. The preamp's and the master's noise were integrated at the master's output, the master tracking at the latch clock levels of its clock buffer, which is the master's sampling bandwidth. The preamp's term fell to 1.37 mV and the master's own term (0.88 mV) appeared: 1.86 mV at tt.
3. T/H 0 carries its whole sub-ADC, so each master is loaded by its slave and converter: 1.80 mV at tt, 1.49 at ss_cold, 2.49 at ss_hot, 1.46 at ff_cold and 2.36 at ff_hot. This is the bench as committed, with the hold short's kT/C (0.19 to 0.28 mV) added after it, which takes ss_cold just over 1.5 mV.

## Proposed fix

The cells are not changed here. Scratch runs of the bench at ss_hot on a copy of the sign-off netlist with capacitors (times cap_scale) added inside the cells (commit c03e32f, the committed cells untouched):

| Change | Preamp | Master latch | Total (mV rms) |
|---|---|---|---|
| none | 1.813 | 1.433 | 2.516 |
| 4 fF on each preamp output | 0.972 | 1.428 | 1.994 |
| 4 fF on each preamp output and 2 fF on each master output | 0.906 | 0.959 | 1.652 |

Limiting the preamp's bandwidth is the cheapest step. The 4 fF add about 21 ps to the preamp's output time constant (5.2 kohm), which must still settle in the 125 ps from the T/H's sampling edge to the master's, so the comparator and lane benches must confirm it. A capacitor on the master's outputs slows its regeneration as well. The remaining excess needs more preamp gain at the hot corners or larger coupling capacitors for the reset terms, and it is a change of the comparator's design. The design attempts below make that change.

## Design attempts

We made two attempts in the comparator's cells on the bias of that time. Both raise the preamp's gain at the same load drop and limit the bandwidth of the preamp's and the latches' outputs with capacitors (times cap_scale), and both bring the total under 1.5 mV at the five corners. Attempt 2 is the better one, but it gives a decision error in the lane at ss_hot, so neither is kept and the cells are as they were at commit 463bf02.

| Change | Before (463bf02) | Attempt 1 (7326401) | Attempt 2 (8de0707) |
|---|---|---|---|
| Preamp input pair | 12 fins | 24 fins | 24 fins |
| Capacitor on each preamp output | none | 8 fF | 6 fF |
| Capacitor on each latch output | none | 2 fF | 4 fF |

The 24-fin pair carries 1.1 to 1.8 uA a fin over the corners, half the density of the 12-fin pair and nearer weak inversion, so its gm for the same tail current is higher. The preamp's gain in the noise bench rises from 2.33 to 2.94 at ss_hot and from 2.63 to 3.31 at ff_hot. The larger gates lower the least coupling ratio (0.915 to 0.889 at ss_hot, 0.895 to 0.856 at ff_hot), which raises the reset term by 1.5 to 3 %. The master and the slave are one cell, so the latch capacitors load the slave's outputs as well.

Noise bench, `signoff sim signoff/vibrad.toml noise --corner CORNER` at each attempt's commit (runs of 2026-12-20 for attempt 1 and 2026-12-21 for attempt 2), in mV rms at the ADC input:

| Corner | Attempt | Preamp gain | Least k | Preamp reset | Preamp | Master latch | Total |
|---|---|---|---|---|---|---|---|
| tt | 1 | 3.872 | 0.867 | 0.689 | 0.446 | 0.462 | 1.133 |
| tt | 2 | 3.872 | 0.866 | 0.689 | 0.471 | 0.374 | 1.110 |
| ss_cold | 1 | 4.278 | 0.878 | 0.577 | 0.344 | 0.344 | 0.923 |
| ss_cold | 2 | 4.279 | 0.876 | 0.578 | 0.364 | 0.276 | 0.908 |
| ss_hot | 1 | 2.939 | 0.890 | 0.749 | 0.588 | 0.783 | 1.395 |
| ss_hot | 2 | 2.939 | 0.889 | 0.750 | 0.621 | 0.629 | 1.330 |
| ff_cold | 1 | 4.771 | 0.838 | 0.653 | 0.371 | 0.317 | 1.026 |
| ff_cold | 2 | 4.771 | 0.837 | 0.654 | 0.392 | 0.259 | 1.016 |
| ff_hot | 1 | 3.312 | 0.857 | 0.844 | 0.626 | 0.704 | 1.469 |
| ff_hot | 2 | 3.313 | 0.856 | 0.845 | 0.659 | 0.576 | 1.427 |

The front end (0.50 to 0.69 mV) and the hold short (0.19 to 0.28 mV) are within 0.02 mV of their earlier values. With the comparator's terms at 0.5 to 0.9 mV, the front end and the reset now set the total, so a larger preamp or latch capacitor gains little: 10 fF on the preamp outputs and 3 fF on the latches gave 1.412 mV at ff_hot in a scratch run of attempt 1's cells.

The other rows at ss_hot, each bench run at the attempt's commit with `signoff sim signoff/vibrad.toml BENCH --corner ss_hot` (the comparator bench with wire_cmp 1 and 2, the latch bench at -40 and 125 C). The "before" column comes from the same benches on a scratch copy with the cells of commit 463bf02.

| Figure | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|
| Resolve time, wire_cmp 1 and 2 (ps) | 361, 365 | 361, 365 | 361, 365 |
| Slave time, wire_cmp 1 and 2 (ps) | 39.7, 41.7 | 71.3, 73.3 | 109, 111 |
| Slave's least level in hold, wire_cmp 1 and 2 (mV) | 153.4, 163.5 | 212.7, 215.3 | 227.5, 228.8 |
| Preamp gain in the comparator bench, wire_cmp 1 | 2.16 | 2.58 | 2.59 |
| Latch swing at 125 and -40 C (mVppd) | 611.0, 770.2 | 610.5, 770.3 | 610.8, 770.5 |
| Master's clock pair while it tracks, -40 C (mV) | 99.2 | 96.9 | 96.9 |
| Model margin, least of draws A to C (mV) | not run | 63.3 | 63.0 |
| Model timing margin (UI) | not run | 0.268 | 0.266 |

The CI run in the Peak-distortion model note, section Results, on earlier cells, gave 65.2 mV and 0.260 UI at ss_hot, and the ladder linearity is 0.50 % in both attempts.

The resolve time does not move, because the output changes when the retiming latch opens and the slave has decided well before that. The slave time (from the master's sampling edge to 125 mV at the slave) grows by 32 ps in attempt 1 and by 69 ps in attempt 2, which is what the latch capacitors cost. The slave also holds its decision through the hand-over with more to spare, which we put down to its outputs being slower to follow a master that flips at the crossing.

The attempts have these further costs:

- The preamp's output time constant, read from the load resistor's noise density at the preamp output in the noise runs, is 5 ps at tt and 6 ps at ss_hot before, 44 and 55 ps with 8 fF, and 35 and 43 ps with 6 fF. The preamp keeps e^(-125 ps/τ) of its lag at the T/H's sampling edge when the master samples, 5.5 % at ss_hot for attempt 2. The comparator bench holds its input through the whole track phase, so it cannot see that memory, and only the lane can.
- The 24-fin pair's source sits 25 mV higher, and the tail draws more current through its output conductance, so the preamp's output common mode falls by 4 to 5 mV. At ss_cold it is 0.506 V (0.511 V before) and the master's clock pair keeps 100.2 mV (102.7 mV before) in the noise bench's operating point. In the latch bench at -40 C that pair had 99.2 mV before and 96.9 mV now.
- The mismatch draws keep the sigma of the 12-fin pair, so the model's offsets err high for the 24-fin pair.
- No current is added. The capacitors come to 12 fF on each preamp and 8 fF on each latch, 0.78 pF over the slice's 28 comparators, times cap_scale.

Lane at ss_hot with wire_cmp 1 (`signoff sim signoff/vibrad.toml lane --corner ss_hot --at wire_cmp=1`), at commit b6e95ce for attempt 2 (its cells differ from 8de0707 in a comment only) and on the scratch copy for the cells before:

| Figure | Before | Attempt 2 |
|---|---|---|
| FS code, taps | 27, 1, 0 | 25, 1, 0 |
| Bit errors in 127 bits, window errors | 0, 0 | 0, 0 |
| Decision errors | 0 | 1 |
| Lane margin (mV), margin error | 105.4, 3.48 % | 103.8, 3.12 % |
| Held rms error (mV) | 6.53 | 6.22 |
| Energy (pJ/bit) | 1.26 | 1.26 |

The wrong bit is threshold +2 LSB of sub-ADC 3, whose held value was 86.5 mV against a threshold of 84.1 mV, 2.4 mV beyond it. Five more bits of that run are wrong by 1.5 to 1.7 mV, under the row's 2 mV. All six sit at the +2 and -2 LSB thresholds after a symbol of the other sign, which is the preamp's memory: with a 43 ps time constant the master still sees part of the preamp's lag on the previous symbol. Attempt 1, with 55 ps, was not run in the lane.

So a capacitor on the preamp's outputs costs decisions long before it costs resolve time. The preamp's time constant must then stay near its former 6 ps, where its own term was 1.7 to 1.8 mV at the hot corners with the 12-fin pair. The next attempt should raise the preamp's gain further (the 24-fin pair at a higher tail current, which needs the master's data pair and the bias redesign to hold the common mode) and take the rest from the latch capacitors and larger coupling capacitors, with the lane at ss_hot as the first check.

## Attempt 3: a capacitor across the master's outputs

The third attempt keeps the preamp's output time constant near its former value and filters at the master instead. The 24-fin pair of attempts 1 and 2 stays, with no capacitor on the preamp outputs, and a 5 fF capacitor is placed across the master's outputs in the comparator cell (times cap_scale, each plate given 0.25 fF to ground). The capacitor sits outside the latch cell, so the slave is not loaded, and across the outputs, so the master's common mode is not slowed. We did not raise the preamp's tail current. With the tail at 14 fins and the loads at 2.35 kohm (the same drop) the gain fell back to that of the 12-fin pair, and in a scratch run with 8 fF to ground on each master output the total at ff_hot rose from 1.505 to 1.515 mV, because the master's term grew more than the preamp's fell.

Read from the load resistors' noise as before, the preamp's output time constant is 7.9 ps at tt and 8.5 ps at ss_hot (5.4 and 5.8 ps with the 12-fin pair), and the master's is 24.9 ps at tt, 28.5 ps at ss_hot and 19.0 ps at ff_hot (3.8 ps at tt and 3.9 ps at ss_hot before).

The lane ran at commit bc47b16 and the other benches at 5e88fcd, whose cells are the same. Noise bench, `signoff sim signoff/vibrad.toml noise --corner CORNER` (runs of 2026-12-21, about 21 to 30 s of CPU and 25 to 32 s of wall time each), against the clean-clone CI run of commit d22189b, in mV rms at the ADC input:

| Corner | Run | Preamp gain | Least k | Front end | Preamp reset | Preamp | Master latch | Total |
|---|---|---|---|---|---|---|---|---|
| tt | d22189b | 2.759 | 0.904 | 0.600 | 0.675 | 1.376 | 0.903 | 1.891 |
| tt | attempt 3 | 3.558 | 0.868 | 0.582 | 0.689 | 0.587 | 0.283 | 1.136 |
| ss_cold | d22189b | 3.003 | 0.911 | 0.508 | 0.567 | 1.135 | 0.709 | 1.551 |
| ss_cold | attempt 3 | 3.982 | 0.876 | 0.493 | 0.578 | 0.455 | 0.204 | 0.929 |
| ss_hot | d22189b | 2.177 | 0.916 | 0.619 | 0.739 | 1.850 | 1.514 | 2.590 |
| ss_hot | attempt 3 | 2.773 | 0.889 | 0.601 | 0.750 | 0.751 | 0.455 | 1.325 |
| ff_cold | d22189b | 3.291 | 0.889 | 0.594 | 0.634 | 1.086 | 0.612 | 1.534 |
| ff_cold | attempt 3 | 4.291 | 0.842 | 0.575 | 0.652 | 0.490 | 0.203 | 1.040 |
| ff_hot | d22189b | 2.397 | 0.896 | 0.710 | 0.826 | 1.788 | 1.304 | 2.482 |
| ff_hot | attempt 3 | 3.018 | 0.859 | 0.687 | 0.843 | 0.810 | 0.444 | 1.454 |

The hold short gives 0.19 to 0.28 mV in both runs. Scratch runs at ss_hot and ff_hot with other values of the capacitor, all with the 24-fin pair, gave these totals:

| Capacitor on the master's outputs | ss_hot | ff_hot |
|---|---|---|
| 4 fF to ground on each output | not run | 1.655 |
| 8 fF to ground on each output | 1.381 | 1.505 |
| 10 fF to ground on each output | 1.331 | 1.459 |
| 12 fF to ground on each output | 1.292 | 1.423 |
| 5 fF across the outputs (attempt 3) | 1.325 | 1.454 |

The other benches at ss_hot on the same cells, each run alone or beside one other run (`signoff sim signoff/vibrad.toml BENCH --corner CORNER`, with `--at wire_cmp=1` or `2` for the comparator and the lane and `--at temp=-40` or `125` for the latch), against the CI run of commit d22189b:

| Figure | d22189b | Attempt 3 |
|---|---|---|
| Resolve time, wire_cmp 1 and 2 (ps) | 362.7, 367.4 | 363.3, 368.1 |
| Slave time, wire_cmp 1 and 2 (ps) | 41.6, 45.0 | 285.3, 275.3 |
| Slave's least level in hold, wire_cmp 1 and 2 (mV) | 143.6, 155.0 | 27.6, 41.4 |
| Latch swing at -40 C (ss_cold) and 125 C (ss_hot) (mVppd) | 773.0, 618.0 | 772.3, 617.1 |
| Master's clock pair while it tracks, -40 C and 125 C (mV) | 103.9, 129.8 | 101.6, 126.7 |
| Lane FS code and taps | 21, 1, 0 | 26, 1, 0 |
| Lane bit errors, window errors | 0, 0 | 0, 0 |
| Lane decision errors | 0 | 1 |
| Lane margin, model margin (mV) | 107.7, 104.3 | 106.0, 102.1 |
| Margin error | 3.27 % | 3.81 % |
| Held rms error (mV) | 7.59 | 7.18 |
| Energy at ss_hot (pJ/bit) | 1.459 | 1.461 |

The comparator runs took 15.6 and 15.3 min of CPU and wall time, run side by side, the latch runs 2.6 and 2.4 min, and the lane 19.5 min of CPU in 14.0 min of wall time on its two processes.

The model bench at ff_hot on the same cells (`signoff sim signoff/vibrad.toml model --corner ff_hot`, 9.2 min of CPU in 5.5 min of wall time) gives an equalised margin of 50.01 mV (49.32 in d22189b's run), a timing margin of 0.212 UI (0.226) and a ladder linearity of 0.83 % (0.83 %). The timing margin row was already missed at ff_hot, and the attempt takes a further 0.014 UI from it.

The lane's wrong bit is the +2 LSB threshold of sub-ADC 2. Its held value was 83.0 mV, against a ladder threshold of about 80.6 mV (2 LSB of 42.24 mV and draw A's shift over the coupling ratio), 2.5 mV beyond it. Recomputed from the lane's saved waveforms in the same way, two more bits are wrong by 1.2 and 1.8 mV at sub-ADC 3's +2 and -2 LSB thresholds, under the row's 2 mV. All three lie beyond an outer threshold on the side away from zero, so the outer thresholds are pushed outward. The 24-fin pair moved the trained code from 21 to 26 (the model's pulse at ss_hot from h0 136.7 and h1 35.3 mV at 2232 ps to 130.5 and 43.6 mV at 2223 ps), and at code 26 the ±2 LSB thresholds (±84.5 mV) sit on the held values of a symbol that follows one of the other sign (h0 less h1, 86.9 mV), as at code 25 in attempt 2.

The comparator bench shows the capacitor's other cost. The resolve time does not move, but the slave time grows from 42 to 285 ps, longer than the master's 250 ps hold phase, and the slave's least level in hold falls from 144 to 28 mV. The master's outputs now carry about seven times the capacitance they had (12.4 fF against 1.7 fF), so its regeneration is that much slower, and a decision 2 mV from the threshold is not complete when the slave takes over. The preamp's reset starts 37 ps after the master's sampling edge and takes the preamp's outputs to their level for a zero input while the master is still near balance. For an outer threshold that is a large drive towards the decision on the zero side, which is where all three wrong bits went. We put the outward thresholds down to the slow regeneration rather than to the master's tracking memory, which leaves about 1 % of its lag at the sampling edge (e^(-125 ps/28.5 ps)) against 5.5 % for the preamp in attempt 2, but the lane alone does not tell the two apart. Attempt 2 also carried 4 fF on each latch output and a slave time of 109 ps, so its decision error may owe part to the same cause.

To tell the two changes apart, we ran the lane at ss_hot with each of them alone, with the same command at commits 0277879 (the 12-fin pair and the capacitor) and 77d0b0f (the 24-fin pair alone), and the noise bench at the same commits:

| Figure | d22189b | 12-fin pair and capacitor | 24-fin pair alone |
|---|---|---|---|
| Noise at ss_hot and ff_hot (mV) | 2.590, 2.482 | 1.479, 1.600 | 2.099, 2.069 |
| Lane FS code | 21 | 21 | 26 |
| Decision errors | 0 | 0 | 0 |
| Largest disagreement under 2 mV (mV) | 1.6 | 2.0 | 1.3 |
| Lane margin (mV), margin error | 107.7, 3.27 % | 107.7, 3.24 % | 106.0, 3.84 % |

With the 24-fin pair alone the lane trains to the same code 26 and makes no decision error, so the capacitor costs the decision. With the capacitor and the 12-fin pair the lane trains to code 21, as in d22189b's run, where no outer threshold sits on a cluster of held values. Its largest disagreement still grows from 1.6 to 2.0 mV, again outward at a -3 LSB threshold. The disagreements are recomputed from the saved waveforms as above, so they carry about 0.5 mV of error from the coupling ratio, and the 12-fin pair with the capacitor also misses the noise row at ff_hot. Each lane took about 19.3 min of CPU in 14.0 min of wall time.

## Attempt 4: a higher load drop with a master data pair of its own

The fourth attempt takes the gain from the preamp's load drop, with no capacitor added. The master latch has its own cell (`cml_master`) since commit daaea20, so its data pair can be placed lower without touching the slave.

We first set the gain that is needed. In the noise bench at daaea20 the terms outside the comparator (front end, reset and hold short) add to 0.996 mV at ss_hot and 1.124 mV at ff_hot. That leaves 1.121 and 0.993 mV for the preamp and the master together, against 2.391 and 2.213 mV, so their noise power must fall by 4.54 and 4.96 times. Both terms fell close to the square of the gain in the run with the 24-fin pair alone (gain 1.27 times, comparator power 0.60 times at ss_hot), so the preamp's gain must rise by 2.13 times at ss_hot (2.18 to 4.6) and 2.23 times at ff_hot (2.40 to 5.3). Near weak inversion the gain is gm/Id times the load drop, so the drop must roughly double, from 0.14 to about 0.28 V.

| Trial | Commit | Preamp loads | Preamp input pair | Master data pair | Master neutralization |
|---|---|---|---|---|---|
| Before | daaea20 | 4.7 kohm | 12 fins slvt | 8 fins lvt | 0.09 fF |
| 1 | bf2fa96 | 9.4 kohm | 12 fins slvt | 24 fins slvt | 0.27 fF |
| 2 | 702216a | 9.4 kohm | 24 fins slvt | 32 fins slvt | 0.36 fF |
| 3 | 1f3eb63 | 9.4 kohm | 24 fins lvt | 32 fins slvt | 0.36 fF |
| 4 | 18c0c61 | 9 kohm | 24 fins lvt | 32 fins slvt | 0.36 fF |

All loads and capacitors are times `res_scale` and `cap_scale`. The neutralization capacitors scale with the data pair's fins. The master's regeneration pair, clock devices and loads, and every device of the slave, are unchanged. The "before" runs at ss_cold, tt and ff_cold ran on a scratch copy of daaea20, and the hot-corner runs of trials 1 to 3 on the working tree that was then committed unchanged.

Noise bench, `signoff sim signoff/vibrad.toml noise --corner CORNER` (runs of 2026-12-22, 8 to 11 s of CPU each), in mV rms at the ADC input:

| Corner | Trial | Preamp gain | Master gain | Least k | Front end | Preamp reset | Preamp | Master latch | Total |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 2.759 | 1.444 | 0.904 | 0.600 | 0.675 | 1.376 | 0.903 | 1.891 |
| tt | 3 | 6.138 | 3.270 | 0.842 | 0.572 | 0.699 | 0.617 | 0.174 | 1.130 |
| tt | 4 | 5.961 | 3.306 | 0.844 | 0.573 | 0.698 | 0.623 | 0.179 | 1.135 |
| ss_cold | before | 3.003 | 1.483 | 0.911 | 0.508 | 0.567 | 1.135 | 0.709 | 1.551 |
| ss_cold | 1 | 5.355 | 2.905 | 0.900 | 0.502 | 0.570 | 0.720 | 0.195 | 1.082 |
| ss_cold | 3 | 6.866 | 3.501 | 0.852 | 0.486 | 0.586 | 0.508 | 0.132 | 0.944 |
| ss_cold | 4 | 6.633 | 3.547 | 0.854 | 0.486 | 0.585 | 0.515 | 0.136 | 0.949 |
| ss_hot | before | 2.177 | 1.191 | 0.916 | 0.619 | 0.739 | 1.850 | 1.514 | 2.590 |
| ss_hot | 1 | 3.507 | 2.167 | 0.909 | 0.615 | 0.742 | 1.233 | 0.482 | 1.656 |
| ss_hot | 2 | 3.891 | 2.433 | 0.877 | 0.594 | 0.755 | 0.963 | 0.381 | 1.434 |
| ss_hot | 3 | 4.663 | 2.498 | 0.872 | 0.595 | 0.757 | 0.858 | 0.316 | 1.351 |
| ss_hot | 4 | 4.548 | 2.525 | 0.873 | 0.595 | 0.757 | 0.866 | 0.322 | 1.358 |
| ff_cold | before | 3.291 | 1.713 | 0.889 | 0.594 | 0.634 | 1.086 | 0.612 | 1.534 |
| ff_cold | 3 | 7.463 | 4.112 | 0.808 | 0.560 | 0.665 | 0.477 | 0.114 | 1.021 |
| ff_cold | 4 | 7.241 | 4.143 | 0.810 | 0.561 | 0.664 | 0.482 | 0.117 | 1.023 |
| ff_hot | before | 2.397 | 1.335 | 0.896 | 0.710 | 0.826 | 1.788 | 1.304 | 2.482 |
| ff_hot | 1 | 3.279 | 2.508 | 0.888 | 0.703 | 0.829 | 1.282 | 0.472 | 1.767 |
| ff_hot | 2 | 3.211 | 2.848 | 0.851 | 0.674 | 0.847 | 1.074 | 0.424 | 1.607 |
| ff_hot | 3 | 4.814 | 2.874 | 0.837 | 0.676 | 0.854 | 0.846 | 0.286 | 1.435 |
| ff_hot | 4 | 4.791 | 2.895 | 0.838 | 0.677 | 0.854 | 0.843 | 0.286 | 1.434 |

The hold short gives 0.19 to 0.28 mV in every run. Trial 4's gain rises 2.09 times at ss_hot and 2.00 times at ff_hot, and the comparator's noise power falls 6.7 and 6.2 times, more than the gain alone gives. The 32-fin data pair doubles the master's own gain in track (1.19 to 2.53 at ss_hot), which takes the master's term down by a further factor, and its gates slow the preamp's outputs, which narrows the band of the preamp's own noise.

Each trial answered a question of the one before:

- Trial 1 placed the master's data pair at a quarter of the former density in slvt. Its gain reached only 3.5 at ss_hot, and the latch bench at ss_cold, -40 C (`signoff sim signoff/vibrad.toml latch --corner ss_cold --at temp=-40`) gave the master's clock pair 97.9 mV, under the 100 mV row.
- Trial 2 took the 24-fin pair and a 32-fin data pair. At ff_hot the slvt pair's sources sit at 0.292 V under drains at 0.398 V, so it has 0.11 V across it and leaves saturation, and the gain fell to 3.21.
- Trial 3 took the 24-fin pair in lvt, whose sources sit 55 mV lower (0.19 V across it at ff_hot in trial 4), and met 1.5 mV at every locked corner. Its lane at ss_hot stopped before training, see below.
- Trial 4 is trial 3 with 9 kohm loads, and is kept.

Read from the load resistor's noise density at the preamp output, as in the earlier attempts, the preamp's output time constant grows from 5.0 ps at ss_hot and 4.1 ps at ff_hot to 19.5 and 16.4 ps in trial 4 (18.5 to 20.1 ps at the cold corners and tt). It comes from the data pair's gates, not from an added capacitor. The preamp keeps e^(-125 ps/19.5 ps), 0.16 %, of its lag at the master's sampling edge, against 5.5 % in attempt 2. The master's own output time constant grows from 4.3 to 6.5 ps at ss_hot, against 28.5 ps in attempt 3.

The lane of trial 3 at ss_hot (`signoff sim signoff/vibrad.toml lane --corner ss_hot`, commit 1f3eb63) stopped in the model's pulse runs, with wire_cmp 1 and 2. The front end with its 28 preamps, whose gates float behind the coupling capacitors there, found no operating point: source stepping failed ("singular matrix" at `vref_cm`) and the transient operating point ended with "timestep too small" at the bias cell's `ncm`. On copies of that deck with only the preamp changed, the search converged with 9 and 10 kohm loads, with the lvt pair at 4.7 kohm and with the slvt pair at 9.4 kohm, and failed with a 20-fin lvt pair at 9.4 kohm and with gmin stepping allowed. It depends on the search path rather than on the preamp's state, so trial 4 takes 9 kohm, where the search converges at ss_hot.

Trial 4 in the other benches, each at commit 18c0c61 (`signoff sim signoff/vibrad.toml BENCH --corner CORNER`, the latch with `--at temp=-40` or `125`). The "before" column is the clean-clone CI run of commit d22189b, whose comparator cells are those of daaea20.

| Figure | Before (d22189b) | Trial 3 | Trial 4 |
|---|---|---|---|
| Master's clock pair in track, ss_cold at -40 and 125 C (mV) | 103.9, 129.8 | 118.8, 151.2 | 126.6, 160.2 |
| The same at tt, -40 and 125 C (mV) | | 131.2, 164.5 | 140.0, 174.5 |
| The same at ff_cold, -40 and 125 C (mV) | | 147.2, 179.6 | 157.0, 190.5 |
| Latch swing at ss_cold, -40 and 125 C (mVppd) | 773.0, 618.0 | 774.1, 622.0 | 774.1, 622.5 |
| Latch swing at tt and ff_cold, -40 and 125 C (mVppd) | | 857.1, 705.7, 924.0, 767.7 | 857.1, 706.4, 924.0, 768.8 |
| Resolve time at ss_hot, wire_cmp 1 and 2 (ps) | 362.7, 367.4 | 362.8, 367.5 | 362.8, 367.5 |
| Slave time at ss_hot, wire_cmp 1 and 2 (ps) | 41.6, 45.0 | 41.3, 42.5 | 41.3, 42.5 |
| Slave's least level in hold at ss_hot, wire_cmp 1 and 2 (mV) | 143.6, 155.0 | 182.0, 185.3 | 181.7, 184.9 |
| Preamp gain in the comparator bench at ss_hot, wire_cmp 1 | 2.16 (cells of 463bf02) | 4.21 to 4.25 | 4.10 to 4.13 |
| Resolve time at ss_cold, wire_cmp 1 and 2 (ps) | | not run | 349.6, 353.9 |
| Slave time at ss_cold, wire_cmp 1 and 2 (ps) | | not run | 18.5, 18.5 |
| Slave's least level in hold at ss_cold, wire_cmp 1 and 2 (mV) | | not run | 234.2, 238.8 |
| Preamp gain in the comparator bench at ss_cold, wire_cmp 1 | | not run | 5.65 to 5.90 |

Each comparator run took about 7 min of wall time and 13 min of CPU, and each latch run about 75 s.

Lane at ss_hot, trial 4 (`signoff sim signoff/vibrad.toml lane --corner ss_hot`, commit 18c0c61, 19 min of CPU in 7.9 min of wall time), wire_cmp 1 and 2:

| Figure | Before (d22189b, wire_cmp 1) | Trial 4, wire_cmp 1 | Trial 4, wire_cmp 2 |
|---|---|---|---|
| FS code, taps | 21, 1, 0 | 25, 1, 0 | 25, 1, 0 |
| Bit errors in 127 bits, window errors | 0, 0 | 0, 0 | 0, 0 |
| Decision errors | 0 | 0 | 0 |
| Lane margin, model margin (mV) | 107.7, 104.3 | 104.6, 100.7 | 103.3, 99.5 |
| Margin error | 3.27 % | 3.82 % | 3.83 % |
| Held rms error (mV) | 7.59 | 7.01 | 7.00 |
| Largest deviation of a threshold in use (mV) | | 0.80 | 0.89 |
| Energy (pJ/bit) | 1.459 | 1.485 | 1.491 |
| Model margin at 1.5 mV, at the bench's noise (mV) | | 63.98, 64.95 at 1.358 mV | 63.57, 64.65 at 1.341 mV |
| Timing margin (UI) | | 0.270 | 0.273 |

At code 25, 2 LSB is 82.3 mV against 86.2 mV for h0 less h1, so the outer thresholds no longer sit on the held values of a symbol that follows one of the other sign, and no decision fails. The energy difference to d22189b includes every change since that commit, and no current was added here.

The noise bench at the crossings (`signoff sim benches/crossed_corners.toml noise --corner CROSSING`, commit 18c0c61) gives 1.445 mV at `ff_hot_lv`, 1.024 at `ss_rc_fast_cold`, 1.487 at `ss_rc_fast_hot`, 0.961 at `ff_rc_slow_cold` and 1.345 at `ff_rc_slow_hot`. At `ss_cold_hv` both of its operating-point searches fail (source stepping ends on a singular matrix, and the repeated search with the slaves decided ends with "timestep too small"), where the cells of daaea20 converge and give 1.519 mV.

Trial 4 has these further costs:

- The mismatch draws keep the sigma of the 12-fin slvt pair, so the model's offsets err high for the 24-fin lvt pair.
- The preamp's linear range is set by its pair near weak inversion, not by the load, and the lane's thresholds in use still deviate by 0.80 and 0.89 mV at most. The sub-ADC and model benches were not run on these cells.
- The search for the front end's operating point converges at 9 kohm but not at 9.4 kohm, and fails at `ss_cold_hv`. The lane at the other corners was not run.

## Where the row stands

Trial 4 of attempt 4 is kept (commit 18c0c61, whose cells differ from the branch's head in comments only). The noise bench gives 0.95 to 1.43 mV at the five locked corners, under 1.5 mV, with the most at ff_hot, and the master's clock pair keeps 126.6 mV at ss_cold, -40 C. At ss_hot the comparator bench keeps its resolve time, slave time and slave hold, and the lane carries 127 bits with no error and no decision error.

The master then took the slave's hold, a 20-fin regeneration pair on an lvt hold tail, because it lost its decision in hold at slow devices, 0.665 V, 125 C with the low passives (note "Comparator: the slave loses its decision with low resistors at 125 C"). On those final cells (commit 167095d, one `signoff sim` a corner) the noise bench gives:

| Corner | Total |
|---|---|
| tt | 1.114 mV |
| ss_cold | 0.934 mV |
| ss_hot | 1.298 mV |
| ff_cold | 1.016 mV |
| ff_hot | 1.392 mV |

The bench's front-end operating point at ss, 0.735 V, -40 C with the high passives failed in both of its searches with these cells (at the bias cell's ncm under KLU). A third search now starts the bias cell at its own operating point and runs under sparse, and gives 0.942 mV there (commit 23a1a0b). The first two searches are unchanged, so every corner where they converge keeps its figure.

The reset term (0.76 mV at ss_hot, 0.85 mV at ff_hot before the master's hold changed) is now the larger part of the total. It falls only with larger coupling capacitors, which load the T/H's hold node. The clean-clone CI run gives the row at every corner, and the README names it.
