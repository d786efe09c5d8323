# CTLE: peaking short with slow devices and low resistors

## What failed

The CTLE bench gave 5.08 dB of peaking at 4 GHz over DC with slow devices at 0.665 V and 125 C and the passives at their low ends (res_scale 0.85, cap_scale 0.90), against the specification's 5.5 dB. The same crossing at -40 C gave 5.94 dB. The locked ss_hot corner, with the passives at their high ends, gives 6.33 dB on the same cells. These are runs of `benches/ctle.sp` through the crossed corners configuration at commit 73a0852 (see the note on crossed corners) and of `signoff sim signoff/vibrad.toml ctle --corner ss_hot` on the same tree.

## Cause

The peaking is bounded by the degeneration factor, about 1 + gm Rdeg / 2, which the bench prints as `zdc` (the degeneration voltage over the pair's gate-source voltage at DC). Rdeg follows `res_scale`, so at the crossing it is 255 ohm against 345 ohm at ss_hot, while the slow devices at 125 C have the least gm. The factor falls from 2.61 at ss_hot to 2.23 at the crossing, which alone bounds the peaking at 7.0 dB before the output pole and the pads take their share. The zero moves from 0.57 to 1.04 GHz, because Rdeg and Cdeg are both at their low ends.

| Run | gm Rdeg / 2 (`zdc`) | Zero | DC gain | Gain at 4 GHz | Peaking |
|---|---|---|---|---|---|
| ss_hot (res 1.15, cap 1.10) | 1.61 | 0.57 GHz | -5.33 dB | 1.00 dB | 6.33 dB |
| ss, 0.665 V, 125 C, res 0.85, cap 0.90 | 1.23 | 1.04 GHz | -5.32 dB | -0.24 dB | 5.08 dB |
| ss, 0.665 V, -40 C, res 0.85, cap 0.90 | 1.61 | 1.10 GHz | -3.81 dB | 2.13 dB | 5.94 dB |

A larger degeneration capacitor gains little, because the zero is not what limits the peaking. In a scratch copy of the cells, 1.3 pF gave 5.33 dB and 1.5 pF gave 5.51 dB at the failing crossing, while the peaking with fast devices and high resistors at -40 C rose from 10.76 to 11.22 dB.

## Where it stands

The CTLE is not changed. Meeting 5.5 dB here needs a larger gm Rdeg at the slow hot end, either more degeneration, which lowers the DC gain at every corner, or more current in the pair, which costs headroom at the fast hot end (see "CTLE: compression with fast devices and high resistors"). Either one moves the pulse at every corner, so it needs the model and the lane again. The crossing is listed as open in the pending list.
