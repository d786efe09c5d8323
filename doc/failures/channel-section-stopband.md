# Channel: stop band from the lumped loss

## What failed

The first channel netlist lumped the loss of the host stripline into 24 sections between ideal delay lines, about 80 ps of delay each. Its |S21| departed from the continuous line with the same per-metre parameters by 0.6 dB at 4 GHz to 6 GHz, and the phase by several degrees near 8 GHz.

## Cause

Each lump of series skin impedance and shunt dielectric admittance reflects a few percent, and the reflections of a periodic chain add in phase at f = 1 / (2 td) of one section. At 80 ps that frequency is 6 GHz, inside the band that sets the pulse response.

## Fix

Sections are sized so that none holds more than 30 ps of delay (64 on the host stripline, 10 on the module trace), which moves the stop band above 17 GHz. The netlist now follows the continuous line within 0.01 dB up to 8 GHz and 0.06 dB up to 16 GHz. A test compares the two.
