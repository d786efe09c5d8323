# Latch and comparator benches: operating point

The latch and comparator benches hold two sub-ADCs, four clock buffers, two T/Hs, the ladder, the CTLE and the bias cell. Their first operating point failed at ss_cold under KLU, even with the lane's 1 Gohm shunt on every node, and at ff_hot with either solver. Gmin stepping, source stepping and the transient operating point all failed, and at ff_hot every node ended at NaN with ngspice reporting trouble at the bias cell's divider (`xbias.ncm`). Without the sub-ADCs the same deck converged. The clock buffers' latch clocks are AC coupled, so at the operating point every latch sits at the clock crossing with both tails half on, whatever the bench phases do.

These changes brought every corner through:

- the sparse solver instead of KLU
- a 100 Mohm shunt on every node in place of 1 Gohm, which leaks under 10 nA a node and moves a held value by well under 0.1 mV over a hold
- nodesets on the bias cell's nodes, from its ff_hot levels scaled with vdd
- a retry of a failed analysis with that guess scaled by 1.05, 0.95, 1.1 and 0.9 in turn

The retry is needed because the outcome turns on small changes in the guess. The unscaled ff_hot levels converged at ss, -40 C and failed at tt, -40 C, and the levels scaled with vdd did the opposite. An ngspice transient operating point with a 20 ns supply ramp (`optran`) also failed. Each failed attempt costs one to three minutes, and at ff_hot the operating point needs source stepping even when it converges. The lane's operating point at ff_hot fails in a similar way (see "Lane: operating point of the whole slice"), and its cause is still open.
