# Park detector blind to a removed IBIAS

## Symptom

An early park detector watched only the tail reference current (a copy from the second cell's pmos mirror into a resistor, then an inverter). In the bias-absent transient at fast_hot it did not park the integrators after IBIAS was removed at 40 us. At 53 to 55 us the tails still carried 74 uA (int1) and 37 uA (int2), and the clamp was still low.

## Cause

The cascaded delta-Vbe cells compress IBIAS. With 1% of IBIAS the tails are still near 90% of their design current, so the tail reference falls only once IBIAS is down to nanoamperes. After removal the reference nodes (XCREF, the pmos gates and their capacitors to VDDA) discharge through diode-connected devices, whose current falls roughly as C n Vt / t. That takes tens of microseconds to reach the nanoampere range, and the park would follow just as slowly.

## Fix

XQD copies IBIAS itself, one to one with XQREF, and pulls dn low against the 1.95 Mohm XRPU. The park therefore follows IBIAS directly and releases above about 1 uA (0.86, 1.04 and 1.25 uA at slow_cold, tt and fast_hot in a DC sweep of sp_bias). The tail reference copy stays in the pull-down path in series with XQD (see `bias_detector_early_release.md`). In the same transient the clamp is now at VDDA over 53 to 55 us.
