# Ladder: FS not proportional to code + 1

## What failed

The logic reads cluster levels in DAC steps, so FS must follow code + 1 within 2 % over codes 8 to 63 at every corner. The first ladder's FS/(code + 1) fell from 13.06 to 11.44 mVppd between codes 8 and 63 at tt. Measured as the largest deviation from the mean over codes 8 to 63 (DC code sweep, no preamp loads), it was 6.9 % at tt, 5.8 % at ss_cold, 7.0 % at ss_hot, 6.6 % at ff_cold and 8.9 % at ff_hot.

## Cause

The PMOS sources sit between `vdd` and the top tap, which rises to within 0.1 V of the supply at code 63. Their reference device worked at a fixed drain level set for code 31, so every source lost current against it as the code grew (about 20 % on the PMOS half). The NMOS half lost about 4 % the same way, between 0.43 and 0.30 V on the bottom tap.

## Fix

Each reference device is now driven by a two-stage amplifier that holds its drain at its own end tap (tp3 for the PMOS reference, tm3 for the NMOS one), so every source works at the reference's drain voltage at any code. Three points mattered:

- A single 5-transistor stage had a gain of about 5 and left 20 to 30 mV of error at code 63. The loads are now stacked pairs, and the second stage is the same device type as the first stage's mirror, to avoid a systematic offset.
- The first stage's input devices ran out of drain voltage at the top codes until their load and input flavours were chosen for the tap's level (RVT inputs under SLVT loads on the PMOS side, SLVT PMOS inputs over SLVT loads on the NMOS side).
- The reference currents followed the tap voltages through their own output conductance (about 10 % over the range) until each got a cascode: an SLVT device with its gate on `vref_cm` for the PMOS reference's sink, and an LVT device with its gate on `vbp` for the NMOS reference's source.

The cascodes leave the units about 20 % under 5 uA, so the string resistor went from 170 to 196 ohm to bring FS back to 400 mVppd at code 31 at tt. The dominant pole of each loop is 4 pF on the DAC's gate line.

The figures after the fix are in the ladder rows of the interfaces note. At ss_hot the NMOS reference's cascode has about 0.1 V across it at the low codes, where it starts to leave saturation, and that corner keeps the largest deviation.
