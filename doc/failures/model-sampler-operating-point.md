# Model: operating point of the sampler run

The model bench's sampler run puts the whole slice on a sine at the pads, to take the clock paths' delays and the T/H's sampling with the real fan-out. Its operating point failed at ss_cold and ff_hot. Gmin stepping, source stepping and the transient operating point all stopped with "timestep too small" at the clock input `ckip`, as in the lane at ff_hot.

Whether it converged depended on the ladder code and the draw. At ss_cold the slice converged with draw A at code 21 and failed at code 31, and without mismatch it failed at code 21 too. At ff_hot it failed at codes 31, 21, 41 and 11 with draw A and at code 11 without mismatch. Starting the clocks 60 mV off their crossing level did not help.

The clocks start at their crossing level so that the clock buffers' coupling capacitors start at their mean charge, and so the 56 master and slave latches sit at balance, each a bistable pair with both halves on. An `.ic` on each latch output (the positive side at vdd, the negative side 0.3 V below) holds every latch decided while the operating point is found, and releases it when the transient starts. The ff_hot operating point then took 7 CPU-seconds. The sampler run and the lane run both start this way.

The lane bench's deck starts the same way, and its operating point at ff_hot now converges too.
