# CI: the whole run over 30 minutes on 8 cores

The plan gives `.ci/run` 30 minutes on 8 cores (design review L16). Four clean-clone runs took 46.6 minutes (commit 6c49a36), 45.2 minutes (d22189b), 40.9 minutes (2f85207) and 41.1 minutes (c174f7a, which changes only records). With the sub-ADC bench (about 105 CPU-minutes over the five corners), the comparator's draws and three circuit faults (two of them reruns of the model bench at five corners), the run of ab0ba8d took 73.6 minutes, 58.0 of them in the spec check and 13.5 in the fault checks. With the logic's flow (104 CPU-minutes, 66.7 minutes of wall time) and the drift ramp (45.8 CPU-minutes over three processes) in, and the latch's four repeated runs out, the run of 785d548 took 89.1 minutes, 68.2 in the spec check and 19.6 in the fault checks, for about 658 CPU-minutes. The last run's figures are in the README's run table.

## Cause

The sign-off run keeps the 8 cores busy, so its length is its CPU time over 8. In the run of 2f85207 the benches took about 294 CPU-minutes in 38.1 minutes of sign-off, 96 % of what 8 cores give:

| Bench | Runs | CPU-minutes in all |
|---|---|---|
| lane, its own model build, training and thresholds in use included | 7 | 129 |
| comparator (one thread, wall time) | 10 | 85 |
| model | 5 | 43 |
| latch (one thread, wall time) | 10 | 28 |
| logic, noise, CTLE and the fault's logic run | 12 | 9 |

A run of 30 minutes leaves about 28 for the sign-off after the build and `make check`, so the benches would have to fit in about 215 CPU-minutes, 27 % less than now.

- Every clocked run steps at 5 ps or closer, and 92 % of its transient time is the BSIM-CMG devices' evaluation, at 3.5 to 3.8 Newton iterations a time point (Peak-distortion model, Run time). A cap of 7.5 or 10 ps stops with "timestep too small" a few ps after a clock crossing (failure note "Lane: step cap of 10 ps"), and an 8 ps cap moves the comparator's preamp reading by 0.1 mV.
- CI builds the model twelve times, five in the model bench and seven in the lanes, at 6.8 to 9.7 CPU-minutes each (about 100 CPU-minutes). The thresholds staircase needs a period for each of its 14 levels, and the ladder's 64 operating points take about 60 s.
- The sign-off starts its runs in the order of the rows, and the two lanes with doubled comparator wire come after every comparator and model run. They started 24.3 and 25.6 minutes into the sign-off and ran 13.6 and 12.4 minutes, so they end the run.

## Attempts

1. Model build (commit 34c2c8b and the runs before 6c49a36): the staircase went from 20 to 14 levels, the clockless runs step their sources, the sampler runs 2.6 ns, one pulse run steps at 10 ps, and the lane's transmitter and preamble start as early as the clocks allow. The model bench fell from 9.8 to 6.8 to 8.3 CPU-minutes. CI took 46.6 and 45.2 minutes.
2. Model build, second round (commits 7b32fc6 to 66ae570): the ladder's reference codes first and the 64 codes beside the staircase, no quiet period on the staircase, only the written vectors saved. The model bench's wall time at tt fell from 321 to 287 s, and its CPU time stayed near 530 s. Behavioural clock sources without breakpoints saved 9 to 14 % of the transient time but moved the thresholds by up to 0.49 mV, and were left out (failure note "Model: the model build over its CPU budget").
3. Comparator and latch benches (commits 7bb5b52 and 36d4816): the comparator's falling cases are aimed from their own samples, so one resolve run lands every case at most corners, every run caps its step at 4 ps, and the cases start one period earlier. The latch bench solves with KLU, which spares its operating point the true gmin and source stepping at tt and -40 C. The comparator took 7.1 to 10.4 minutes a run against 9.4 to 17.6 before, and the latch 2.2 to 3.2 against 2.0 to 6.3. The two doubled-wire comparator runs at the ss corners still needed a second resolve run. CI took 40.9 minutes.

## Where it stands

The 30 minutes are out of reach on this machine while each bench builds its own model, so the run is recorded in signoff/pending under `ci-time`. Each of the following would close it, and each changes what the design review fixed:

- One model build a corner, which the lane and model benches both read, would save about 40 CPU-minutes.
- Fewer corners for the lane, or fewer than 127 compared bits, would weaken the rows.
- On 12 cores the present benches' 294 CPU-minutes would take about 25 minutes.

In the run of 785d548 the flow is the longest single run. It starts first and routes with 3 threads beside the ngspice runs, and it ends about a minute before the spec check does, so a shorter flow would shorten the spec check only down to the lanes' and sub-ADC benches' end. The fault checks start only when the spec check ends, and the two model faults' ten model benches take most of their 19.6 minutes.

The clean-clone run of commit 0137898 took 86.3 minutes (spec check 66.5, fault checks 18.1) and about 648 CPU-minutes. The model bench now runs its own noise analysis, about 20 CPU-seconds in each of its fifteen runs and in each lane's model, and the record benches of the comparator's input structure left the tree, which CI did not run. The flow again ended about a minute before the spec check, after 65.1 minutes.

The clean-clone replica of commit 0ff73bb, with the crossed-corner cells, the second searches of the front end's operating point and a sixth fault (the halved capacitor judged again on track_margin, five more model benches), took 52.0 minutes on 8 cores (spec check 38.3, fault checks 13.0) and about 408 CPU-minutes. The machine was faster than that of 0137898: the flow took 32.0 minutes of wall time against 65.1, and the ramp 8.0 to 8.6 CPU-minutes a process against 15.2 to 15.7, with the same decks. Two lanes at ss_cold searched their front end's operating point twice, about 3 CPU-minutes more each.
