# Noise analysis: operating point at fast devices, 0.665 V, 125 C

The model bench now runs the noise bench's decks in its own folder, and at the crossing `ff_hot_lv` (ff, 0.665 V, 125 C, the passives at their low ends) it stopped: the front end's operating point failed. The deck goes straight to source stepping under KLU, with direct iteration and gmin stepping off, and there source stepping ended on a singular matrix at a slave latch's tail (`xadc0.xc1.xslave.ndn`), then the transient operating point stopped with "timestep too small" at the bias cell's `xbias.ncm`. The slaves hold while their masters track and start at balance, a metastable point, as in "Latch and comparator benches: operating point".

## Fix

A failed search is repeated once with every slave started decided (`.nodeset` at vdd and vdd - 0.3 V) and KLU's default steps, the start that commit 16f4a97 used with the 20-fin regeneration pair. Where the first search converges, which is every locked corner and the five other crossings, the decks and figures are unchanged. At `ff_hot_lv` the noise bench gives 2.565 mV with the second search, and the model bench trains and gives its margins there (commit 09eca16, `signoff sim benches/crossed_corners.toml noise --corner ff_hot_lv` and the same for `model`). The bench prints a line without a figure when it takes the second search.
