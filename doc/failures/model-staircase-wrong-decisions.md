# Model: the staircase's wrong-decision count could not fail

The thresholds run counted a decision wrong where the sign of a preamp's output at the latch edge disagreed with the held level against the threshold. The threshold is where that same output crosses zero, so the count was 0 by construction (design review L15 gives 0 in 15,745 random staircases).

The count now takes the latches' captured decisions. Each comparator output d<k>_<j> is read 50 ps after the rising edge of cap<k> that follows the latch edge by 625 ps, as the lane samples it, and compared with the held level against the comparator's threshold where the two differ by more than 2 mV (`staircase.captured_bits`, `staircase.sub_adc_thresholds`). The staircase deck already ran the full sub-ADCs with their converters; it now saves their outputs and runs 6 UI after the last level instead of 5, so that sub-ADC 3's last decision is captured. A run that ends before a capture fails.

On the model bench's staircase (14 levels, no mismatch) the count is 0 of 392 decisions at tt and ff_hot and 0 of 391 at ss_hot, where one sample lies within 2 mV of its threshold. Read at the capture edge one period early, the same tt record gives 44, the previous level's decisions. The tests build a record of one sub-ADC in which one captured decision is flipped (count 1), every decision is inverted (count 62, every decided sample) and a decision 1 mV from its threshold is flipped (count 0).

The thresholds bench of the input structure reads the same count from its 31-level staircase. At tt after the change (`signoff sim signoff/vibrad.toml thresholds_sampled --corner tt`, commit 34c2c8b, two runs at a time) it gave 0 wrong decisions, code 27, and a DNL of 0.3816, 0.3453 and 0.3422 LSB for draws A, B and C, against 0.382, 0.345 and 0.342 LSB in the earlier runs at tt (failure note "Preamp: the fixed draws fail the DNL row", second sizing), in 3594 CPU-seconds. That bench left the tree once the sub-ADC bench signed the DNL row, and it last stood at commit 773e994. The sub-ADC bench reads the count the same way (`staircase_wrong`, 0 at tt in the clean-clone CI run of commit 785d548).
