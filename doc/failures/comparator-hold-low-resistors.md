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

## The slave in a cell of its own

Since commit daaea20 the master is the cell `cml_master` and the slave keeps `cml_latch`, so the slave can be sized for its own hold without loading the master's outputs or changing its noise. With the master at 12 fins, a larger slave pair alone did not mend the crossing. The comparator bench at `ss_rc_fast_hot` (commit 7597710 for the first row, scratch copies of it with only the slave changed for the others) gave:

| Slave | Cases resolved | Worst resolved case | Slowest slave, resolved cases | Slave's least level in hold, resolved cases |
|---|---|---|---|---|
| 20-fin pair, rvt hold tail | 4 of 14 | 351.4 ps | 85.7 ps | 14.2 mV |
| 24-fin pair, rvt hold tail | 10 of 14 | 358.7 ps | 148.9 ps | 10.7 mV |
| 20-fin pair, rvt hold tail, 6-fin data pair | 3 of 14 | 351.4 ps | 93.7 ps | 32.8 mV |
| 12-fin pair, lvt hold tail | 6 of 14 | 358.7 ps | 82.3 ps | 29.5 mV |
| 16-fin pair, lvt hold tail | 10 of 14 | 353.8 ps | 140.1 ps | 119.9 mV |
| 20-fin pair, lvt hold tail | 10 of 14 | 353.6 ps | 144.9 ps | 146.0 mV |
| 24-fin pair, lvt hold tail | 10 of 14 | 353.5 ps | 144.9 ps | 154.4 mV |

The hold tail is the slave's clock device that the master's track clock drives. As an lvt device it turns on earlier in the crossing than the rvt track tail turns off, so the slave holds before its data pair can follow the master, and its hold current rises. The 20-fin pair with the lvt hold tail was taken (commit c712f55). The 24-fin pair adds 8 mV and loads the slave's outputs more.

The other four cases (sub-ADC 0 at threshold 6 rising and 0 falling, sub-ADC 2 at 5 rising and 1 falling) fail with every slave above, because the master loses its decision while it holds. In a run of the 20-fin, lvt-tail deck with the master's and slave's outputs saved (sub-ADC 0, threshold 6, rising), the preamp was at +3 mV at the sampling edge and the master at +21 mV 50 ps later. The preamp then followed the next symbol, a full scale the other way, to -161 mV 70 ps after the edge, and the master followed it through its data pair to -209 mV while its own tail was off. The slave followed the master. With 20 fins in the master as well (commit f924e4d) these cases resolved, so they need the master's cell. The slave's worst time of 144.9 ps in the resolved cases comes from the master too. The master reaches 125 mV about 90 ps after the edge there, and the slave stays within a few millivolts of it.

## Results with the slave's own cell

The comparator bench at the locked corners (`signoff sim signoff/vibrad.toml comparator --corner C`, commit d6ce368, whose cells are those of c712f55):

| Corner | Resolve | Slave time | Slave's least level in hold | Least preamp gain |
|---|---|---|---|---|
| tt | 327.5 ps | 23.4 ps | 348.2 mV | 2.53 |
| ss_cold | 349.6 ps | 22.4 ps | 333.0 mV | 2.72 |
| ss_hot | 362.5 ps | 45.2 ps | 269.7 mV | 2.00 |
| ss_hot, wire_cmp 2 | 367.1 ps | 46.4 ps | 273.3 mV | 1.98 |
| ff_cold | 304.6 ps | 14.4 ps | 403.6 mV | 3.02 |
| ff_hot | 313.2 ps | 28.5 ps | 315.0 mV | 2.19 |

Every locked and project row of the comparator and latch benches is met. The resolve times are within 0.2 ps of those with the 20-fin pair in both latches (commit b1a7cf1), because the retiming latch sets them.

At the failing crossing the same commit gives the figures of the 20-fin, lvt-tail row above: 10 of 14 cases resolve within 353.6 ps, and the bench prints 750 ps for the four that the master loses.

The latch bench (`signoff sim signoff/vibrad.toml latch --corner C`, commit d6ce368) reads the swing on the slave and the loop gain and clock headroom on the master, so only the swing moves with the slave:

| Process | Temperature | Slave swing | Master loop gain | Least master clock device V_DS in track |
|---|---|---|---|---|
| ss | -40 C | 891.6 mVppd | 2.05 | 104.0 mV |
| ss | 125 C | 759.4 mVppd | 1.46 | 129.9 mV |
| tt | -40 C | 958.1 mVppd | 2.26 | 124.5 mV |
| tt | 125 C | 816.4 mVppd | 1.63 | 149.6 mV |
| ff | -40 C | 1015.6 mVppd | 2.21 | 146.7 mV |
| ff | 125 C | 862.6 mVppd | 1.76 | 169.7 mV |

At the failing crossing the latch bench (`signoff sim benches/crossed_corners.toml latch --corner ss_rc_fast_hot`, commit d6ce368) gives a slave swing of 628.6 mVppd against 374 mVppd with 12 fins and 529 mVppd with 20 fins in both latches, and the master keeps its loop gain of 1.14 and 137.1 mV across its clock device.

The lane at ss_hot (`signoff sim signoff/vibrad.toml lane --corner ss_hot --at wire_cmp=1`, commit d6ce368) carried 127 PRBS7 bits with no error, no window error and no decision error, at FS code 21 with taps 1 and 0. Its margin error was 3.26 %, the thresholds in use deviated by at most 0.60 mV, and the slice took 1.505 pJ/bit against 1.472 pJ/bit with the 20-fin pair and an rvt hold tail (commit 7597710), because the hold tail draws more current. With doubled comparator wire (`--at wire_cmp=2`, commit b03d4c3, whose cells and benches are those of d6ce368) it gave the same at FS code 26, with a margin error of 3.79 %, 0.74 mV of threshold deviation and 1.512 pJ/bit. The noise bench at ss_hot (commit d6ce368) gives 2.589 mV in total and 1.513 mV from the master latch, as with 12 fins in both latches, because the master's load is unchanged.

## The simulator stops of the clean-clone CI run of b1f93ae

With the slave's own cell (commit c712f55) the three runs that stopped there ran through on their first attempt. The lane at ff_cold gave 0 errors in 127 bits, no window error and no decision error (margin error 0.54 %), and took 665.5 CPU-seconds. The lane at ss_cold with doubled wire gave the same (margin error 1.18 %) in 681.4 CPU-seconds. The sub-ADC bench at ff_cold gave a DNL of 0.383 LSB and no wrong decision in 56 sequence cases, in 641.2 CPU-seconds.

The stops still come back with the b1f93ae cells, a 20-fin pair and an rvt hold tail in both latches, so the benches now take a second attempt. A lane, thresholds-in-use or sub-ADC deck that stops is run once more with the bias cell's nodes and outputs started at the cell's own operating point (`.nodeset` lines from an `op` of the bias cell alone, about 0.05 s) and the time step capped at 4 ps. The first attempt's deck and log stay beside the second as `NAME.first.sp` and `NAME.first.log`, and the bench prints a line without a figure. A deck that runs through the first time is unchanged, as are its figures and CPU time. The nodesets here are the cell's own solution at the run's corner, not a guessed level as in "Latch and comparator benches: operating point", and they are used only after the search without them has failed.

The second attempt was checked on a scratch copy of commit d6ce368 with the b1f93ae cells:

| Run | First attempt | Second attempt |
|---|---|---|
| lane at ss_cold, wire_cmp 2 | the thresholds-in-use staircase found no initial operating point (gmin and source stepping failed, "trouble with node xbias.ng") | converged after dynamic gmin stepping, with 0 errors, 0 window errors and 0 decision errors in 127 bits, margin error 1.12 %, threshold deviation 0.50 mV and 687.6 CPU-seconds for the bench |
| sub-ADC bench at ff_cold | draw A stopped at 8.0025 ns, "timestep too small" at `xbias.ncm` | ran to its end, with a DNL of 0.382 LSB, 0 wrong decisions in 56 sequence cases and 788.3 CPU-seconds for the bench |
| lane at ff_cold, wire_cmp 1 | the lane deck stopped at 5.5025 ns, "timestep too small" at the clock input `ckip` | ran to its end, with 0 errors, 0 window errors and 0 decision errors in 127 bits, margin error 0.72 %, 448.1 CPU-seconds for the lane deck's two attempts and 821.7 for the bench |

A standalone deck of the thresholds-in-use staircase at ss_cold with doubled wire and the b1f93ae cells also failed with the latches started by `.nodeset` in place of `.ic`, with source stepping straight away, and converged with the bias cell's nodes started at the front end's operating point. The second attempt costs the stopped first attempt as well, which at the sub-ADC bench's ff_cold draw A is nearly a whole run (8.00 of 8.62 ns). Every CPU figure in this section and the one above is from runs on a machine shared with other simulations (load 8 to 12 on 8 cores), where CPU times rise by up to 40 %.

## Where the slave stands

The slave meets its project rows at every locked corner with the lvt hold tail, and at the failing crossing it holds every case that its master decides (146.0 mV or more). The crossing still prints 750 ps for four cases, and the slave time of its resolved cases is up to 144.9 ps against the 125 ps of the project row, both set by the master's weak hold and slow regeneration with low resistors. Those belong to the master's cell, and the failure stays open until the master holds through its preamp's move to the next symbol.

## The master's hold

The master's cell then took the same hold as the slave: a 20-fin regeneration pair on a 12-fin lvt hold tail, with its 32-fin slvt data pair from the fourth attempt of "Noise at the ADC input" left as it was (commit 89a5d09 onwards). With the preamp's higher gain the master now sees a larger move of its inputs towards the next symbol while it holds, and the 12-fin pair on an rvt tail could not hold against it.

At the failing crossing the comparator bench then resolves every case (`signoff sim benches/crossed_corners.toml comparator --corner ss_rc_fast_hot`, a scratch copy of a1a1276 with only the master's hold changed):

| Figure | 12-fin master hold | 20-fin master hold, lvt tail |
|---|---|---|
| Cases resolved | 10 of 14 | 14 of 14 |
| Worst resolve | 750 ps | 353.4 ps |
| Slave time, slowest case | 144.9 ps | 28.2 ps |
| Slave's least level in hold | 146.0 mV | 237.3 mV |

At the locked corners with the final cells (commit 167095d, one `signoff sim` a corner) every comparator and latch row is met:

| Corner | Resolve | Slave time | Slave's least level in hold |
|---|---|---|---|
| tt | 327.4 ps | 13.4 ps | 349.9 mV |
| ss_cold | 349.6 ps | 15.2 ps | 327.8 mV |
| ss_hot | 362.4 ps | 22.4 ps | 286.8 mV |
| ss_hot, wire_cmp 2 | 367.1 ps | 26.0 ps | 286.9 mV |
| ff_cold | 304.5 ps | 12.0 ps | 405.8 mV |
| ff_hot | 313.2 ps | 14.6 ps | 350.4 mV |

| Process | Slave swing at -40 / 125 C | Master clock device V_DS at -40 / 125 C |
|---|---|---|
| ss | 911.1 / 786.9 mVppd | 133.0 / 167.2 mV |
| tt | 983.8 / 853.7 mVppd | 147.2 / 182.3 mV |
| ff | 1045.1 / 905.8 mVppd | 165.4 / 198.8 mV |

The crossings on the final cells are in the note on crossed corners.
