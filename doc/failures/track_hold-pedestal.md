# Track and hold: signal-dependent pedestal

The first T/H was a bare transmission gate of 8 SLVT fins a side onto 15 fF. At a full-scale input it showed a 2.7 mV differential pedestal. The NMOS and PMOS channel charges have opposite signs, yet both change with the input in the same direction, so their signal-dependent parts add instead of cancelling. That took half of the 5 mV allowed for droop, kickback and feedthrough.

Half-size dummy devices, clocked in antiphase with source and drain on the hold node, now absorb the channel charge. The pedestal is under 0.12 mV at tt, ss_cold and ff_hot, at the cost of 8 more fins of gate on each clock and 0.3 GHz of track bandwidth.
