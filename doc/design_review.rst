Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic and reported only faults they could show. A second reading of the plan later added the cases R2-1 to R2-3, and P1 was found while wiring the slice. The table keeps each fault, its fix, and the test or run that covers it. "Not yet built" names the part that will cover it.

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
     - Not yet built: the logic bench cases at h1/h0 = 0.25 and at each corner's model.
   * - DR2
     - Tracking rescales the LSB under rounded taps, and at h1/h0 = 0.171 the FS code limit-cycles by 25 %.
     - serious
     - Tracking keeps the cluster chosen in acquisition on its threshold and re-rounds the taps only past a hysteresis band.
     - Not yet built: a logic bench case at h1/h0 between 1/6 and 1/5 over 10^5 words, and the ramp rows.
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
     - The lane bench prints h0 and the taps from its pulse estimate. The model bench and the eq_margin row are not yet built.
   * - DR8
     - The first CPU budget (250 CPU-minutes) does not fit 30 minutes on 8 cores.
     - serious
     - One deck per draw, one threshold set for the ramp, a lane preamble as long as the channel's memory.
     - The lane bench prints its CPU time (cpu_s), 6.2 to 7.9 minutes at tt over the runs made. A whole `.ci/run` took 9 to 11 minutes on 8 cores over three runs.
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
     - The lane bench prints each phase's skew (skew_phase0_ps to skew_phase3_ps). The model's use of it is not yet built.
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
