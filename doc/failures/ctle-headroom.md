# CTLE compression from pair headroom

The first CTLE used an SLVT pair of 200 fins at about 7 uA per fin with 220 ohm of degeneration. Its 1 dB compression point was 840 mVppd at tt and 708 mVppd at ss_cold, against the 900 mVppd that the ss_cold row asks for, and its peaking at tt was 5.2 dB.

The cause was drain-source headroom in the pair, not its transconductance. With the SLVT threshold the sources sat about 0.3 V below vcm_in, so at a large DC level the device on the high side had its gate moving up and its drain moving down, and it went into triode while the tail on the low side was still near 0.15 V. Lowering vcm_in to 0.45 V in a sweep confirmed it (916 mVppd at ss_cold), but vcm_in is the bias cell's level.

The fix moves the pair to LVT at 400 fins (3.4 uA per fin, gm/Id near 17), which lowers the sources to about 0.18 V at vcm_in 0.5 V, and raises the degeneration to 300 ohm with 1.1 pF. The extra gm/Id pays for the larger degeneration, so the DC gain from the pads stays at 0.55. Compression is now 1225 mVppd at tt and 1231 mVppd at ss_cold, and at the 900 mVppd level both pair devices stay in saturation.
