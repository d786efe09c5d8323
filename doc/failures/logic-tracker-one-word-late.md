# Logic: tracker acting on values one word old

The first tracker latched the four acquired clusters on the word of the sequencer's `choose` pulse. The sequencer stores the last cluster on that same edge, so the search ran with cluster 3 still at its reset value. The logic bench's training cases caught it: ff_cold trained to taps 1 and 1 with an eye of 3.8 mV, and ss_hot to taps 2 and 1. The tracker now copies the clusters one word after `choose` and starts the search on the next.

The same kind of slip sat in the tracker's use of the FS loop. Its restart of the loop is registered, so on the first word of a new target the loop's settled and average flags still describe the previous target. A measurement already waited for the second word, but the move to a new setting did not, and would have loaded the new taps at the old LSB without the guard's check. Every flag of the loop is now read from the second word of a state on. No bench case had failed on it, since in both drift cases the new taps at the old LSB happened to keep the eye open.
