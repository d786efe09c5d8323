# Lane: margin against the model's thresholds

The lane compared its held T/H voltages with the model's thresholds, so the agreement row saw the signal path but not the comparators. With the trained taps the thresholds in use are ±1 LSB, and the nearest held level came no nearer to them than 54 mV at tt and 20 mV at ss_hot. A comparator could then sit tens of millivolts off the model's threshold with no bit error, no decision error and the same margin error (design review L11).

## Fix

The lane takes its thresholds in use from its own transistors. A short clocked staircase on the slice's front half, at the trained code with draw A's offsets, brackets each threshold in use on all four sub-ADCs, and the lane's margin is taken against those thresholds while the model keeps its own. The lane prints each measured threshold in use beside the model's, with the largest deviation and where it is. A test shifts one threshold in use by 40 mV in a synthetic lane and sees the lane's margin fall by 40 mV, and sees no change when an unused threshold is shifted. At tt the lane's thresholds in use came within 0.49 mV of the model's and the margin error was 0.54 % (0.60 % before), and at ss_cold with doubled comparator wire within 0.55 mV and 2.02 %.
