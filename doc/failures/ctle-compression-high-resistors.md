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

## Where it stands

The CTLE is not changed. A lower pair source would need a smaller pair (less gm, so less peaking at the slow hot end, where "CTLE: peaking short with slow devices and low resistors" already falls short) or a lower input common mode, which is the bias cell's `vcm_in`. The crossing is listed as open in the pending list.
