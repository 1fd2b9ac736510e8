# Preamp lag takes most of the loop-delay budget (open)

## Symptom

The comparator meets its own delay row (6.0 ns at slow_cold), but its input path filters the signal. After an 80 mV step at the 25 kohm sources, the preamp output reaches half of its change 15.2 ns later at fast_hot, 15.9 ns at tt and 17.0 ns at slow_cold (`comp_delay.sp`, `preamp_lag_ns`). The excess loop delay budget is 20 ns at slow_cold, and the comparator and decode already take about 7.3 ns of it.

## Cause

Two poles are in series. The level shift's 25 kohm drives the input capacitance of both comparators, and an AC run at tt puts that pole near 21 MHz. The preamp's 200 kohm loads with about 36 fF on each output give a second pole near 22 MHz.

## Status

Not fixed. The loop model should carry the lag as extra delay until the preamp is reworked. A wider signal pair (32u/2u, with a threshold pair to match) raised the gain to 3.2 but moved the combined pole from 13.4 MHz down to 10.9 MHz, so it was not kept. The options left are more preamp current, which the supply budget does not allow, or a lower level-shift impedance.
