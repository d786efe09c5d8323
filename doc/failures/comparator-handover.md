# Comparator: the slave loses its decision at the master-slave hand-over

## What failed

The lane at ss_hot (draw A, FS code 24, taps 1 and 0) gave 25 to 30 errors in 127 bits, and 20 of the 40 thermometer codes of sub-ADC 0 were wrong. In the stored waveforms, comparator 3 of sub-ADC 0 held +119 mV against its threshold. Its master reached +220 mV by t_s + 100 ps and its slave +205 mV by t_s + 200 ps. The slave then fell to -32 mV at t_s + 300 ps and to the previous decision, -219 mV, at t_s + 450 ps, so the retiming latch passed on the old decision. Where the next symbol had the same sign, the slave held.

The comparator bench had passed at every corner because it held its input until t_s + 362 ps and fed the latches from an ideal bias current and ideal clocks.

## Cause

T/H k returns to track at t_s + 125 ps, so the preamp follows the next symbol while the latches still work on the held one. At t_s + 250 ps the master reopens and the slave closes on the same clock crossing. With an opposite full-scale symbol next, the preamp is already at about -198 mV and the master flips within the crossing (+130 mV at t_s + 250 ps, -114 mV 10 ps later). The slave's track tail is still half on at that moment (its clock at 0.395 V against 0.251 V), and its data pair steers that current towards the new master state faster than its 8-fin regeneration pair can hold the decision. The slave is at +23 mV by t_s + 270 ps and regenerates the wrong way. The earlier bench, rerun with its held value ending at t_s + 125 ps and with the slice's bias cell, decided three of its four cases wrongly at ss_hot and ff_hot and all four rightly at tt and at both cold corners.

## Fix

The regeneration pair of `cml_latch` grew from 8 to 12 fins, half as large again as the data pair. It has more gm at the crossing, and it also lifts the hold node, so the hold current rises above the track current. Both make the slave's hold win the crossing. The clock pair is unchanged, so the load on the clock buffers is the same.

The latch and comparator benches now drive the blocks as the slice does:

- bias from the `bias` cell, and clocks from 2 GHz bench phases (0.25 to 0.65 V, 25 ps edges, 50 ohm a side) through `clkbuf`
- each buffer loaded by a whole sub-ADC (seven comparators' latch clocks and retiming latches) and its T/H
- the input common mode and source impedance from the CTLE, the references from the ladder at FS code 31
- the held value from T/H k on buffer k, tracked again from t_s + 125 ps while an opposite full-scale input follows

The T/H keeps about 1 % of the full-scale step before each sample (2.6 mV at ss_hot), so the comparator bench runs each case once to its sampling edge and trims the stimulus so that the held value is 2 mV beyond the threshold there.

## Results

With the 8-fin regeneration pair, the new comparator bench, run standalone at ss_hot, never reaches a valid output in three of its four cases (zero_rise, zero_fall, top_rise), and the slave holds -218 mV, the previous decision, late in its hold. The fourth case (top_fall) resolves in 352 ps.

With the 12-fin pair:

Comparator bench (`signoff sim signoff/vibrad.toml comparator --corner C`, each with wire_cmp = 1 and 2):

| Corner | Resolve, wire_cmp 1 | Resolve, wire_cmp 2 | Preamp gain at 0 and +3 LSB | Slave time | Slave's least level in hold | Threshold at +3 LSB |
|---|---|---|---|---|---|---|
| tt | 319 ps | 322 ps | 1.53, 1.50 | 21 ps | 251 mV | 148.9 mV |
| ss_cold | 342 ps | 346 ps | 1.65, 1.62 | 22 ps | 241 mV | 133.5 mV |
| ss_hot | 353 ps | 358 ps | 1.18, 1.16 | 47 ps | 152 mV | 133.1 mV |
| ff_cold | 298 ps | 300 ps | 1.86, 1.83 | 13 ps | 329 mV | 162.2 mV |
| ff_hot | 305 ps | 308 ps | 1.33, 1.29 | 31 ps | 218 mV | 170.6 mV |

Every case decides rightly and holds to the end of the window. The trim leaves the held overdrive between 1.94 and 2.00 mV. The threshold at +3 LSB is the ladder's own at FS code 31 at each corner, not 150 mV. The preamp gain is read at the sampling edge, from the change that the trim makes there. The table came from the bench before its last change of starting guess. Rerun as committed, it gave the same figures at tt, ss_cold, ss_hot and ff_hot, and its operating point failed at ff_cold.

Latch bench (`signoff sim signoff/vibrad.toml latch --corner C`), slave swing and the diagnostics beside it:

| Process | Temperature | Slave swing | Loop gain (imbalance when read) | Least clock pair V_DS |
|---|---|---|---|---|
| ss | -40 C | 726 mVppd | 2.05 (14 mV) | 98.8 mV, master in track |
| ss | 125 C | 577 mVppd | 1.46 (2 mV) | 127 mV |
| tt | -40 C | 860 mVppd | 2.28 (2 mV) | 115 mV |
| tt | 125 C | 668 mVppd | 1.63 (1 mV) | 141 mV |
| ff | -40 C | 893 mVppd | 2.34 (87 mV) | 120 mV |
| ff | 125 C | 737 mVppd | 1.80 (10 mV) | 150 mV |

The operating point of the latch bench fails under sign-off at ss, -40 C and ff, 125 C (see "Latch and comparator benches: operating point"). The ss, -40 C row is from the same bench without its bias nodesets, and the ff, 125 C row from an earlier version that read the loop gain as gm times the output drop over the regeneration current. The master's clock pair has 98.8 mV across it in track at ss, -40 C, 1.2 mV short of the 0.1 V that the two-device stack was planned for. That voltage is set by the preamp's output level and the data pair, neither of which changed here, and no earlier bench measured it in track.

The lane at ss_hot, `signoff sim signoff/vibrad.toml lane --corner ss_hot`, picks FS code 24 and taps 1 and 0 from its own pulse estimate and gives 0 errors in 127 bits and 0 window errors, at 1.35 pJ/bit. With doubled comparator wire (wire_cmp = 2) it also gives 0 errors in 127 bits. The lane at tt gives 0 errors in 127 bits, 0 window errors and 1.90 pJ/bit (1.85 pJ/bit before).
