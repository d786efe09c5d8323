# Ramp: the settled level at tt, -40 °C and 0.735 V

The first ramp run at tt (`signoff sim signoff/vibrad.toml ramp --corner tt` on commit 84dd3d7) stopped in the `level` run of its cold point (tt, -40 °C, 0.735 V) with "Transient op failed, timestep too small". The model bench's level run finds two operating points, the transmitter at a steady +1 and then at -1, by source stepping alone. At this point source stepping failed at +1, and so did ngspice's fall-back to a transient operating point, while the operating point at -1 converged. With gmin stepping allowed ahead of source stepping, +1 failed in the same way. With the two operating points swapped, the cold point of tt converged, but +1 then failed at the hot point of ff (125 °C, 0.665 V).

None of the five corners sits at these points, so the model bench keeps its level run. The ramp now finds its level with a DC sweep of the transmitter's differential drive from -1 to +1 in 0.05 V steps, so each step starts from the last step's solution and only the -1 operating point is found from nothing. On the level decks of all nine points (ff and ss from the ramp runs at ff_hot and ss_hot on commit 84dd3d7, tt from the failed run), the sweep converged everywhere. It gave the same levels within 0.003 mV where the two operating points had converged, and took 1.6 to 3.1 CPU-seconds a point against 2.7 to 6.9.
