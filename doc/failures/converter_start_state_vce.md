# Largest Vce set by the quantizer's start state

## Symptom

The converter deck was first written with both comparator latches starting in DN (`.ic v(xmod.hi)=0 v(xmod.lo)=0`), the code that the -1.25 FS overload asks for. The same deck started in UP gave the same 512-clock mean within one code at every corner, but a largest npn13G2 Vce higher by 0.26, 0.32 and 0.13 V at tt, slow_cold and fast_hot (hand runs of `benches/converter/converter.py --hand CORNER --extracted build/extracted/sp_int1.spice`, against `signoff sim ... converter` for DN, both on the extracted first integrator).

| Corner | Mean error, DN and UP (% FS) | Largest Vce, DN (V) | Largest Vce, UP (V) |
| --- | --- | --- | --- |
| tt | -0.1953, -0.1953 | 1.004 (int1 pair, 113 us) | 1.264 (int1 tail units, 22 ns) |
| slow_cold | -0.1953, 0.0000 | 0.849 (int1 tail units) | 1.168 (int1 tail units, 23 ns) |
| fast_hot | -0.1953, 0.0000 | 1.202 (int1 pair, 114 us) | 1.335 (int1 tail units, 21 ns) |

## Cause

The largest Vce of the UP start is reached within the first clock, at the operating point. The operating point is a DC solution with CLK low, so the latch state that it holds keeps the DAC at +1 against the -1.25 FS input for ever, and both integrators sit at the far rail. The first decision overwrites the latch, and the loop is back on the overload's own path within about 20 clocks, but the maximum of the whole run is already taken. From the end of the overload on, the two starts give the int1 pair's Vce within 3 mV.

A part whose clock starts late after power-up holds that state too, so the UP figure is a real one. It stays under the 1.5 V row at every corner.

## Fix

The deck starts in UP, the worse of the two states, so that the `vce` row reads the larger figure. The product needs no reset, because the first decision sets the state and the Vce of the held state stays under 1.5 V. The comparison of the two starts is kept in `doc/cpu_time.md`, and the 20 mV agreement that was aimed for between them is listed as missed in `signoff/pending` (`start_state_vce`).
