# Comparator bench: seven thresholds on four sub-ADCs

## What failed

The comparator bench had resolved only the comparators at thresholds 0 and +3 LSB of one sub-ADC (design review, finding L14). We rebuilt it on four sub-ADCs, each behind its own T/H and clock buffer, with every threshold in both signs. Its first full run at ss_hot (commit f0ce1c6, with the plate parasitics of commit 47b1ee1 in the clock buffer) gave 750 ps in six of its seven rising cases. Each of them decided rightly, and then the slave fell to -317 mV late in its hold, so the output never became valid.

## Cause

The slave lost its decision at the master-slave hand-over, because the clock buffer's new bottom plates had doubled the latch clock's crossing time. The bench of two sub-ADCs failed the same way with those plates. The cause and the clock buffer's fix are in "Clock buffer: the coupling capacitors' bottom plates slowed the latch clock".

## How the bench finds its thresholds

Two earlier versions of the bench set their levels badly, and neither was used for a figure:

- A clocked staircase without the full-scale samples missed the resolve runs' overdrive by 0.3 to 4.9 mV at tt. Each T/H's held level moves with the other T/Hs' levels through their kicks on the shared CTLE, and the staircase had none of the full-scale steps.
- Probe levels on four samples of each T/H (two thresholds, two levels each, 1 ns apart) gave preamp gains of 1.61 and 1.66 at ss_hot for two of the thresholds probed first on their T/H, against 2.03 to 2.18 for the others. The threshold must be read on the same sample, with the same samples before it, as the resolve case.

The bench now runs each rising case twice up to the last sampling edge, at its reference over 0.89 less and plus 4 mV, and takes the threshold and gain from the preamp's output at the master's sampling edge, as the earlier bench did in separate runs. The falling cases are the mirror image of the rising ones (every stimulus negated, threshold j traded for 6-j), so the same two runs serve them. In the bench of commit 2256e49, where each sign had its own resolve run, the held values of the falling runs matched the negated rising ones within 0.16 mV at every corner.

The preamp keeps a little of the sample before, so the threshold depends on the sequence. After the low full scale the threshold at 0 LSB lies at -0.20 mV at tt, -2.32 mV at ss_hot and -4.71 mV at ss_hot with doubled comparator wire, and after a level near 0 LSB (the first version's staircase) at -0.001 mV at tt. The bench keeps the earlier bench's choice and sets each case 2 mV beyond its threshold in the resolve sequence.

## Results

Comparator bench (`signoff sim signoff/vibrad.toml comparator --corner C --at wire_cmp=W`, commit 2256e49; the ss_hot run with wire_cmp = 1 came from a copy that differed from it in comments only). Overdrive is the preamp's output at the sampling edge over its gain, against the threshold in sequence. Runs counts the resolve runs of each sign after the two threshold runs. CPU is user time on the shared machine, with up to eight other simulations running.

| Corner | wire_cmp | resolve_ps | Worst threshold (sub-ADC) | Reset after the edge | Slave time | Least slave level in hold | Least preamp gain | Overdrive | Runs, rising and falling | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 327.2 ps | 3 (0) | 26.9 ps | 20.0 ps | 236 mV | 2.77 | 1.995 to 2.046 mV | 1, 1 | 11.4 min |
| ss_cold | 1 | 349.4 ps | 3 (0) | 31.8 ps | 19.5 ps | 218 mV | 2.98 | 1.987 to 2.041 mV | 2, 1 | 14.7 min |
| ss_hot | 1 | 362.7 ps | 3 (0) | 37.2 ps | 41.5 ps | 135 mV | 2.15 | 1.981 to 2.041 mV | 2, 2 | 15.4 min |
| ff_cold | 1 | 304.1 ps | 3 (0) | 19.9 ps | 12.6 ps | 311 mV | 3.35 | 1.982 to 2.048 mV | 1, 2 | 16.6 min |
| ff_hot | 1 | 312.9 ps | 3 (0) | 23.9 ps | 23.7 ps | 204 mV | 2.40 | 1.977 to 2.028 mV | 2, 1 | 16.9 min |
| ss_cold | 2 | 353.7 ps | 3 (0) | 37.3 ps | 21.0 ps | 225 mV | 2.95 | 1.969 to 2.038 mV | 2, 2 | 15.6 min |
| ss_hot | 2 | 367.4 ps | 6 (0) | 43.8 ps | 44.9 ps | 146 mV | 2.13 | 1.969 to 2.042 mV | 2, 2 | 16.2 min |

Every case of every run decides rightly and holds its output to the end of its window, and every run meets the 400 ps limit. The worst case is a rising one on sub-ADC 0 at every corner. Its output waits for the retiming latch, whose clock comes 9 to 16 ps after the latch clock crossing, so the figure follows the clock buffer's skew much more than the overdrive: at tt a case gave 315.884 ps at 1.997 mV and at 2.046 mV of overdrive (two versions of the bench, both on the clock buffer of commit 47b1ee1).

The earlier bench (commit 037c980) gave 361 ps at ss_hot for its four cases and took 10.7 CPU-minutes there. The new one gives 362.7 ps over fourteen cases, and takes 11.4 to 16.9 CPU-minutes a run, more than the 8 minutes that were planned. Two threshold runs of 2.8 ns and one or two resolve runs of 3.55 ns for each sign make 12.7 to 19.8 ns of a deck twice the size of the earlier one. The resolve runs repeat when any case lies more than 50 uV from 2 mV, which the figure does not need at this accuracy.

## One resolve run for both signs

Ten sign-off runs of that bench (five corners, wire_cmp 1 and 2) put the CI over its 30 minutes, so we shortened the resolve runs:

- Every case now runs in one resolve run of 5.55 ns. Each T/H samples the low full scale, its rising cases with the low full scale between them, then the high full scale, and its falling cases with the high full scale between and after them. A falling case is sampled 2 ns after the rising case that it mirrors and gets its negated level.
- A resolve run is accepted when the overdrive of every case lies between 1.5 and 2.0 mV, and the first run aims at 1.75 mV. Otherwise every case is trimmed towards 1.75 mV and the run is repeated, twice at most, and the bench fails if the third run still has a case outside the window. An overdrive above 2.0 mV always forces a repeat. One under 2.0 mV is the harder test, so the figure stays on the safe side.
- The deck prints the overdrive range of each resolve run, the least and largest overdrive of the accepted one (overdrive_least_mv, overdrive_largest_mv) and the number of resolve runs (resolve_runs).

A run is now an operating point, the two threshold runs of 2.8 ns and one to three resolve runs of 5.55 ns, so 11.15 to 22.25 ns of the deck against 12.7 to 19.8 ns before. The time step, the order of full scale and case, the end of the held value and every figure are kept, except that the resolve runs are now counted once.

The two threshold runs stay separate. In a single run the second probe of a T/H's first threshold would have the other threshold's probe two samples before it, where the resolve case has the low full scale, and that sequence gave the low gains described above. The gain sets the reported overdrive, so both of its probes must have the samples before them that the resolve case has.

In the first run at commit addee6d the rising cases land within 0.05 mV of their aim at tt and within 0.23 mV at ss_hot with wire_cmp = 2. The falling ones land worse. Their levels come from the rising cases' mirror, which follows a long low full scale from the operating point, while each falling case follows a single high full-scale sample after the rising ones. At tt they land 0.09 mV below to 0.18 mV above their aim, but at ss_hot with wire_cmp = 2 four of the seven lie 0.7 to 4.6 mV short of it, three of them on the wrong side of their thresholds. The first run at commit 8a18f70 spans -2.80 to 2.03 mV. That corner needs a second run, after which every case lies within 0.18 mV of its aim at both commits. The overdrive is read from the preamp in the resolve run itself, so the landing moves only the aim and never the figure.

The figure does not follow the overdrive. The worst case at tt (threshold 3 on sub-ADC 0) gives 327.233 ps at 1.998 mV of overdrive in the old bench and at 1.798 and 1.748 mV in the new one (commits addee6d and 8a18f70), and the worst at ss_hot with wire_cmp = 2 gives 367.391 ps against 367.4 ps.

Comparator bench (`signoff sim signoff/vibrad.toml comparator --corner C --at wire_cmp=W`). Resolve runs gives the runs of each sign in the old bench. Time points are the rows of the threshold and resolve runs. CPU is the user time of the whole run from /usr/bin/time, on the shared machine of eight threads with the load average given, and it follows the load by up to half for the same run, so the time points are the better measure of the change.

| Corner | wire_cmp | Commit | resolve_ps | Worst threshold (sub-ADC) | Reset after the edge | Overdrive | Resolve runs | Time points | CPU | Load |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5beca78 (old bench) | 327.233 ps | 3 (0) | 26.93 ps | 1.995 to 2.046 mV | 1, 1 | 7,374 | 9.0 min | 3.3 to 4 |
| tt | 1 | addee6d | 327.233 ps | 3 (0) | 26.93 ps | 1.711 to 1.981 mV | 1 | 6,513 | 10.2 min | 4 to 9 |
| tt | 1 | 8a18f70 | 327.233 ps | 3 (0) | 26.93 ps | 1.661 to 1.931 mV | 1 | 6,513 | 9.1 min | 2.6 to 15 |
| ss_hot | 2 | 2256e49 (old bench, table above) | 367.4 ps | 6 (0) | 43.8 ps | 1.969 to 2.042 mV | 2, 2 | | 16.2 min | up to 8 other runs |
| ss_hot | 2 | addee6d | 367.391 ps | 3 (0) | 43.79 ps | 1.728 to 1.979 mV | 2 | 9,762 | 13.7 min | 3 to 9 |
| ss_hot | 2 | 8a18f70 | 367.391 ps | 3 (0) | 43.79 ps | 1.678 to 1.929 mV | 2 | 9,762 | 13.1 min | 2.6 to 15 |

Commit addee6d aimed at 1.8 mV and accepted 1.6 to 2.0 mV. The deck as committed differs from commit 8a18f70 in one comment only. The worst threshold at ss_hot moved from 6 to 3 on sub-ADC 0, and threshold 6 gives 367.188 ps in the new bench.

The change cuts the time points by 12 % at tt, and the simulated time by 16 % at ss_hot with wire_cmp = 2, where the falling cases still need their second run. It does not reach the 7 CPU-minutes that the CI needs. At the lightest load we saw, a threshold run of 1,632 points took 92 s, and each operating point takes about 15 s, so a run with one resolve run needs about 7 CPU-minutes on a quiet machine and a run with two about 10.5. The rest must come from the falling cases landing in the first run, for example from threshold runs that read the falling cases in their own place, which we have not tried.
