# CTLE bench: the preamps' load was 4 fF, and all four T/Hs were held in track

## What failed

The CTLE bench loaded each T/H output with 4 fF for the seven comparator inputs, the two-pair preamp's gates. The one-pair preamp loads each hold node with 3.7 to 4.3 fF a comparator while its T/H tracks (the thresholds bench of the input structure, which last stood at commit 773e994), 28 fF for seven. In the clean-clone CI run on the one-pair preamp the bench still carried 4 fF and gave 7.39 dB of peaking at ss_hot, a figure for a load the slice no longer has. With 28 fF on each output and all four T/Hs held in track, as the bench had them, the peaking at ss_hot is 4.74 dB, against the specification's 5.5 dB (runs of 2026-12-20, `signoff sim signoff/vibrad.toml ctle --corner ss_hot`).

## Cause

The load capacitor was not carried over when the preamp changed. Holding all four T/Hs in track loads the CTLE with twice what the slice puts on it: each T/H tracks for half of each period, so two of the four track at any instant, and a holding T/H's switch is off. The model's pulse runs load the CTLE with two T/Hs tracking and two holding.

## Fix

The bench loads each T/H output with 28 fF and holds T/Hs 0 and 1 in track and 2 and 3 in hold, as the slice is at any instant. The two held outputs have no DC path, so the bench puts a 1 Gohm shunt on every node, without which the operating point failed at both cold corners. Peaking at 4 GHz over DC, the same runs:

| Corner | Peaking | 1 dB compression at the pads |
|---|---|---|
| tt | 8.38 dB | 1225 mVppd |
| ss_cold | 7.93 dB | 1231 mVppd |
| ss_hot | 6.47 dB | 1094 mVppd |
| ff_cold | 9.48 dB | 1292 mVppd |
| ff_hot | 7.93 dB | 961 mVppd |

The AC analysis holds one state of a load that switches every 125 ps, so it sits between the CTLE alone and the heaviest load. The lane at every corner runs the CTLE with its T/Hs switching, and the model's pulse is taken from a large-signal run with two T/Hs tracking.
