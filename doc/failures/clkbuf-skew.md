# Clock buffer: CMOS clock late against the latch clock

The first CMOS path was two LVT inverters (4 to 8 fins, then 12 fins) behind a coupling capacitor from the phase. Its falling edge came 12 to 15 ps after the lckp/lckn crossing, because the small first inverter was slow into the second stage's gate. That skew eats straight into the 125 ps settling window between the T/H's sample and the latch's decision.

A single larger inverter from the opposite phase cut the skew only to 9 ps and its rise time grew to 20 ps, since its input swing is a partial one.

We kept two stages and made them SLVT, 8/10 fins and then 14/16 fins. The CMOS edge now lags the crossing by 8 ps at tt (10 ps at ss_cold) with 12 ps rise times.

These lags were read before the coupling capacitors had plate parasitics. With the plates and the faster CML stage of "Clock buffer: the coupling capacitors' bottom plates slowed the latch clock", the clock buffer bench gives 11.5 ps at tt and 13.2 ps at ss_cold (commit 2256e49).
