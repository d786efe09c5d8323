# Clock buffer: the coupling capacitors' bottom plates slowed the latch clock

## What failed

The clock buffer's coupling capacitors were ideal, while the preamp's carry 10 % of their value as bottom plate on the driving side and 2 % as top plate on the driven side (design review, finding L18). We gave the buffer the same plate model (commit 47b1ee1). Each 200 fF latch clock capacitor then put 20 fF on its CML output, and the clock buffer bench (`benches/clkbuf.sp` through a scratch configuration) read the latch clock's crossing, from +0.2 to -0.2 V differential, at 32.8 ps at ss_hot and 27.2 ps at ff_cold, against 14.4 ps at ss_hot without the plates. The latch clock edge moved 11 ps later against the bench phase at ss_hot, and the CMOS edge, which had lagged the crossing by 15.1 ps, lagged it by 4.1 ps.

The comparator lost its decision at ss_hot with that buffer:

- The comparator bench as it stood at commit 037c980 (two sub-ADCs, thresholds 0 and +3 LSB), rerun with the plates, decided three of its four cases and then lost them. The slave fell to -312.7 mV late in its hold and the output never became valid (748.7 ps). Without the plates the same bench gave 361 ps.
- The new bench (seven thresholds, four sub-ADCs, commit f0ce1c6 with the plates) gave 750 ps in six of its seven rising cases at ss_hot, with the slave at -317.1 mV in its hold.

## Cause

This is the hand-over of "Comparator: the slave loses its decision at the master-slave hand-over". The slave closes on the same latch clock crossing at which the master reopens on an opposite full-scale input, and while the crossing lasts both of the slave's tails are half on and its data pair follows a master that is already flipping. The 12-fin regeneration pair holds the decision through a 14 ps crossing, not through a 33 ps one.

## Fix

The bottom plate stays on the CML output, as the plate model requires, and the stage is made fast enough to drive it:

- coupling capacitors 100 fF (from 200 fF), six times the latch clock load, so the bottom plate is 10 fF
- bias resistors 40 kohm (from 20 kohm), which keeps the coupling time constant near 4 ns
- CML loads 375 ohm at 1.2 mA (from 750 ohm at 0.6 mA), the same 0.45 V swing a side, with the pair at 96 fins and the tail at 140 fins for the same current density

At ss_hot, halving the capacitor alone gave a 24 ps crossing, and a stage at 0.8 mA with it gave 19 ps, with which the slave kept only 110 mV in its hold in the rising cases. The buffer draws 0.5 to 0.65 mA more than before, 2.1 to 2.6 mA for the four buffers.

## Results

Clock buffer bench, scratch configuration with `benches/clkbuf.sp` at commit 2256e49, against the same bench on the buffer of commit 037c980:

| Corner | Latch clock swing | Crossing time | Latch clock delay | CMOS delay | CMOS lag behind the crossing | Current |
|---|---|---|---|---|---|---|
| tt | 377 mV (404) | 12.4 ps | 7.3 ps (8.2) | 18.8 ps (18.7) | 11.5 ps (10.5) | 1.32 mA (0.73) |
| ss_cold | 396 mV | 12.7 ps | 8.2 ps | 21.4 ps | 13.2 ps | 1.19 mA |
| ss_hot | 363 mV (387) | 14.8 ps (14.4) | 8.4 ps (9.0) | 24.1 ps (24.0) | 15.8 ps (15.1) | 1.17 mA (0.65) |
| ff_cold | 344 mV (371) | 11.8 ps | 6.1 ps (7.2) | 14.9 ps (14.8) | 8.8 ps (7.6) | 1.43 mA (0.78) |
| ff_hot | 338 mV | 13.1 ps | 6.3 ps | 17.0 ps | 10.7 ps | 1.47 mA |

Figures in parentheses are from the buffer of commit 037c980. The low level of the latch clock stays below 0.25 V at every corner.

With this buffer the comparator bench meets its 400 ps limit at every corner, 304.1 ps (ff_cold) to 362.7 ps (ss_hot), and 367.4 ps at ss_hot with doubled comparator wire. The slave keeps at least 135 mV in its hold at ss_hot (154 mV in the earlier bench without the plates). The preamp's reset starts 19.9 ps (ff_cold) to 37.2 ps (ss_hot) after the master's sampling edge, and 43.8 ps at ss_hot with doubled wire. The figures for each corner are in "Comparator bench: seven thresholds on four sub-ADCs".

Model bench at ff_cold (`signoff sim signoff/vibrad.toml model --corner ff_cold`), with the buffer of commit 2256e49 and, in parentheses, with that of commit 037c980. The skew is the latch clock crossing less the T/H's CMOS sampling edge, less one UI:

| Figure | Phase 0 | Phase 1 | Phase 2 | Phase 3 |
|---|---|---|---|---|
| Clock delay | 14.15 ps (13.39) | 14.13 ps (13.37) | 15.83 ps (14.99) | 15.80 ps (14.96) |
| Skew | -7.62 ps (-7.89) | -7.05 ps (-7.31) | -8.75 ps (-8.93) | -9.24 ps (-9.43) |

The margin is 74.90 mV (75.05 mV), the timing margin 0.305 UI (0.306 UI), and the RTL picks FS code 25 (24) with taps 0 and 0. Each run took about 11.5 CPU-minutes.
