Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic and reported only faults they could show. A second reading of the plan later added the cases R2-1 to R2-3, P1 was found while wiring the slice, and the review of the first lane added L1 to L9, that of the trained lane L10 to L20, and that of the signed corners L21 to L28. The table keeps each fault, its fix, and the test or run that covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Acquisition with the DFE off and an error of sign(y - 3 LSB d[n]) drives the first tap to its clamp at h1/h0 = 0.25, so the lane fails at every corner.
     - serious
     - Data-filtered sign-sign LMS. The FS loop pins each history's cluster on 3 LSB in turn and the taps follow from the four codes.
     - The logic bench: case dr1 (h1/h0 = 0.25 trains to taps 1 and 0) and the training cases on each corner's model.
   * - DR2
     - Tracking rescales the LSB under rounded taps, and at h1/h0 = 0.171 the FS code limit-cycles by 25 %.
     - serious
     - Tracking keeps the cluster chosen in acquisition on its threshold and re-rounds the taps only past a hysteresis band.
     - The logic bench's case dr2 (h1/h0 = 0.18, 10^5 words tracked, the code held at 21 to 22 and the taps never changed); the ramp rows (2x10^6 UI from -40 to 125 C and 0.735 to 0.665 V at tt, ss_hot and ff_hot, no PRBS error, margin at least 10 mV).
   * - DR3
     - A preamp gain of 3 to 5 needs gm/Id above the weak-inversion limit at 0.665 V and 125 C.
     - serious
     - The preamp output common mode is a designed interface level (at least 0.45 V at ss_cold, and enough for 100 mV across the master's clock device), so the gain is what the load drop allows. The one-pair preamp with a sampled reference puts its whole 4.7 kohm load on one pair at balance at every threshold, which gives 2.0 to 3.0.
     - The model bench prints the least preamp gain of its clocked staircase (preamp_gain_min), and the comparator bench prints the least and largest gain of its threshold cases and, at every corner, each draw's offsets (offset_mv_<draw>_adc<k>_th<j>, offset_worst_<draw>_mv), checked against the draw over the coupling ratio, with the 28 preamps' gain and coupling at code 0. doc/dnl_odds.md gives the DNL row's odds for the input structure. The latch_clock_vds row holds the master's clock device at both temperature ends.
   * - DR4
     - At I R = 125 mV a side the latch's gm R is about 0.4 and it does not regenerate.
     - serious
     - I R of at least 0.3 V a side at the fast corners, with the clock pair's V_DS checked at ss_cold.
     - The latch bench prints the loop gain and the clock pair's V_DS at both temperature ends beside latch_swing, at every corner.
   * - DR5
     - Capturing on the comparators' next sampling edge races the slave, which opens on that edge (hold margin about -15 ps).
     - serious
     - A CMOS retiming latch in cml2cmos holds each decision from t_s + 400 ps to t_s + 750 ps, and cap<k> captures at t_s + 625 ps.
     - The capture_window row (lane bench, samples 50 ps after each cap<k> edge, counts bits that change within 100 ps either side). The window ends 150 ps after the edge while the latch reopens 125 ps after it, so the latch's clock-to-out is set near 55 ps. The flow's hold rows (flow_hold_slow and flow_hold_fast, with the sub-ADC inputs 125 ps at the least after their own clocks) hold 0.041 and 0.020 ns in the clean-clone CI run of commit 0137898.
   * - DR6
     - A 100 nF coupling capacitor stores the first bit's level for 80,000 UI and shifts the eye for the whole run.
     - serious
     - The bench couples DC with the transmitter's common mode at vcm_in.
     - pad_offset: the pads' differential offset over the 127 UI in which the compared bits pass them, less the same data through the channel into a DC-coupled load, so that a stored charge would show (L15). A netlist test checks that each pad reaches its gate of the CTLE's input pair through resistors alone, and planted series capacitors fail it.
   * - DR7
     - With LSB = h0/3 and 100 mV of h0 the ISI line leaves 9 mV against the 15 mV row.
     - serious
     - h0 of at least 120 mV at the ADC input, rounding at most 0.2 h0, residual ISI at most 0.15 h0, CTLE zero near 0.6 to 0.7 GHz.
     - The model bench prints h0, rounding, residual ISI, offset and the noise term at every corner, and the eq_margin row holds the margin.
   * - DR8
     - The first CPU budget (250 CPU-minutes) does not fit 30 minutes on 8 cores.
     - serious
     - One deck per draw, one threshold set for the ramp, a lane preamble as long as the channel's memory.
     - The lane bench prints its CPU time (cpu_s), model, training and thresholds in use included, and `.ci/run` prints it per corner: 16.4 to 20.4 minutes in the clean-clone CI run of commit 2f85207, and the model bench 7.7 to 9.7, against the plan's 8 and 3. That run took 40.9 minutes on 8 cores, over the 30 minutes planned (L16). With the sub-ADC bench (20.6 to 22.5 CPU-minutes a corner), the comparator's draws and three circuit faults, the clean-clone run of commit ab0ba8d took 73.6 minutes (lanes 19.2 to 22.5 CPU-minutes, model bench 8.0 to 10.0). With the flow and the ramp, the clean-clone run of commit 785d548 took 89.1 minutes and about 658 CPU-minutes (lanes 15.7 to 18.4 CPU-minutes, model bench 6.6 to 8.8, ramp 15.0 to 15.6 a process, flow 104.3), and `.ci/run` prints every run's CPU and wall time. With the model bench's own noise analysis, the clean-clone run of commit 0137898 took 86.3 minutes and about 648 CPU-minutes (lanes 16.8 to 20.2, model bench 6.6 to 9.2, ramp 15.2 to 15.7 a process, flow 102.5).
   * - DR9
     - At ss the pads see 856 mVppd at DC against a 700 mVppd compression point.
     - minor
     - 1 dB compression at 900 mVppd or more at ss_cold.
     - The ctle bench prints p1db_mvppd at every corner.
   * - DR10
     - The ladder's range was misstated as +-175 mV.
     - minor
     - Thresholds at +-3 LSB, +-150 mV at 400 mVppd.
     - The ladder bench and the lane's full-scale sweep (lsb per code).
   * - DR11
     - The ramp could not count 2x10^6 bits if acquisition fell inside its window.
     - minor
     - Acquire and lock at the start conditions before the ramp.
     - The ramp_bits row (at least 2x10^6 bits counted by the logic after lock at the start conditions).
   * - DR12
     - The T/H's CMOS clock lags the latches' CML clock and shortens the 125 ps settling window.
     - minor
     - Both clock paths' delays come from block simulations.
     - The model bench takes each phase's CMOS clock delay and its skew to the latch clock from the sampler run and prints them (skew_phase0_ps to skew_phase3_ps), and the cursors are sampled at each T/H's own instant.
   * - R2-1
     - At ss_cold a 900 mVppd DC input with vcm_in = 0.50 V puts the CTLE gates at 0.725 and 0.275 V, and no vcm_in keeps both sides in saturation.
     - serious
     - The termination is tapped and feeds the CTLE an attenuated copy of the pad signal at vcm_in, flat far beyond 4 GHz. rx_term gains the ports tapp and tapn.
     - The ctle bench (p1db_mvppd at ss_cold, from the pads).
   * - R2-2
     - A drift ramp that re-optimises the sampling phase at each point hides the delay drift of the CTLE and clock paths.
     - serious
     - The ramp holds the phase chosen at acquisition and interpolates the absolute signal and clock delays.
     - The ramp bench, whose held phase moves only with T/H 0's clock delay and aperture while the pulse and its delay are interpolated between the three points.
   * - R2-3
     - A +-2 mV decision right after a full-scale opposite sample sees the previous sample's residue, which a steady +-2 mV bench never shows.
     - serious
     - The comparator bench precedes each +-2 mV sample with a full-scale opposite one.
     - The comparator bench (resolve_ps), the stimulus of the comparator_resolve rows.
   * - P1
     - The plan says that clock buffer k drives cap<k-1>, while its timing table puts the capture of sub-ADC k on the rising CMOS edge of phase k, which is buffer k's own clock.
     - minor
     - cap<k> is buffer k's CMOS clock, as in the timing table.
     - The lane bench captures on cap<k> and the capture_window row.
   * - L1
     - At ss_hot the master reopens on an opposite full-scale input at t_s + 250 ps while the slave's track tail is still half on, and the slave follows it and loses its decision (20 of 40 codes of sub-ADC 0 wrong). The comparator bench held its input until t_s + 362 ps and never showed it.
     - serious
     - The latch's regeneration pair grew from 8 to 12 fins, half as large again as the data pair, so the slave holds through the crossing. The comparator bench's held value now ends at t_s + 125 ps and an opposite full-scale input follows.
     - comparator_resolve and comparator_resolve_wire2x with the new stimulus (302 to 361 ps over the corners, 304 to 365 ps with doubled wire, on the one-pair preamp in the clean-clone CI run), and the lane at ss_hot (0 errors, 0 decision errors in 127 bits).
   * - L2
     - The latch and comparator benches took an ideal 40 uA bias and ideal +-150 mV clocks, so their rows were met on conditions that the slice does not have.
     - serious
     - Both benches take their bias from the bias cell, their clocks from bench phases through clkbuf, the input from the T/H at the CTLE's common mode, and the references from the ladder. Each bench has two sub-ADCs and two T/Hs, wired so that each of its two buffers carries a T/H, seven latch pairs with their converters and seven preamp resets, as in the slice.
     - The latch and comparator benches (latch_swing, comparator_resolve).
   * - L3
     - The held T/H voltages agreed with the model within 3 % at ss_hot while 30 of 127 bits were wrong, so the agreement row cannot see the comparators.
     - serious
     - The lane counts captured thermometer bits that disagree with the held voltage against the threshold and draw A's shift beyond 2 mV of overdrive.
     - The project row decision_errors (lane bench, every corner).
   * - L4
     - The old pulse estimate had not settled (the level before the probe moved 21 mV over 30 UI), so superposition missed the held voltages by 17.6 mV rms at tt.
     - serious
     - The pulse is half the difference of two runs with the same history and the probe flipped, and the tail past the listed cursors is one lump.
     - model_agreement (lane bench, every corner).
   * - L5
     - The logic bench's 80 % reference included codes that no loop can hold, so a correct loop read 72 % at ff_hot.
     - serious
     - The reference is the best eye over the codes that put one history's cluster on a whole-LSB threshold, with every tap pair.
     - The logic bench's training cases on the five corners' models.
   * - L6
     - At ff_hot the 56 latches start at the clocks' crossing level, half on and bistable, and the lane's operating point does not converge.
     - serious
     - Every master and slave latch is held decided by .ic while the operating point is found, and released when the transient starts. With the one-pair preamp each gate is held at its own crossed tap the same way, from the ladder's operating point at the run's code.
     - prbs_corners at ff_hot (lane bench).
   * - L7
     - The ladder's LSB per code fell 13 % from code 8 to 63, so the acquisition codes misread h1/h0.
     - minor
     - Each DAC reference is held at its own end tap's voltage by an amplifier, and the reference currents are cascoded. The NMOS reference's source ran in triode at ss_hot and now mirrors a vbn current through saturated self-cascodes, and each reference drain has a damping RC to its end tap.
     - The project row ladder_linearity (model bench, every corner) and the ladder bench (linearity, reference drift, each loop's phase margin, settling after a code step). The model bench gave 0.26 to 0.75 % over the five corners before the last CI run.
   * - L8
     - The phase search left out jitter, and the best deterministic phase sits where the eye slope is 2 mV/ps.
     - minor
     - The model chooses the phase on the statistical margin, with the jitter term.
     - The model bench (phase_ps, slope_mv_per_ps, noise_term_mv).
   * - L9
     - With two preamp pairs at equal transconductance each threshold moves by dvt_in + dvt_ref, and draw C gives a DNL of 0.62 LSB against +-0.6 LSB.
     - serious
     - After two recorded attempts that failed (a reference pair at 0.71 of the input pair's transconductance left the ladder no headroom above code 43 to 47; a degenerated differential-difference preamp had a gain of 0.46 to 0.59), the third is in the slice: one input pair whose gates take the held input through 20 fF coupling capacitors, with a reset while the T/H still holds and the master has latched (hold nodes shorted, gates tied to the crossed taps). Each comparator carries one draw. The comparator, sub-ADC and slice carry phase k's CMOS clock to the preamps, and the model takes its thresholds from a clocked staircase.
     - subadc_dnl (sub-ADC bench: draws A to C on four sub-ADCs behind their T/Hs and clock buffers on the shared ladder, at the code nearest 400 mVppd): 0.378 to 0.387 LSB over the five corners in the clean-clone CI run of commit 605d6a8, always draw A, sub-ADC 1, thresholds 2 to 3. doc/dnl_odds.md gives the row's odds for the input structure (about one draw in 180 fails). The lane, comparator and latch rows on the new preamp (CI).
   * - L10
     - The bias set 0.357 vdd over 6.25 kohm x res_scale, so its density followed the supply and the resistors (8 to 12 uA a fin), and the ss_cold master latch's clock device had 99.2 mV at -40 C, under 0.1 V.
     - serious
     - The reference current is 0.63 of an lvt diode's gate voltage over Rref, with the diode fed from vdd (its start-up). It holds 0.84 to 0.95 of the rvt's peak-fT density at every corner, flat over temperature and within 3.5 % over supply. No element of the kit gives an absolute current per fin (every resistor follows res_scale and a MOS reference follows the process), so the density follows the peak, which moves from 9.6 (ss) to 12.9 uA a fin (ff); signoff/pending keeps that as bias-density. vref_cm comes from the divider, and the preamp loads went to 4.7 kohm for the clock device's headroom.
     - The project row latch_clock_vds (latch bench, at least 100 mV at both temperature ends: 102.8 mV at ss and -40 C), the bias bench's density against the fT bench's peak (doc/plots/ft_density.png), and every row re-run on the new bias in the clean-clone CI run.
   * - L11
     - Both margins of model_agreement used the model's thresholds, and the held levels came no nearer than 20 to 54 mV to the thresholds in use, so a comparator tens of millivolts off changed nothing.
     - serious
     - The lane measures its thresholds in use on a short clocked staircase at the trained code with draw A (the in_use run) and takes its margin against them. The model keeps its own.
     - model_agreement; the lane prints each threshold in use beside the model's and the worst deviation (0.49 mV at tt); a test shifts one threshold in use by 40 mV and sees the lane's margin move by 40 mV, and by nothing for an unused one.
   * - L12
     - Tracking re-rounded the taps against h1 and h2 from acquisition, so a loop acquired at ff_cold ended at ff_hot with 27.1 mV of rounding against 1.9 mV for a fresh training.
     - serious
     - In LOCKED the loop pins each other cluster in turn, with the DFE on and every word decided, at a level whose rounding stays within h0/2, and re-chooses cluster, level and taps from the fresh clusters.
     - The logic bench's cases drift_ff and drift_ss (10^5 words from the cold to the hot case, 0 PRBS errors, ending at the fresh training's taps with the code within one step); the ramp rows.
   * - L13
     - The load strobe into cap[1] came from the divider on cap[0] with 125 ps, against 120 to 155 ps of slow-corner flop, gate and setup.
     - serious
     - Each capture domain divides its own clock for its load strobe, the domains leave reset through a relay whose paths have at least 250 ps (cap[1] one edge after the others, its divider one count on), and word_clk is a flop of its own.
     - The logic bench's case reset_release (the first words after release at ten instants across a word); a copy with cap[1]'s release one edge late and its divider unchanged fails it. The flow rows time every path between the capture domains at both library corners.
   * - L14
     - The comparator bench resolved thresholds 0 and +3 LSB of one sub-ADC, while the row reads every threshold.
     - serious
     - The bench runs all seven thresholds in both signs on four sub-ADCs, each behind its own T/H and clock buffer, each case after an opposite full-scale sample and held until t_s + 125 ps, and prints the worst and its threshold.
     - comparator_resolve and comparator_resolve_wire2x (worst_threshold, worst_adc): 304.1 to 362.7 ps over the corners, and 367.4 ps at ss_hot with doubled wire, in the clean-clone CI run.
   * - L15
     - The staircase's wrong-decision count compared the preamp output's sign with a threshold found from that output, and pad_offset was read at the idle level into a symmetric receiver, so both were 0 by construction.
     - serious
     - The staircase counts the latches' captured decisions, read as the lane reads them, against the held level and each threshold. pad_offset is taken under the compared data, less the same data into a DC-coupled load.
     - Tests with a known answer: one flipped capture counts 1 and an inverted record counts every decided sample; a stored offset of +3 or -2 mV is read back; planted series capacitors fail the netlist test.
   * - L16
     - CI took 40.1 minutes and 252 CPU-minutes before the sub-ADC bench, the circuit faults, the ramp and the flow.
     - serious
     - The model's staircase went from 20 levels to 14, the front-end runs without clocks step their sources, the sampler runs 2.6 ns and one pulse run steps at 10 ps; the lane's transmitter starts as soon as its first symbol meets running clocks, and its preamble is the channel's memory. The comparator bench's thresholds and resolve runs were cut to fit seven thresholds. In a second round the ladder's reference codes run first and the 64 codes beside the staircase, which has no quiet period; the comparator bench aims its falling cases from their own samples, so one resolve run lands every case at most corners, caps its step at 4 ps and starts its cases a period earlier; the latch bench solves with KLU.
     - Each bench's CPU or wall time and the whole run's wall time in the README's run table. Not met after three recorded attempts: the clean-clone CI runs took 46.6 minutes (commit 6c49a36), 45.2 minutes (commit d22189b) and 40.9 minutes (commit 2f85207). In the last the model bench took 7.7 to 9.7 CPU-minutes (target 4), the lane 16.4 to 20.4 (target 14), the comparator bench 7.1 to 10.4 minutes a run (target 8) and the latch 2.2 to 3.2. The benches take about 294 CPU-minutes against about 215 that 30 minutes allow, 92 % of the transient time is device evaluation, and a step cap over 5 ps stops after a clock crossing, so the run stays in signoff/pending as ci-time (failure note on the CI time).
   * - L17
     - The slice's own noise was never compared with the 1.5 mV that the error-rate estimates assume.
     - minor
     - The noise bench sums the front end's .noise at a tracking T/H, the reset kT/C and the preamp and master latch noise of the least-coupled comparator.
     - The project row adc_noise at every corner: 0.934 (ss_cold) to 1.392 mV (ff_hot) in the clean-clone replica of CI on commit 0ff73bb, met. Three recorded design attempts with capacitors failed in the lane (note Noise at the ADC input); the fourth raises the preamp's gain through 9 kohm loads and a 24-fin lvt pair, with the master in a cell of its own whose 32-fin slvt data pair takes the lower output level and keeps 133.0 mV across its clock device at ss, -40 C. The slice's own noise was 1.53 to 2.59 mV before (clean-clone CI run of commit 0137898).
   * - L18
     - The clock buffer's coupling capacitors had no plate parasitics, so the preamp's reset started 8 ps later than with them at ff_cold.
     - minor
     - Every coupling capacitor has 10 % bottom plate on its driving side and 2 % top plate on its driven side. The bottom plate stretched the latch clock's crossing to 33 ps at ss_hot, and the slave lost its decision, so the CML stage now runs 1.2 mA into 375 ohm through 100 fF, which gives a 12 to 15 ps crossing.
     - The comparator bench prints when each preamp's reset starts after its sampling edge (reset_after_edge_ps, 19.9 ps or more, least at ff_cold); the comparator and lane rows.
   * - L19
     - The lane decided bits without the RTL's bubble correction.
     - minor
     - The lane's decision applies the decoder's three-input majority and starts from the DFE's state after reset.
     - A test runs vibrad_decoder and vibrad_dfe in Icarus on 384 bubbled codes at six tap settings and compares every decision with the lane's.
   * - L20
     - Records no longer described the slice: the DNL figures ran behind an earlier T/H, the eye and training plots predated the one-pair preamp, three tests could not fail and a failure note named files that were gone.
     - minor
     - Each citation says what was run, the plots are regenerated from named runs (make eye-plot, make training-plot), the tests fail on a wrong answer, and the note names the commit where the prototypes last stood.
     - The sub-ADC bench (subadc_dnl: 0.378 to 0.387 LSB over the five corners, clean-clone CI run of commit 605d6a8).
   * - L21
     - While tracking measured another cluster the slice carried data at that cluster's code with the taps held in LSB, and the guard of h0/2 admitted settings with no margin left (-0.4 mV at ff_hot); the logic bench's tracking case was home in 177 of about 1,560 polls.
     - serious
     - The guard admits a rounding of at most h0/4 (GuardLog2 = 2), and ROUND_SPACING (16384 words by default) keeps the loop home between rounds. The model bench takes its margin over the home setting and every setting that tracking may pin.
     - The project row track_margin (model.track_margin_mv, at least 15 mV at every corner); the logic bench's noise_tracking_ff_hot case (2.5 mV rms of seeded noise, ten rounds, no PRBS error) and the home share recorded by the tracking and drift cases; the ramp's margin at the setting held at each instant.
   * - L22
     - The CI's CPU record was stale, and the ramp at the model build's cost would have pushed CI towards its hard limit.
     - serious
     - The ramp runs only what it reads (one thresholds staircase, the pulse, clock paths and ladder at three points), the latch's repeated runs went (L26), and CI prints every run's CPU and wall time (benches/run_table.py).
     - The README's run table and the datasheet's, from the clean-clone CI run of commit 0137898: 86.3 minutes on 8 cores (spec check 66.5, fault checks 18.1), about 648 CPU-minutes, the flow 102.5 and the ramp 46.6 of them, and the latch six runs (89.1 minutes and about 658 CPU-minutes for commit 785d548). The ramp took 15.2 to 15.7 CPU-minutes a process there against the plan's 15 (10.7 to 14.2 on a lighter machine), which stays in signoff/pending as ramp-cpu, an aim. The clean-clone replica of CI on commit 0ff73bb took 52.0 minutes on 8 cores of a faster machine (spec check 38.3, fault checks 13.0) and about 408 CPU-minutes, the ramp 8.4 to 8.6 CPU-minutes a process.
   * - L23
     - The PRBS checker stopped counting when it lost sync, so a link that dropped sync read as clean between two reads.
     - minor
     - A sticky sync-loss flag (STATUS bit 9) and a saturating count of losses (SYNC_LOSSES), cleared with the error and bit counts.
     - The logic bench's cases sync_loss_prbs7 and sync_loss_prbs31 (polarity swapped after lock: flag set, one loss counted, both held after the swap back and cleared by clear_counts).
   * - L24
     - cap[1] left reset from the first stage of the cap[0] synchroniser, which had 375 ps to resolve against 500 ps for the second stage.
     - minor
     - Only the second stage reads the first. cap[1] takes the second stage through a flop on cap[2] (250 ps, then 375 ps) and leaves reset one edge after the others, with its divider one count on.
     - The logic bench's case reset_release at ten release instants, two of them 1 ps either side of a cap[0] edge; doc/logic.md's reset release section read against vibrad_capture_reset. Icarus does not model a flop that resolves late, so no case shows the fault itself.
   * - L25
     - comparator_resolve is set by the retiming latch, so a slave that decides late or holds weakly does not move it.
     - minor
     - Project rows on the comparator bench's slave_ps (at most 125 ps, one UI) and slave_hold_mv (at least 100 mV), at every corner and with doubled wire loads.
     - The project rows slave_time, slave_time_wire2x, slave_hold and slave_hold_wire2x, at the comparator bench's ten CI runs: in the clean-clone CI run of commit 0137898 the slave took 13.8 to 42.4 ps (46.4 ps with doubled wire loads) and held 144.3 to 304.1 mV (155.6 to 310.6 mV), worst at ss_hot.
   * - L26
     - Four of the ten latch runs repeated others, since ss_cold at 125 C is ss_hot.
     - minor
     - latch_swing and latch_clock_vds run at tt, ss_cold and ff_cold, each at both temperature ends.
     - The latch rows, six runs in CI.
   * - L27
     - With the degeneration capacitor ten times too large the ss_cold model bench stopped untrained, so the fault was a miss, and the halved capacitor was caught by 1.2 mV at one corner.
     - minor
     - When training does not lock, the model bench prints every figure at the code and taps where it stopped and trained = 0, held by the project row trained (at least 1), and the lane refuses to run on such a setting. A bathtub closed at the sampling phase reads as a timing margin of 0.
     - The project row trained at every corner, and sign-off's fault check on both capacitor patches. With the ten-times capacitor the ss_cold model bench now ends with trained = 0 at code 63 (DAC at a limit), eq_margin -127.19 mV, and at tt it locks with eq_margin 6.18 mV (runs of commit c4c33d2 with the patch applied), so the fault is judged at every corner. In the clean-clone CI run of commit 0137898 trained is 1 at every corner, and sign-off's fault check catches both capacitor faults on eq_margin: the ten-times capacitor at tt (6.18 mV), ss_cold (-127.19 mV, trained 0) and ss_hot (7.42 mV), the halved one at ff_hot (13.81 mV).
   * - L28
     - The error-rate estimates assume 1.5 mV rms at the ADC input, and the noise bench measures 1.53 to 2.59 mV.
     - minor
     - The model bench runs its own noise analysis (the noise bench's decks, in its own folder) and prints noise_mv and noise_margin_mv, the margin at 1e-12 with that noise and 0.8 ps rms jitter, beside margin_mv at 1.5 mV, and writes both bathtubs to bathtub.csv.
     - The project row noise_margin (at least 15 mV) at every corner: 75.51 (tt), 97.28, 59.33, 74.16 and 42.67 mV (ff_hot) at 1.89, 1.55, 2.59, 1.53 and 2.48 mV rms in the clean-clone CI run of commit 0137898, the same as in runs of commits d9b3d81 and c4c33d2; the datasheet's error-rate table and doc/plots/bathtub.png; the same row in the crossed corners' configuration, 12.05 mV at 3.23 mV rms with slow devices, 0.665 V, 125 C and the low passives (pending as crossed-noise-margin with that crossing's CTLE peaking) and 37.5 to 100.5 mV at the other five crossings (note Crossed corners). In the clean-clone replica of CI on commit 0ff73bb noise_margin is 79.02 (tt), 92.42, 63.76, 72.81 and 53.03 mV (ff_hot) at 1.11, 0.93, 1.30, 1.02 and 1.39 mV rms, and 39.16 mV at 1.39 mV rms at the slow, hot, low-passive crossing (make crossed on commit 23a1a0b), where it was 12.05 mV before.
