# Pair collector-emitter voltage below plan

## Symptom

The first operating point at tt put int1's pair at Vce = 0.53 V instead of the planned 0.8 V, and a hand estimate gave about 0.3 V at slow_cold (3.0 V, ss, -40 C), where the pair starts to saturate.

## Cause

The sg13_hv nmos cascode (10u/1u at 40 uA) needed Vgs = 1.22 V, more than the 1.0 V assumed, with its gate at 0.80 VDDA.

## Fix

The cascode gate divider was raised to 0.84 VDDA and int1's cascodes widened to 20u/1u (int2's to 10u/1u). The pair now sits at 0.72 V at tt while converting, and the cascodes keep more than 0.5 V Vds at fast_hot (3.6 V), where the load node is lowest relative to the gate.
