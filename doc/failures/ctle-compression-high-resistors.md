# CTLE: compression with fast devices and high resistors

## What failed

The CTLE bench gave a 1 dB compression point of 861 mVppd at the pads with fast devices at 0.735 V and 125 C and the passives at their high ends (res_scale 1.15, cap_scale 1.10), against the project's row of 900 mVppd. The locked ff_hot corner, with the passives at their low ends, gives 975 mVppd on the same cells, and fast devices at 0.665 V and 125 C with low passives give 999 mVppd. These are runs of `benches/ctle.sp` through the crossed corners configuration at commit 73a0852 (see the note on crossed corners) and of `signoff sim signoff/vibrad.toml ctle --corner ff_hot` on the same tree.

## Cause

It is the pair's drain-source headroom, as in "CTLE compression from pair headroom". The tails mirror the bias cell, whose current follows 1 / `res_scale`, so at the crossing the stage carries 2.52 mA against 3.45 mA at ff_hot. The load's I R drop stays the same, and the output common mode with it (0.467 V against 0.463 V), but the pair needs less gate-source voltage at the lower current, so its sources sit higher (0.254 V against 0.229 V). The high-side device of the pair then reaches the 1 dB point with less swing. A DC sweep of the same deck gave these drain-source voltages on that device:

| Run | At balance | At a 0.43 V pad level | At its own 1 dB point |
|---|---|---|---|
| ff_hot (res 0.85, cap 0.90) | 234 mV | 90 mV | 81 mV (0.487 V) |
| ff, 0.735 V, 125 C, res 1.15, cap 1.10 | 213 mV | 71 mV | 71 mV (0.431 V) |

The compression point is a DC level (a 2 V peak-to-peak pattern for a 1 V level), and the transmitter sends 800 mVppd, so at this crossing the CTLE compresses by less than 1 dB on the longest runs of equal bits.

## Fix

The degeneration now has a triode device beside a smaller resistor, as described in "CTLE: peaking short with slow devices and low resistors" (section Fix). It holds the compression at this crossing without moving the pair's sources, which stay at 0.254 V. The ctle bench on commit 63cd842 gives 1006 mVppd here and 972 to 1232 mVppd at the five locked corners and the other five crossings, the least at slow devices, 0.665 V, -40 C with low passives (`ss_rc_fast_cold`).

| Run | Compression with the resistor (commit daaea20) | Compression (commit 63cd842) |
|---|---|---|
| ff, 0.735 V, 125 C, res 1.15, cap 1.10 | 861 mVppd | 1006 mVppd |
| ff_hot | 975 mVppd | 1080 mVppd |
| ss, 0.665 V, -40 C, res 0.85, cap 0.90 | 1078 mVppd | 972 mVppd |

The triode's conductance depends on the level, so the transfer bends in another way than with a resistor. At tt the incremental DC gain at a 0.2 V differential pad level is 0.40 dB below its value at balance, against 0.11 dB with the resistor, but at 0.6 V it is 3.3 dB below, against 3.9 dB (the ctle bench's deck at DC levels, commit 63cd842 and daaea20). We have not separated how much of the gain at this crossing comes from the triode itself and how much from the pair. A triode device alone (60 fins, no resistor) gave 886 mVppd at `ss_rc_fast_cold`, so a 900 ohm x `res_scale` resistor keeps a quarter of the degeneration.
