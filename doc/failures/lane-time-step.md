# Lane: step cap of 10 ps

To cut the lane bench's CPU time we raised the transient step cap from 5 ps to 10 ps. At tt the bench took 5.4 instead of 7.2 CPU-minutes and decided every bit the same, but the clock skew it prints moved by 1.2 ps and the pulse estimate's h0 by 2 %. At ff_cold the run stopped 625 ps in with "timestep too small" at the clock input `ckip`, where the same corner runs through at 5 ps. The cap stays at 5 ps. The lane bench takes about 7.2 CPU-minutes at tt on an idle machine, inside its 8-minute budget with little to spare.

We tried again on the lane deck of the clean-clone CI run of commit d22189b at tt, run alone with ngspice (`.tran 5p 20.43n 0 CAP`). The deck as it is took 567 CPU-seconds for 5540 time points. A 10 ps cap stopped with "timestep too small" at `ckip` 1.375 ns in, with `itl4=40` as well, and with `method=gear` 875 ps in. A 7.5 ps cap ran to 12.75 ns and stopped there the same way. Each stop falls 4 ps after a falling crossing of phase 0, so the cap stays at 5 ps.
