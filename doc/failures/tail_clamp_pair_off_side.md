# Pair Vce with only the tail parked

## Symptom

The first park pulled only the tail node of each integrator to VSSA while IBIAS was absent. In the bias-absent transient at fast_hot (3.6 V, 85 C, clock running) the n side of the int2 pair then reached 1.69 V collector-emitter at the end of the VDDA ramp, with x2 near 0.75 V and the tail node near 0.05 V.

## Cause

With its tail at VSSA the pair draws base current from the summing node, so x2 falls to about one Vbe above the tail. The DAC and the input still drive the node differentially, and a few Vt of difference turn one side of the pair fully off. The cascode above that side keeps vcas on its gate and pulls its source, which is the pair collector, up towards vcas less a threshold, while the emitter stays near VSSA.

## Fix

The park now also pulls vcas to VSSA (XMCV in sp_bias), so every cascode is off and no pair collector can rise above its emitter by more than a junction drop. The delta-Vbe cells can no longer take their cascode gate from the vcas divider, because they must start while vcas is parked, so they have a divider of their own (vlow, 0.37 VDDA). While parked the vcas divider draws about 35 uA through XMCV.
