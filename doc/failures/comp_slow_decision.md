# Slow decision with a current-limited StrongARM tail

## Symptom

To raise the gain of the StrongARM behind the preamp, its tail was given a mirror device (biased from the preamp reference) in series with the clock switch. With a 6u/1u limiter the delay from the clock edge to q rose to 8.6 ns at tt with 5 mV of overdrive, against 8 ns allowed at slow_cold. A 24u/1u limiter still gave 6.1 ns at tt.

## Cause

With the 24u/1u limiter the latch decided within about 3 ns, but the falling output could only discharge as fast as the limited tail current pulled the common source down, so the output inverter switched late.

## Fix

A second nmos switch takes the tail straight to VSSA about 3 ns after the clock edge. Its gate is driven by an inverter with a weak 0.5u/14u pull-up. A first try with a 1u/3u pull-up turned the switch on 0.5 ns after the edge, which removed the current limit altogether. The delay is now 5.6 ns at tt and 6.0 ns at slow_cold (`comp_delay.sp`, `comp_delay_ns`).
