# Comparator: slave kickback flips the master

## What failed

The first comparator at tt decided wrongly in all four resolve cases (threshold 0 and +150 mV, 2 mV beyond it after a full-scale opposite sample). The preamp and master had settled to the right sign 100 ps before the sampling edge (master about +4 mV), yet the master regenerated to the old decision.

## Cause

The slave opens on the master's sampling edge. Its outputs still hold the previous decision, about 0.33 V apart, and collapse towards balance within 20 ps. That swing couples through the gate-drain capacitance of the slave's data pair (about 0.09 fF for 8 fins) back onto the master outputs, and pulled the master by about 9 mV towards the old decision while the master's regeneration pair was turning on.

## Fix

Every `cml_latch` carries neutralizing capacitors from each data input to the output of the same sign (`Cneutp`, `Cneutn`, 0.09 fF, equal to the data device's gate-drain capacitance). With them the comparator resolves all four cases at tt, and still resolves 0.3 mV beyond the threshold with doubled wire loads. The capacitors are ideal elements and track `cap_scale`, whereas the device capacitance does not, so the cancellation is within about 10 % at the slow and fast corners.
