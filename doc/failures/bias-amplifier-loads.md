# Bias: amplifier loads starved the input pairs

The first bias used rvt PMOS diode loads in all three error amplifiers. Their diode node sat near 0.27 V, only about 40 mV above the slvt pair's common source, so the diode-side input device ran in triode and the amplifiers had a gain of about three. The reference came out at 8.8 uA/fin, `vref_cm` 58 mV high and `vcm_in` 76 mV high.

We changed the loads to slvt PMOS. The diode node now sits near 0.4 V, close to the output level, which also removes most of the systematic offset. At tt the density is 9.8 uA/fin, `vref_cm` is within 2 mV of its replica and `vcm_in` within 5 mV of the divider.
