# T/H: the one-pair preamp's coupling capacitors cut the track bandwidth

## What failed

With the one-pair preamp in the slice, the model's margin at ss_hot fell from 72.7 mV to 30.3 mV (lane bench at ss_hot, 2026-12-20), with h0 at 109 mV against 143 mV and h1 at 51 mV against 38 mV. The lane agreed with the model (1.9 %), so the slice itself had lost the eye, not the model.

## Cause

Each preamp loads its T/H's hold nodes with its 2 fF bottom plate and its 20 fF coupling capacitor in series with the rest of the gate node, 3.7 to 4.3 fF a side while the T/H tracks (the thresholds bench of the input structure, which last stood at commit 773e994), against 0.4 fF for the two-pair preamp's gates. Seven of them added 28 fF to the 15 fF hold capacitor. The T/H bench (`benches/track_hold.sp`, seven preamps in their track state on each output, 150 ohm source) gave a track bandwidth of 2.36 GHz at ss_hot with the 8-fin switch and 15 fF.

## Fix

The coupling capacitors now hold most of the charge, so the hold capacitor came down to 5 fF, and the switch (and its half-size dummies) doubled to 16 fins. The same bench at ss_hot:

| Switch, hold capacitor | Track bandwidth | Noise, differential | Pedestal | Droop over the hold |
|---|---|---|---|---|
| 8 fins, 15 fF (before) | 2.36 GHz | 0.47 mV rms | 0.01 mV | -0.31 mV |
| 8 fins, 5 fF | 3.04 GHz | 0.54 mV rms | -0.01 mV | -0.40 mV |
| 8 fins, none | 3.54 GHz | 0.58 mV rms | -0.02 mV | -0.46 mV |
| 16 fins, 15 fF | 4.13 GHz | 0.47 mV rms | 0.07 mV | -0.24 mV |
| 16 fins, 5 fF (now) | 5.27 GHz | 0.53 mV rms | 0.05 mV | -0.30 mV |

The larger switch doubles the T/H's load on its clock buffer's CMOS outputs and adds its junctions to the CTLE's output. The lane and model runs on the new T/H are in the README's results.
