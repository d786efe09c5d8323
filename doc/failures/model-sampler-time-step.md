# Model: sampler run over its CPU budget

The model bench's sampler run (the slice without mismatch, a sine at the pads, clock paths and T/H sampling) first drove the pads from a PWL sine with a point every 4 ps. At tt a run of 2.6 ns took about 110 CPU-seconds, and the whole model bench 214 CPU-seconds against its 3-minute budget. The operating point took only 8 s of that.

Each PWL point is a breakpoint, and ngspice lands a step on every one and shortens the steps after it, so the run stepped at 4 ps or less throughout. ngspice SIN sources have no breakpoints, and the same 2.6 ns run took 37 CPU-seconds with them. The sampler now runs 3.6 ns on SIN sources.
