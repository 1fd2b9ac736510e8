# Modulator transient stops at a comparator decision

## Symptom

The `dc` deck on the whole modulator stopped with "Timestep too small" after 20 to 190 us of simulated time, always within a few nanoseconds of a rising clock edge. ngspice named the first npn13G2 it checks as the trouble (the mirror reference, or the first instance of a pair array), and the first runs also printed "The temperature limiting function received NaN".

## Cause

A dump of every node at the stop showed the bias and the integrators still, and the comparators' StrongARM nodes and the delayed tail clock moving by volts within 0.2 ns. Newton iteration failed to converge during the regeneration, and the step was halved to nothing. The npn13G2 named in the message is only the first device of the convergence check. Runs with tighter tolerances, other gmin, a shunt conductance, KLU, trapezoidal integration, backward Euler, a larger reference capacitor or a resistive IBIAS source all stopped the same way.

The NaN came from the VBIC thermal node.

## Fix

- Every npn13G2 carried selft=0 (self-heating is below 0.1 K at 1 to 10 uA per device). The first integrator later took the kit's default, as its extracted layout has it (`self_heating_schematic_and_layout.md`).
- The quantizer blocks carry estimated wire loads on their internal nodes, which they had lacked (5 to 10 fF in `sp_comp`, 30 fF on the decoder outputs that cross the macro, 20 fF on each DAC far end).
- The full-modulator decks run with gear integration, reltol=1e-4 and a 3 ns maximum step (2 and 5 ns also passed 200 us at tt), which keeps the predictor close enough through each decision. The same decks with the default reltol or without the step limit still stopped in some runs.

The CPU time per clock roughly doubled against the default tolerances (see `doc/cpu_time.md`). These settings were later replaced (`doc/failures/transient_default_tolerance.md`).
