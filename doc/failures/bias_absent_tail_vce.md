# Tail Vce with IBIAS absent

## Symptom

With VDDA on and IBIAS at zero, the tail npn13G2 of both integrators sat above the 1.5 V limit. A 20 us transient of the modulator at fast_hot (3.6 V, 85 C, clock running) gave 1.81 V on the int2 tail and 1.45 V on the int1 tail, with x2p at 2.16 V.

## Cause

Without IBIAS the tails carry no current and the loads pull the pair outputs to VDDA. The level shifts then sit near 0.76 VDDA, and Rpos and Rin pull the summing nodes up. A pair with no tail current is an emitter follower of its summing node, so the tail node follows x less one Vbe at a few nanoamperes, while the tail emitters stay at VSSA.

## Fix

sp_bias parks both integrators whenever the bias is missing. The clamp output goes to VDDA and turns on XMCL in each integrator (tail node to VSSA) and XMCV in sp_bias (vcas to VSSA, see `tail_clamp_pair_off_side.md`). The park is released only while IBIAS flows and the tail reference carries current (see `bias_detector_holdover.md` and `bias_detector_early_release.md`). In normal operation the clamp sits at VSSA, XMCL leaks 14 pA at fast_hot and A is the same to seven digits with and without it.

`benches/bias_absent/bias_absent.sp` ramps VDDA in 10 us with IBIAS at zero, brings IBIAS up from 20 to 25 us and removes it at 40 us. Tail currents are averaged over 18 to 20 us (absent), 38 to 40 us (biased) and 53 to 55 us (removed).

| Corner | Tails absent (int1, int2) | Tails biased | Tails removed | vce_max_v |
| --- | --- | --- | --- | --- |
| tt | 0.00, 0.00 uA | 81.7, 40.8 uA | -0.28, -0.20 uA | 1.06 V |
| slow_cold | 0.00, 0.00 uA | 57.8, 28.9 uA | -2.08, -1.15 uA | 1.14 V |
| fast_hot | 0.35, 0.18 uA | 108.0, 54.0 uA | 1.55, 0.79 uA | 1.11 V |

The removed state shows small reverse or leftover tail currents because the charge on the pmos gate nodes holds the tail bases for tens of microseconds, while the parked tail node leaves the tails with no collector voltage. The largest Vce comes from the VDDA ramp at tt and slow_cold (int1 tail, while the inputs already hold the summing nodes near 1.5 V and VDDA is below the clamp threshold) and from the collector of the first delta-Vbe cell at fast_hot, just as IBIAS starts to rise.
