# Schematic and extracted integrator with different self-heating

## Symptom

A long tone run of the `dc` deck (64 + 4,096 clocks at -3 dBFS, 2187.5 Hz, extracted first integrator, the deck's own settings) stopped at slow_cold at 1.84 ms with "timestep too small" at a tail unit of int1, while its codes tracked the tone until then. The extracted netlist and the schematics did not simulate the same devices: every npn13G2 of the schematics carried selft=0, and the extracted `sp_int1` carries the kit's default selft=1, because extraction writes only the device geometry (`nx`).

## Cause

selft=0 had been set on every schematic npn13G2 while the transient still stopped at comparator decisions (`transient_convergence.md`). Extraction cannot carry an instance parameter that the layout does not hold, so the models configuration ran int1 with self-heating and int2 and the bias without it.

## Fix

Every npn13G2 now simulates with the kit's default self-heating, in the schematics as in the extracted layout. This is the one choice that both netlists can make, and it is what the device does. At 1 to 10 uA a device the rise is below 0.1 K, so no figure is expected to move by it.

The cost was measured with `benches/cpu/cpu.py` on the extracted first integrator (40 us of `dc`, one run after the other on an 8-core machine with seven other simulations running):

| Corner | selft=0 in int2 and the bias (CPU s/us) | Kit default everywhere (CPU s/us) | Iterations per clock |
| --- | --- | --- | --- |
| tt | 2.19 | 2.38 | 728, 731 |
| slow_cold | 2.24 | 2.49 | 733, 735 |

Time points and iterations are unchanged, and each evaluation costs about 10 % more. `bias_absent` and `startup` at slow_cold, where a device at zero current or cold is most likely to stall, ran through with it (`signoff sim`: 1.105 V and 0 us, met). The long tone runs at each corner are in `make sweeps` (`doc/sweeps.md`).
