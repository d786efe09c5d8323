# Lane: operating point of the whole slice

The first lane runs at the five corners stopped at the operating point at ss_cold, ff_cold and ff_hot. Gmin stepping, source stepping and the transient operating point all failed, with the transient one reporting trouble at the clock input `ckip`. At tt the operating point took 1468 iterations.

A 1 Gohm shunt on every node (`.options rshunt=1e9` in the lane decks) brought ss_cold and ff_cold to convergence, and both then carried PRBS7 with no error in 127 bits. It leaks about 1 nA a node, far below any bias current in the slice.

ff_hot still fails. Bisecting the deck showed that the slice without sub-ADCs converges in 240 iterations, sub-ADCs 0 and 2 alone converge, and sub-ADCs 1 and 3 alone do not. Without the mismatch draw the whole slice converges in 312 iterations, and a larger gmin or a looser abstol also rescues a single sub-ADC, but not all four. Nodesets taken from the converged zero-mismatch point, or clocks held at defined levels, did not help. Starting the transient from the zero-mismatch point with `uic` is not usable, because the channel's lines start discharged. The cause is open: the latches sit near balance at the operating point, with both halves of each clock pair half on, and the draw's offsets tip them. The lane at ff_hot is listed in signoff/pending.

The lane deck now holds every master and slave latch decided by `.ic` while the operating point is found, as the model's sampler run does (`model-sampler-operating-point.md`). With draw A the lane at ff_hot then converged and gave 0 errors in 127 bits and no decision error (lane bench, ff_hot).
