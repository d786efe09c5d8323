# Channel: ideal lines slowed the transient

## What failed

A 6 ns pulse run of the channel alone took 21 s with a 1 ps maximum step, over 20,000 time points where 6,000 were expected.

## Cause

By default every lossless `T` line sets a breakpoint at its far end whenever the slope of its input changes. With more than a hundred lines in series, each edge spawns a cascade of breakpoints and the step is cut again and again.

## Fix

Every line carries `rel=10`, which lets the slope change by far more before a breakpoint is set. The run now takes one time point per maximum step. The decks also save only the output nodes. The pulse still matches the FFT of the `.ac` result within 0.02 % of its peak.
