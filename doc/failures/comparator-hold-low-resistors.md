# Comparator: the slave loses its decision with low resistors at 125 C

## What failed

With slow devices at 0.665 V and 125 C and the passives at their low ends (res_scale 0.85, cap_scale 0.90), the comparator bench resolved only three of its fourteen cases. The other eleven never reached a valid level before the retiming latch reopens, so the bench printed 750 ps against the specification's 400 ps. In eight of them the slave first went the right way and then fell back to the previous decision (-209 to -215 mV) while it held. In the other three it did not go the right way within the window. The locked ss_hot corner differs only in its passives (res_scale 1.15, cap_scale 1.10) and resolves in 362.9 ps (clean-clone CI run of commit 2f85207). These are runs of the crossed corners configuration at commit 73a0852 (see the note on crossed corners).

## Cause

It is the hand-over of "Comparator: the slave loses its decision at the master-slave hand-over". The slave closes on the same clock crossing at which the master reopens on an opposite full-scale symbol, and its regeneration pair must hold the decision against its data pair while both tails are half on.

The latch has no tail source, so its current is set by the clock device's gate drive, and it does not rise by 1 / `res_scale` as the mirrors' current does. Its loads do follow `res_scale`, so with low resistors both the hold's I R and the regeneration pair's gm R fall. The latch bench (`benches/latch.sp`, 12-fin pair, same devices, supply and temperature) gives:

| Passives | Slave swing | Loop gain |
|---|---|---|
| res 1.15, cap 1.10 (ss_hot at 125 C) | 618 mVppd | 1.46 |
| res 0.85, cap 0.90 | 374 mVppd | 1.14 |

The swing over the load puts the hold current at about 0.82 of that at ss_hot. With a loop gain of 1.14 the slave regenerates too slowly to win the crossing.

## Candidate fix

A regeneration pair of 20 fins, 2.5 times the data pair, was committed as b1a7cf1 and reverted in cb8cdf2 for the reason given at the end of this note. It adds gm at the crossing and lifts the hold node further, which raises the hold current. The clock pair and the data pair are unchanged, so the clock buffers carry the same load. At the failing crossing, with 12 fins on commit 73a0852 and with 16 and 20 fins on a scratch copy of it with only the pair changed:

| Regeneration pair | Resolve | Slave time | Slave's least level in hold | Slave swing | Loop gain |
|---|---|---|---|---|---|
| 12 fins | 750 ps (11 of 14 cases never) | not within the window (3 cases) | -214.9 mV | 374 mVppd | 1.14 |
| 16 fins | 356.0 ps | 55.6 ps | 44.4 mV | 492 mVppd | 1.36 |
| 20 fins | 354.3 ps | 47.9 ps | 103.4 mV | 529 mVppd | 1.53 |

The slave time runs from the master's sampling edge to 125 mV at the slave. With 16 fins the slave kept its decision by 44 mV only, so 20 was taken.

## Results with 20 fins

The comparator bench at the locked corners with the 20-fin pair (`signoff sim signoff/vibrad.toml comparator --corner C --at wire_cmp=1`, commit b1a7cf1), against the clean-clone CI run of commit 2f85207 with the 12-fin pair:

| Corner | Resolve, 20 fins | Slave time | Slave's least level in hold | Least preamp gain |
|---|---|---|---|---|
| tt | 327.5 ps | 19.4 ps | 273 mV | 2.53 |
| ss_cold | 349.6 ps | 22.1 ps | 252 mV | 2.72 |
| ss_hot | 362.7 ps | 34.4 ps | 200 mV | 2.00 |
| ss_hot, wire_cmp 2 | 367.3 ps | 38.0 ps | 207 mV | 1.98 |
| ff_cold | 304.6 ps | 14.4 ps | 337 mV | 3.02 |
| ff_hot | 313.3 ps | 24.6 ps | 258 mV | 2.19 |

The worst resolve was 362.9 ps at ss_hot and 367.5 ps with doubled wire loads in the CI run, so the larger pair does not slow the comparator.

The latch bench at the locked corners (`signoff sim signoff/vibrad.toml latch --corner C`, commit b1a7cf1), both temperature ends:

| Process | Temperature | Slave swing | Loop gain | Least clock pair V_DS |
|---|---|---|---|---|
| ss | -40 C | 839 mVppd | 2.84 | 103.9 mV |
| ss | 125 C | 690 mVppd | 1.92 | 129.7 mV |
| tt | -40 C | 912 mVppd | 3.18 | 124.3 mV |
| tt | 125 C | 757 mVppd | 2.17 | 149.3 mV |
| ff | -40 C | 974 mVppd | 2.83 | 146.3 mV |
| ff | 125 C | 809 mVppd | 2.36 | 169.2 mV |

The least slave swing was 618 mVppd (ss, 125 C) in the CI run and the master's clock pair had 103.9 mV at ss, -40 C, which the change leaves as it was. The crossings with the 20-fin pair are in the note on crossed corners.

The larger pair also loads the master's outputs while it tracks, which narrows the master's noise bandwidth. The noise bench (`signoff sim signoff/vibrad.toml noise --corner C`) gives:

| Corner | Master latch, 12 fins | Master latch, 20 fins | Total, 12 fins | Total, 20 fins |
|---|---|---|---|---|
| ss_hot | 1.514 mV | 1.307 mV | 2.590 mV | 2.377 mV |
| ff_cold | 0.612 mV | 0.525 mV | 1.534 mV | 1.449 mV |

The 12-fin runs are on a scratch copy of commit 73a0852 and the 20-fin runs on commit b1a7cf1 (its configuration as of f924e4d). With the 20-fin pair at the failing crossing, the lane (commit f924e4d) carried 127 PRBS7 bits with no error, no window error and no decision error.

## Where it stands

With the 20-fin pair the noise bench's front-end operating point first failed at ff_hot and at ff, 0.735 V, -40 C with the high passives. Source stepping under KLU stopped, and the transient operating point that followed ended with "timestep too small" at the bias cell's `ncm`. The bench had skipped direct iteration and gmin stepping, and its slaves, which hold while their masters track, started at balance. With each slave started decided (a node set) and KLU's default steps, it found the operating point at every locked corner and at that crossing (commit 16f4a97):

| Run | Result |
|---|---|
| noise, tt / ss_cold / ss_hot / ff_cold / ff_hot | 1.764 / 1.452 / 2.377 / 1.449 / 2.297 mV (12-fin CI run of 2f85207: 1.53 to 2.59 mV) |
| noise, ff, 0.735 V, -40 C, res 1.15, cap 1.10 | 1.307 mV |
| lane at ss_cold, ss_hot, ff_hot (wire_cmp 1), `signoff sim` one corner a run | 0 errors, 0 window errors and 0 decision errors in 127 bits; margin error 1.38, 3.28 and 6.57 % |
| sub-ADC bench at ss_hot | DNL 0.380 LSB, 0 wrong decisions in 56 sequence cases |

The clean-clone CI run of commit b1f93ae, which carried the 20-fin pair and that noise bench, then stopped three runs:

- the lane at ff_cold, "timestep too small" at 5.50 ns with trouble at the clock input `ckip`, the trap that "Lane: step cap of 10 ps" met at 10 ps, here under the lane's 5 ps cap;
- the lane at ss_cold with doubled comparator wire, whose thresholds-in-use staircase found no initial operating point ("trouble with node xbias.ng");
- the sub-ADC bench at ff_cold, draw A, "timestep too small" at 8.00 ns with trouble at the bias cell's `ncm`. The same deck with a 4 ps cap ran to its end.

Every other lane, the comparator, latch and model benches at every corner, and the sub-ADC bench at the other four corners gave their figures in that run. Each stop is numerical, a time step or an operating point, and none is a wrong decision, but CI can't pass on a run that stops, so the latch went back to 12 fins (commit b74a8a7) and the noise bench to its source stepping (commit b0e223d), as they stood in the clean-clone CI run of commit 2f85207. The failure at the crossing stays open in the pending list. Taking the 20-fin pair again needs the lane's and the sub-ADC bench's clocked decks to run through those crossings, for example at a 4 ps cap, which costs about a quarter more CPU in the benches that already set the CI's length.
