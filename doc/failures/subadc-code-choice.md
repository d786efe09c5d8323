# Sub-ADC bench: the fixed gain chose code 25 at ff_cold

## What failed

The sub-ADC bench chooses its ladder code before any clocked run, from the ladder's DC step and a fixed gain from the T/H input to the preamp's gates, so that finding the code costs no second staircase. With a gain of 0.88 it ran ff_cold at code 25, where the measured full scale at the T/H input was 410.9 mVppd. Code 24 gives about 395 mVppd and is nearer 400. The DNL at code 25 was 0.368 LSB against 0.383 LSB at code 24, because the LSB is 4 % larger.

## Cause

The bench measures the coupling ratio (0.876 to 0.903 over the corners) and the held gain (0.966 to 0.991), and their product runs from 0.868 at ff_hot and ff_cold to 0.879 at tt. At ff_cold the boundary between codes 24 and 25 lies at a gain of 0.877, so 0.88 fell on the wrong side. The ladder steps of the five corners (the bench's DC runs, commit 94d5ce4) choose the nearest code at every corner for any gain from 0.872 to 0.877.

## Fix

The gain is now 0.875. The bench prints the code that its own measured gains choose and `code_off`, the distance between the two, and a project row (`subadc_code`) holds `code_off` at 0, so that a design change that moves the gain shows as a failed row and not as a DNL at the wrong full scale. At ff_cold at code 24 (commit 85c6861) `code_off` is 0, the full scale 395.3 mVppd and the DNL 0.383 LSB.

## The 24-fin preamp pair

With the preamp's 24-fin lvt pair (fourth attempt of "Noise at the ADC input") the coupling ratio fell to 0.820 to 0.869, and the sub-ADC bench at the five corners on commit a1a1276 ran one or two codes above the nearest (code_off 2 at tt, ss_cold and ss_hot, 1 at ff_cold and ff_hot), with 0.811 to 0.833 from the T/H input to the gates. Gains of 0.816 to 0.832 choose the nearest code at every corner, so the bench takes 0.824, and the levels' bracket moved to 0.78 to 0.90 to keep 0.811 inside it (commit 167095d). In the clean-clone replica of CI on commit 0ff73bb code_off is 0 at every corner.
