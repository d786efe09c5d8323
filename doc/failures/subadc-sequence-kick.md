# Sub-ADC bench: the sequence's cases on sub-ADC 3 landed up to 7.8 mV beyond their thresholds

## What failed

The sub-ADC bench takes every threshold of draw A 2 mV beyond it after the opposite full scale. Each case aims its held level 3 mV beyond the threshold, so that a held level 1 mV off still counts. In the first run at tt (commit 3a703f1) the level for each target came from the held level against the input level on draw A's staircase, sub-ADC by sub-ADC. The cases of sub-ADCs 0 to 2 landed 2.78 to 3.24 mV beyond their thresholds, but those of sub-ADC 3 landed 3.51 to 7.78 mV beyond. The overdrive grew with the distance between the case's level and the full scale before it. Every case still counted (56 of 56), and there were no wrong decisions, but sub-ADC 3 was tested at up to four times the overdrive of the row.

## Cause

Each T/H returns to track from zero, because the preamps short its hold nodes in the reset, and draws its charge through the CTLE's outputs. The stimulus sits in series with those outputs, so the level at T/H k moves by about −1.4 % of the level that T/H k+1 starts to track one UI before T/H k samples. A fit of the staircase's held levels to both levels gives −0.012 to −0.015 per volt at tt, with residuals of 0.05 mV against 0.2 to 0.36 mV without the second term. T/H k+1 tracks the same period's level for k = 0 to 2, which in the sequence is a case of the same threshold and side, as on the staircase. For T/H 3 it is T/H 0 on the next period's level, and in the sequence that is the full scale opposite the case.

## Fix

The bench fits each sub-ADC's held level to its own level, a constant and the kicker's level on draw A's staircase (`subadc.held_fits`), and sets the cases' levels through that fit, with a few passes because the kickers' levels are cases too. On the first tt run's records the fit predicts the sequence's held levels at the cases within 0.35 mV. At ss_hot and ff_hot (commit 94d5ce4) the cases landed 2.67 to 3.44 mV beyond their thresholds.

At ss_cold the kick is −2.0 to −3.2 % and two cases of sub-ADC 3 landed 1.71 and 1.91 mV beyond, inside the overdrive, so 54 of 56 counted (both decided correctly). On the staircase the kicker's level rises with the sub-ADC's own, so the fit splits the T/H's gain and the kick only roughly, and the error grows with the distance from the full scale to the case (up to 1.3 mV on sub-ADC 3). The cases now aim 4 mV beyond their thresholds, and a project row (`subadc_sequence_cases`) requires all 56 to land beyond 2 mV, so that the wrong-decision row cannot pass on cases it did not decide. With the 4 mV aim (commit 85c6861, draw A and the sequence run alone on the corners' headers from `signoff sim`) every corner counted 56 of 56 cases with no wrong decision, landing 3.67 to 4.25 mV beyond at tt, 2.71 to 4.33 mV at ss_cold, 3.67 to 4.44 mV at ss_hot, 3.75 to 4.21 mV at ff_cold (the whole bench under `signoff sim`) and 3.81 to 4.23 mV at ff_hot. Staircases on which neighbouring T/Hs step in opposite directions would separate the two terms, but they were not tried.

The kick is part of the slice's operation and is not removed. The DNL is unaffected, because each threshold is found against the held level that the comparator sees.
