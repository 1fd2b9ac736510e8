# Comparator offset above budget behind a low-gain preamp

## Symptom

The first preamp version (rppd loads, a 2u/1u StrongARM pair, clock switch as the only StrongARM tail) had an input-referred offset of 6.0 mV sigma in `comp_offset.sp` at tt_mismatch, over 19 seeds. Seed 6 tripped outside the ramp. The specification allows 3.3 mV.

## Cause

A DC run of the preamp alone over 20 seeds gave 2.0 mV sigma, almost all from the four input devices, so most of the offset came from the StrongARM. An AC run of the later version, which keeps the same signal pair and loads, shows a preamp gain of only 2.7 at the trip point, because the signal pair sits 40 mV off balance there. The StrongARM input pair also ran at a large overdrive, so its latch devices were referred to its input with little gain.

## Fix

- The StrongARM tail is current-limited while the input is integrated (see `comp_slow_decision.md`), which lowers the overdrive of its input pair.
- The StrongARM input pair went to 4u/1u and the latch devices to 4u/1.5u.
- The threshold pair went to four times the area at the same W/L. Its taps are static, so its input capacitance costs nothing in delay.

With mismatch in the StrongARM devices alone, the final version has 1.8 and 2.2 mV sigma for the two comparators. The final run over seeds 1 to 20 gives 2.84 mV sigma for the +40 mV comparator and 2.31 mV for the -40 mV one, so the margin to 3.3 mV is small. A larger preamp gain would help most, but it costs either current or delay (see `comp_preamp_lag.md`).
