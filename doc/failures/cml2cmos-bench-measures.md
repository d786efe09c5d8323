# cml2cmos: testbench measurements

The first testbench ran its measurements as `.meas` lines in the netlist and combined them with `let` in the control block. The run stopped with "RHS invalid", because in a batch run with a control block the `.meas` results are printed but are never made into vectors. A `when v(dp,dn)=0` condition failed in the same way, since `meas` does not accept a differential vector.

We moved every measurement into the control block as `meas` commands, compared the two inputs with `when v(dp)=v(dn)`, and took the thresholds at fractions of vdd from level sources in the deck (`half`, `high`, `low`), so the same deck works at every corner. A failed `meas` now leaves its vector undefined, and the runner stops on the error instead of printing a stale figure.
