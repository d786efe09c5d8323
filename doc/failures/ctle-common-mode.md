# CTLE output common mode against vref_cm

The CTLE was first sized against an ideal vbn that gives 10 uA per fin at 0.15 V of drain. With 130 tail fins and 180 ohm loads its output common mode was 0.449 V at tt. Once the bias cell was in the testbench the output sat 36 mV above vref_cm at tt and 42 mV at ss_cold.

The bias cell sets vbn for 10 uA per fin at 0.3 V of drain, while the CTLE tails run at about 0.18 V, so the tails carried about 9 uA per fin. The fix is 150 tail fins and 185 ohm loads, which puts the output within 1 mV of vref_cm at tt and within 12 mV at every other corner. The residue comes from the tails' drain voltage, which differs from the replica's.
