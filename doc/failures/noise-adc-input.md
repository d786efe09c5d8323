# Noise at the ADC input: the comparator's own noise is over the model's 1.5 mV

## What failed

The model's error-rate estimates assume 1.5 mV rms of noise at the ADC input. The noise bench (`benches/noise.py`, runs of 2026-12-20 at commit c03e32f, `signoff sim signoff/vibrad.toml noise --corner CORNER`) gives more than that at four of the five corners, so the `adc_noise` row fails at tt, ss_cold, ss_hot and ff_hot:

| Corner | Front end | Preamp reset | Hold short | Preamp | Master latch | Total (mV rms) |
|---|---|---|---|---|---|---|
| tt | 0.598 | 0.675 | 0.227 | 1.328 | 0.828 | 1.820 |
| ss_cold | 0.504 | 0.567 | 0.192 | 1.100 | 0.656 | 1.501 |
| ss_hot | 0.615 | 0.739 | 0.251 | 1.813 | 1.433 | 2.516 |
| ff_cold | 0.596 | 0.635 | 0.212 | 1.038 | 0.548 | 1.477 |
| ff_hot | 0.710 | 0.826 | 0.277 | 1.721 | 1.186 | 2.373 |

Every term is referred to the held value. The terms are defined in the Peak-distortion model note, section Noise at the ADC input.

## Cause

The comparator costs the excess. The front end (termination, CTLE and T/H switch) and the two reset terms add to 0.78 to 1.12 mV, which fits at every corner. The preamp and the master latch add 1.17 to 2.31 mV on top.

- The preamp's outputs carry only the master's data pair, the junctions and the wire behind 5.2 kohm, so they are wide-band. Integrated at the preamp's output, the centre preamp's own devices give 1.34 to 2.41 mV at the input. At the master's output at tt the input pair gives two thirds of the preamp's noise power and the load resistors the rest.
- The preamp's gain is 2.33 (ss_hot) to 3.65 (ff_cold) and the master's in track 1.16 to 1.73, so the master's noise is divided by the preamp gain times k only (2.1 to 3.2). Its own devices give 0.55 to 1.43 mV at the input while it tracks. Its noise during regeneration is not simulated.
- At the hot corners the preamp's gain is least and kT is largest, so both terms peak at ss_hot and ff_hot.

## Attempts in the bench

These changed only how the bench measures, toward the slice as it is wired. None brought the total under 1.5 mV.

1. The preamp's noise was integrated at its own output, with the seven masters as its load. Its term was 1.71 mV at the input at tt, which with the front end (0.60 mV) and the reset (0.68 mV) makes 1.93 mV.
2. The preamp's and the master's noise were integrated at the master's output, the master tracking at the latch clock levels of its clock buffer, which is the master's sampling bandwidth. The preamp's term fell to 1.37 mV and the master's own term (0.88 mV) appeared: 1.86 mV at tt.
3. T/H 0 carries its whole sub-ADC, so each master is loaded by its slave and converter: 1.80 mV at tt, 1.49 at ss_cold, 2.49 at ss_hot, 1.46 at ff_cold and 2.36 at ff_hot. This is the bench as committed, with the hold short's kT/C (0.19 to 0.28 mV) added after it, which takes ss_cold just over 1.5 mV.

## Proposed fix

The cells are not changed here. Scratch runs of the bench at ss_hot on a copy of the sign-off netlist with capacitors (times cap_scale) added inside the cells (commit c03e32f, the committed cells untouched):

| Change | Preamp | Master latch | Total (mV rms) |
|---|---|---|---|
| none | 1.813 | 1.433 | 2.516 |
| 4 fF on each preamp output | 0.972 | 1.428 | 1.994 |
| 4 fF on each preamp output and 2 fF on each master output | 0.906 | 0.959 | 1.652 |

Limiting the preamp's bandwidth is the cheapest step. The 4 fF add about 21 ps to the preamp's output time constant (5.2 kohm), which must still settle in the 125 ps from the T/H's sampling edge to the master's, so the comparator and lane benches must confirm it. A capacitor on the master's outputs slows its regeneration as well. The remaining excess needs more preamp gain at the hot corners or larger coupling capacitors for the reset terms, and it is a change of the comparator's design. The row stays in `signoff/pending` until then.
