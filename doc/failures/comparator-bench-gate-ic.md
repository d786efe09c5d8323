# Comparator bench: gates held at the operating point pulled the ladder's taps

## What failed

The resolve deck of the one-pair preamp (now `benches/comparator.sp`) read the top reference as 36.9 mV at tt at code 27, where the ladder gives 131.6 mV, and its top cases ran about 87 mV from where the threshold lies. The deck sets each case's level from that reading, so its "2 mV beyond the threshold" was 2 mV beyond a threshold found by extrapolating two levels on the saturated side of the preamp.

## Cause

The deck held every preamp gate at 0.45 V with `.ic` while the operating point was found, so that the gates would not float down to the shunt's level. At the operating point the clocks sit at their crossing levels and the gate switches conduct, so the `.ic` held the taps too. The reference loops then needed more than the 1.37 ns before the first sample to recover: a run that read the top reference at 1.3 ns gave 80 mV.

## Fix

The comparator and latch benches give the gates only a starting guess at 0.45 V (`.nodeset`), which the operating point's iterations release, and hold only the latches decided. With the gates free the operating point converges at tt and the top reference reads 131.6 mV at the operating point and at 1.3 ns (runs of 2026-12-20 on a copy of the deck). With no guess at all, the latch bench's operating point failed at 125 C at tt, and with the guess it converged and gave the same swing as before (668.2 mVppd). The thresholds staircase, the model and the lane hold each gate at its own crossed tap, from the ladder's operating point at the run's code, which pulls no tap.
