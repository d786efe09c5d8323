Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic and reported only faults they could show. A second reading of the plan later added the cases R2-1 to R2-3, P1 was found while wiring the slice, and the review of the first lane added L1 to L9. The table keeps each fault, its fix, and the test or run that covers it. "Not yet built" names the part that will cover it.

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
     - The logic bench's case dr2 (h1/h0 = 0.18, 10^5 words tracked, the code held at 21 to 22 and the taps never changed). The ramp rows are not yet built.
   * - DR3
     - A preamp gain of 3 to 5 needs gm/Id above the weak-inversion limit at 0.665 V and 125 C.
     - serious
     - The preamp output common mode is a designed interface level (at least 0.45 V at ss_cold) and its gain is about 1.5.
     - The comparator bench prints the preamp gain (1.48 at tt). Each preamp pair compares one input with the reference of the same sign, so both stay near balance at every threshold. Per-draw offsets and the subadc_dnl row are not yet built.
   * - DR4
     - At I R = 125 mV a side the latch's gm R is about 0.4 and it does not regenerate.
     - serious
     - I R of at least 0.3 V a side at the fast corners, with the clock pair's V_DS checked at ss_cold.
     - The latch bench prints the loop gain and the clock pair's V_DS at both temperature ends beside latch_swing, at every corner.
   * - DR5
     - Capturing on the comparators' next sampling edge races the slave, which opens on that edge (hold margin about -15 ps).
     - serious
     - A CMOS retiming latch in cml2cmos holds each decision from t_s + 400 ps to t_s + 750 ps, and cap<k> captures at t_s + 625 ps.
     - The capture_window row (lane bench, samples 50 ps after each cap<k> edge, counts bits that change within 100 ps either side). The window ends 150 ps after the edge while the latch reopens 125 ps after it, so the latch's clock-to-out is set near 55 ps. The flow's hold rows are not yet built.
   * - DR6
     - A 100 nF coupling capacitor stores the first bit's level for 80,000 UI and shifts the eye for the whole run.
     - serious
     - The bench couples DC with the transmitter's common mode at vcm_in.
     - The lane bench prints the pads' differential offset at the start (pad_offset_mv).
   * - DR7
     - With LSB = h0/3 and 100 mV of h0 the ISI line leaves 9 mV against the 15 mV row.
     - serious
     - h0 of at least 120 mV at the ADC input, rounding at most 0.2 h0, residual ISI at most 0.15 h0, CTLE zero near 0.6 to 0.7 GHz.
     - The model bench prints h0, rounding, residual ISI, offset and the noise term at every corner, and the eq_margin row holds the margin.
   * - DR8
     - The first CPU budget (250 CPU-minutes) does not fit 30 minutes on 8 cores.
     - serious
     - One deck per draw, one threshold set for the ramp, a lane preamble as long as the channel's memory.
     - The lane bench prints its CPU time (cpu_s), model and training included: 8.2 to 10.0 minutes a corner in the last CI run, against the plan's 8, and the model bench 3.4 to 4.9 minutes against 3. `.ci/run` prints the lane's CPU time per corner, and the whole run took 27.4 minutes on 8 cores.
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
     - Not yet built: the ramp_bits row.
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
     - Not yet built: the ramp bench. Listed in signoff/pending.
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
     - The thresholds bench of the input structure (thresholds_sampled, draws A to C through four T/Hs and clock buffers on the ladder): 0.34 to 0.40 LSB at all five corners, runs of 2026-12-20 behind the T/H's earlier sizing (8-fin switch, 15 fF); on the T/H as built only tt with draw A was rerun (0.382 LSB). The subadc_dnl row stays listed until the sub-ADC bench is built. The lane, comparator and latch rows on the new preamp (CI).
