# Comparator bench: the draws' run stopped at ff_cold with an 8 ps step

## What failed

The comparator bench's run of draws A to C (ladder at code 0, each draw altered into the preamps' input devices during a reset) first capped its time step at 8 ps, where the threshold and resolve runs take 4 ps. At tt the section alone took about 13 % less CPU than at 4 ps, and the offsets moved by under 0.01 mV. At ff_cold (wire_cmp = 1, commit 8211d31) the run stopped at 112 ps with "Timestep too small" at the bias cell's `xbias.ncm`. The bench then withheld the offsets as it should, but sign-off found "tran simulation(s) aborted" in the log and dropped every figure of the run, so comparator_resolve read as not measured although the resolve run had given 304.6 ps. A 16 ps cap had already stopped early at tt.

## Cause

The bias cell's start-up needs a smaller step than 8 ps at ff_cold, as the model's thresholds run at 10 ps did at tt. Any abort in the deck's log costs the whole run's figures, not only the section that aborted.

## Fix

The draws' run takes the same 4 ps cap as the other runs. It then ran to its end at all five corners (commit 15bed33), and at tt the bench costs about 1.5 CPU-minutes more than the unchanged deck (DNL odds of the preamp's input structure, section Runs).

## A second finding on the way

The first sequence read the nominal thresholds from the first two samples after the warm-up and the draws after them. At ss_hot every offset of sub-ADCs 0 and 1 came out 0.12 to 0.27 mV off the draw over the coupling ratio, in every draw, against 0.06 mV at tt. The first samples at ss_hot keep more of the sample before than later ones do (the bench's first rising thresholds of sub-ADCs 0 and 1 read 7.4 to 7.8 mV below the falling ones at ss_cold and ss_hot, after the low full scale). The run now starts with a warm-up at zero, takes draws A and B at zero right after it, and places the two nominal samples (−10 and +10 mV) late and around draw C, which brought the worst disagreement at ss_hot to 0.12 mV and at every corner to 0.14 mV or less.
