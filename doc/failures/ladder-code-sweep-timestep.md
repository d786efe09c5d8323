# Ladder: code sweep stopped at ss_cold

The transient that steps the code through 0 to 63 aborted at ss_cold with "timestep too small" on the bias divider node `ncm`, at the first code edge, while tt and the other corners ran. The kickback transient in the same deck ran.

Small capacitors on the divider levels and Gear integration did not help. Capping the step at 20 ps did, so the bench now runs the code sweep with that maximum step. The cause looks numerical, because the bias is quiet at that point and the same sweep runs at the other corners.
