# Clock buffer: latch clock offset at start-up

The first testbench started the phase at its low level. The operating point then charged each coupling capacitor to an unbalanced CML level, and lckp sat about 100 mV above vcm_clk for the first nanoseconds. The coupling time constant is 4.4 ns, so it takes about 20 ns to settle.

The testbench phases now start both sides at the 0.45 V crossing level, so the operating point leaves each capacitor at its mean charge and the latch clock is centred on vcm_clk from the first period. Any deck that instantiates the buffer needs the same start, or 20 ns of preamble.
