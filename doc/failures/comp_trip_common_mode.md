# Trip point that scales with the input common mode

## Symptom

In the dual-pair StrongARM with a current-source tail for each pair, the trip points at tt for taps 40 mV apart were -32 mV and +44 mV at an input common mode of 1.4 V, and -32 mV and +98 mV at 2.15 V. The specification allows about 10 % of the tap difference.

## Cause

The threshold pair sits at the ladder's 1.5 V, but the signal pair follows the level shift up to 2.15 V. As the shared drains fall during the decision, the signal pair leaves saturation first and its share of the differential current drops, so the threshold pair dominates. Both trip points also moved towards the previous decision, in the direction of the ramp. That shift was not separated from the triode effect by a run of its own.

## Fix

The pairs now sum their currents into resistor loads in a static preamplifier, with a mirror tail for each pair. The drains stay about 0.3 V below VDDA, so both pairs stay saturated over the whole common-mode range, and inverters isolate the StrongARM outputs from the state of the SR latch. `comp_trip.sp` gives 39.25 and -39.25 mV at 1.4 V and 38.25 and -38.25 mV at 2.15 V, the same at tt, slow_cold and fast_hot within its 0.5 mV step.
