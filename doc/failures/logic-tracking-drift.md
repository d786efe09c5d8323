# Logic: tracking kept the ISI of acquisition

In TRACK the taps were re-rounded whenever the FS code drifted more than two codes from the code of the last rounding, but always against the h1 and h2 that acquisition had measured. Over temperature the ISI itself moves. From the ff_cold model case to the ff_hot case, h1 goes from 6.0 to 25.8 mV while h0 falls from 149 to 107 mV. The design review (L12) found a loop acquired cold at code 24 with taps 0 and 0 ending hot at code 21 with taps 0 and 0, with 27.1 mV of rounding against 1.9 mV for a fresh training, and the ff_hot margin falling from 49 to about 24 mV. Its cluster was still the one chosen cold, and no tap pair at that cluster's LSB comes near the fresh rounding, so re-rounding the taps alone could not have fixed it even with fresh h1 and h2.

We now measure the clusters again in LOCKED, with the DFE on. The FS loop pins each other cluster in turn on the level whose LSB leaves the taps in use the least rounding, as long as that rounding stays within h0 / 2, so that every word is still decided. With the tracked cluster's own level this gives fresh h0, h1 and h2, and the search of acquisition then re-chooses cluster, level and taps from them. A new setting is taken when it brings at least one DAC step less rounding, and the move to it is guarded in the same way.

The logic bench's `drift_ff` case locks on ff_cold and moves the cursors, tail, LSBs and offsets linearly to ff_hot over 10^5 words. In the run of the whole bench on this change it locked at code 25 (dithering with 24) with taps 0 and 0 on cluster 0, completed 29 rounds with one re-choice and no PRBS error in 1,846,944 bits, and ended at code 13 with taps 1 and 0 on cluster 2, level 3. A fresh training on the same line afterwards found code 12 with taps 1 and 0 on cluster 2, level 3. The rounding at the end is 3.29 mV (1.32 mV at code 12, one code of the loop's dither away), and the peak-distortion eye 59.9 mV against 61.9 mV. `drift_ss` (ss_cold to ss_hot) ended on the fresh training's code 27 and taps 1 and 0, with two re-choices and no error.

## The drift case read the code mid-round

On the model cases regenerated for the constant-density bias (make cases on commit 8cd3cd5), the clean-clone CI run of commit 6c49a36 failed drift_ff: the case read code 21 with taps 1 and 0 (cluster 2, level 3) against 13 for a fresh training on the same cluster and level. The case took the FS code at the end of the run, and the loop was then pinning another cluster on purpose (STATUS.measuring), so the code was that cluster's and not the tracked one's. The tracking case already judged the code only while the loop is home. The drift cases now take the code at the last poll after the drift with the loop home, and fail if there is none. On the same cases drift_ff then ends at code 14 with taps 1 and 0 against 13 for the fresh training (`signoff sim signoff/vibrad.toml logic --corner tt` on commit d22189b).
