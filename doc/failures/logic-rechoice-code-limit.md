# Logic: a re-choice at the top code

In LOCKED the tracker re-chooses cluster, level and taps from the clusters that a round has measured, and moves to a new setting in two guarded steps (Receiver logic, section Tracking). The search was that of acquisition, which admits any code from `CodeMin` to `CodeMax`, while the guards admit only codes strictly inside them. A guard judges the intermediate setting of a change and never the final one. When the search found a setting at code 63 whose taps equalled the taps in use, the move with the old taps failed its guard on the code rule alone, the taps step then passed at the old cluster and level, and the loop moved to the new cluster and level at code 63. The next drift step held the code there, and the sequencer failed with DAC at a limit after LIMIT_TIMEOUT words. The design review (L29) found the case on clusters 773, 764, 267 and 258 (h0 128.9, h1 63.2, h2 1.1 steps) with the loop home on cluster 2, level 2, taps 1 and 0 at code 32. It needs h1/h0 near 0.5, and no committed case has more than 0.3.

## Reproduction

The logic bench's `rechoice_at_code_limit` case trains on a synthetic pulse (h0 195 mV, h1 63 mV, no h2), which gives cluster 2 on 2 LSB with taps 1 and 0. It lets the first round end, holds further rounds off and moves the cursors over 40,000 words until clusters 0 and 1 sit on 3 LSB at code 62.7 and clusters 2 and 3 at 105 mV (h1/h0 0.48). One round runs there, and the cursors then move clusters 0 and 1 past 3 LSB at code 63 over 20,000 words. The case fails when the code stays at 63 for more than 256 words, when the home code reaches 63, when the sequencer leaves LOCKED or on a PRBS error.

On a scratch copy of commit daaea20 with the case of commit 877d5c9 added, the round at the hold re-chose cluster 0 on level 3 with taps 1 and 0, whose code is 63. The home code reached 63, the code then stayed there for 4114 words and the sequencer failed with DAC at a limit 69,446 words into the ramps (`benches/logic.py rechoice_at_code_limit`, 28 s of CPU).

## Fix

The re-choice's search now admits only codes strictly inside the limits, as the measurement plans and the guards do, so the final setting of every change meets the code rule before the loop moves. It is the fourth mode of `vibrad_tap_select`, which enumerates cluster, level and taps exactly as the choice of acquisition does. Acquisition may still choose a limit code. A setting that the loop cannot hold there fails in TRACK, before the link is up, with its cause in FAIL_CAUSE.

On commit 877d5c9 the same case stays in LOCKED with no PRBS error. The best setting strictly inside the limits at the hold is cluster 2 on 3 LSB with taps 3 and 0, and both guard orders refuse it (a rounding of about 60 mV against h0 / 4 of 50 mV), so the setting stays on cluster 2, level 2, taps 1 and 0. The code touches 63 only while the round measures clusters 0 and 1 on 3 LSB at code 62.7, where the loop's dither steps onto it, 11 times for at most 78 words.

## Still open

A measurement plan is made from the cluster values stored in an earlier round. Where a cluster has drifted past code 63 since that round, the plan can still send the loop to it, and the loop can then sit at code 63 until its time-out and fail the link on LIMIT_TIMEOUT. The `rechoice_at_code_limit` case finishes its round before the last drift, so it does not reach this path, and no case of the logic bench covers it. It was found by reading `vibrad_tracker` while the fix above was made, and it is not mended.
