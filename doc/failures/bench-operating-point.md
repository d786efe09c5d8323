# Latch and comparator benches: operating point

The latch and comparator benches hold two sub-ADCs, four clock buffers, two T/Hs, the ladder, the CTLE and the bias cell. Their first operating point failed at ss_cold under KLU, even with the lane's 1 Gohm shunt on every node, and at ff_hot with either solver. Gmin stepping, source stepping and the transient operating point all failed, and at ff_hot every node ended at NaN with ngspice reporting trouble at the bias cell's divider (`xbias.ncm`). Without the sub-ADCs the same deck converged. The clock buffers' latch clocks are AC coupled, so at the operating point every latch sits at the clock crossing with both tails half on, whatever the bench phases do.

Three changes made every corner converge:

- the sparse solver instead of KLU
- a 100 Mohm shunt on every node in place of 1 Gohm, which leaks under 10 nA a node and moves a held value by well under 0.1 mV over a hold
- nodesets on the bias cell's nodes at its ff_hot levels

The first two took ss_cold, and the nodesets took ff_hot.

The nodesets set only the starting guess. At ff_hot the operating point still needs source stepping and takes about a minute each time, which is the larger part of the comparator bench's run time there.
