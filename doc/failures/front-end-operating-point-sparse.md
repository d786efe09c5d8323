# Front end: the operating point under KLU with the 9 kohm preamp loads

## What failed

With the comparator's final cells (9 kohm preamp loads, 24-fin lvt input pair, the master's 32-fin slvt data pair) the clean-clone CI replica of commit 11f8de7 stopped three runs at ss_cold, the model bench and both lanes, in the settled-level deck (`level`). Source stepping under KLU failed and the transient operating point that followed ended with "timestep too small" at the bias cell's `ncm`, after about 3 CPU-minutes. The drift ramp at ff stopped the same way in its middle point's reference pulse. Every other model, lane and ramp run of that replica found its operating point on the first search.

## Cause

The front end carries fourteen preamps in their track state, and the search with `noopiter gminsteps=0` goes straight to source stepping. Under KLU its steps lose the bias cell's divider at those two points, where the slice with the 4.7 kohm loads converged. The same deck converges with sparse under the same options (5 s), with KLU's default steps (5 s), and with 100 source steps (5 s), so the circuit has its operating point there and the search path is what fails.

## Fix

A deck that searched with `OP_OPTIONS` and stopped is run once more with the same options under sparse, and its first attempt's deck and log stay beside it as `NAME.first.*`. A deck that converges on the first search is unchanged, so every figure where it did is the same. The model bench at ss_cold then meets every row (88.74 mV eq_margin, 92.42 mV noise_margin, commit 0ff73bb), and the ramp's reference pulse at ff runs to its end under sparse. In the clean-clone replica of CI on commit 0ff73bb both lanes at ss_cold and the ramp at ff stopped on the first search and ran through on the second, with every row met.
