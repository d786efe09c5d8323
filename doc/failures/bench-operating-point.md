# Latch and comparator benches: operating point

The latch and comparator benches hold two sub-ADCs, four clock buffers, two T/Hs, the ladder, the CTLE and the bias cell. Their first operating point failed at ss_cold under KLU, even with the lane's 1 Gohm shunt on every node, and at ff_hot with either solver. Gmin stepping, source stepping and the transient operating point all failed, and at ff_hot every node ended at NaN with ngspice reporting trouble at the bias cell's divider (`xbias.ncm`). Without the sub-ADCs the same deck converged. The clock buffers' latch clocks are AC coupled, so at the operating point every latch sits at the clock crossing with both tails half on, whatever the bench phases do.

These changes brought every corner through:

- the sparse solver instead of KLU
- a 100 Mohm shunt on every node in place of 1 Gohm, which leaks under 10 nA a node and moves a held value by well under 0.1 mV over a hold
- nodesets on the bias cell's nodes at its ff_hot levels, 5 % lower at tt

The outcome turns on small changes in that guess, and on the order in which sign-off numbers the devices, so a deck that converges standalone can fail under sign-off. The ff_hot levels converge at ss and ff at both temperature ends and fail at tt, -40 C, while the same levels scaled with vdd converge at tt and fail at ss, -40 C. A transient operating point with a 20 ns supply ramp (`optran`) also failed. At ff_hot the operating point needs source stepping even when it converges, and takes about a minute each time. The lane's operating point at ff_hot fails in a similar way (see "Lane: operating point of the whole slice"), and its cause is still open, so the benches must be checked at every corner after a change to them or to the cells.

With the benches as they stand, the operating point still fails under sign-off for the latch bench at ss, -40 C (it converges there without the nodesets) and at ff, 125 C, and for the comparator bench at ff_cold, where the same bias guess converged before the guess became a parameter. Gmin stepping fails on singular matrices at the internal nodes of the T/H's dummy switches, whose source and drain are both on the hold node, and source stepping ends in NaN at the bias cell. A larger gmin (1e-10) did not help.

## Fix

The same cure as the lane's: every master and slave latch of both sub-ADCs is held decided by `.ic` (without `uic`) while the transient's initial solution is found, and released when the transient starts. The comparator bench takes its ladder levels from a one-step transient instead of `op`, because `op` does not apply `.ic`. The bias nodesets then became the cause of failures rather than the cure (the latch bench at tt and 125 C failed with them and converged without), so they are gone. With this, the latch bench converges at ss, tt and ff at both temperature ends (`signoff sim signoff/vibrad.toml latch --corner C` for ss_cold, tt and ff_hot, each of which runs -40 and 125 C), with slave swings of 577 to 893 mVppd as before. The comparator bench also moved to KLU: with the latches decided and the default solver, the operating point of the zero_fall case's first pass still failed at ff_hot (trouble at `xbias.ncm`), while KLU converged in all eight transients there, and a deck of each other corner and wire load with KLU converged too (standalone runs of the same deck as sign-off writes it).

