# Model int2 deck stops at the slow crossing at 3.6 V

## Symptom

In `make sweeps`, the model bench's `benches/model/int2.sp` stopped in its pair sweep with "Timestep too small" at the bias block's reference transistor, at the crossing slow_cold_3v6 (ss MOS, wcs HBT and passives, -40 C, 3.6 V). The same deck runs at the three sign-off corners.

## Cause

The first point of the pair sweep forces x 0.4 V apart, and its operating point is solved from scratch. At -40 C and 3.6 V Newton did not converge within the default 50 iterations a sweep point, and ngspice fell back to stepping that failed at the bias reference.

## Fix

Not mended in the deck. The sweeps rerun every block deck of a corner once with `.option itl2=500` when one fails, and the crossing's parameters in `doc/sweeps.md` come from that second attempt. The sign-off corners never needed it. A pair sweep that starts at zero and steps outward would avoid the from-scratch point, and has not been tried.
