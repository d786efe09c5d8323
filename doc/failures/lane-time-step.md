# Lane: step cap of 10 ps

To cut the lane bench's CPU time we raised the transient step cap from 5 ps to 10 ps. At tt the bench took 5.4 instead of 7.2 CPU-minutes and decided every bit the same, but the clock skew it prints moved by 1.2 ps and the pulse estimate's h0 by 2 %. At ff_cold the run stopped 625 ps in with "timestep too small" at the clock input `ckip`, where the same corner runs through at 5 ps. The cap stays at 5 ps. The lane bench takes about 7.2 CPU-minutes at tt on an idle machine, inside its 8-minute budget with little to spare.
