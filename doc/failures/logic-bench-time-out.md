# Logic: the bench's time-out in a loaded CI run

The CI run of commit 7285050 (the run that decides whether a submission lands) ended SIGNOFF FAIL: sign-off found the logic bench's row logic_bench failing without any fault planted, and so also counted the planted FS-loop fault as catching nothing. Only the tail of that run's output could be read here, so the bench's own log was not seen.

## Cause

The cause below is what the figures point to, not what that log said. The logic bench had a time-out of 10 minutes. It takes 8.1 CPU-minutes (487 s in the clean-clone CI run of 605d6a8, three cases of 10^5 words taking 432 s of them), and in that run, with every core busy with ngspice, it took 9 minutes of wall time. Run alone on this machine under `signoff sim` it takes 8 minutes 16 s and passes its 15 cases. A run that shares the cores a little more passes 10 minutes, and sign-off takes the time-out as a failed row. The model bench (5 to 8 minutes of wall time against 12), the sub-ADC bench (18 to 20 against 30) and the lane (16 to 19 against 30) had little more room.

## Fix

The time-outs are there for a hung run, never as a limit: the logic bench has 30 minutes, the model bench 20, the lane and the sub-ADC bench 45. The bench's work and its 15 cases are as they were. In the clean-clone CI run of commit ab0ba8d the logic bench took 471.5 CPU-seconds and 8.9 minutes of wall time and passed, and the run ended SIGNOFF OPEN.
