# Lane: pad offset that could not fail

The pad offset was read over the last 0.4 ns of the idle time, while both transmitter sources sat at vcm_in into a symmetric receiver. It read 0.000 mV at every corner and would have read the same for an AC-coupled input (design review L15).

A plain mean of v(rxp) - v(rxn) over the 127 compared UI does not serve either. The run starts from the idle level, and the channel's slow tail of the data since then is worth several millivolts. On the tables of the lane run at tt at commit 037c980, the mean over 127 UI from the first compared symbol's launch was -15.4 mV, and -1.2 mV eight UI later, with no offset in the circuit. A least-squares fit of the per-UI means on the symbols sent, with 10 to 55 UI of memory and with tail terms, left anything from -5 to +5 mV depending on its choices.

## Fix

A third run drives the lane's transmitter and channel into the pads' 200 fF and 50 ohm a side to a fixed common mode. The pad offset is the mean of the lane's v(rxp) - v(rxn) less that run's, over the 127 UI in which the compared bits pass the pads. On the same tables it read -0.0001 mV, and a constant added to the pads comes through unchanged. A netlist test checks that each pad reaches its gate of the CTLE's input pair through resistors at half its level, and fails on copies with a series capacitor after a pad, an AC coupling biased from the centre tap, a series capacitor at a CTLE gate, or the pads swapped.
