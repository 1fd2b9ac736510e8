# Schematic and extracted integrator with different self-heating

## Symptom

A long tone run of the `dc` deck (64 + 4,096 clocks at -3 dBFS, 2187.5 Hz, extracted first integrator, the deck's own settings) stopped at slow_cold at 1.84 ms with "timestep too small" at a tail unit of int1, while its codes tracked the tone until then. The extracted netlist and the schematics did not simulate the same devices: every npn13G2 of the schematics carried selft=0, and the extracted `sp_int1` carries the kit's default selft=1, because extraction writes only the device geometry (`nx`).

## Cause

selft=0 had been set on every schematic npn13G2 while the transient still stopped at comparator decisions (`transient_convergence.md`). Extraction cannot carry an instance parameter that the layout does not hold, so the models configuration ran int1 with self-heating and int2 and the bias without it.

## Fix

The first integrator simulates with the kit's default self-heating in its schematic as in its extracted layout. This is the one choice that both netlists of the drawn block can make, and it is what the device does. int2 and the bias, which are never extracted, keep selft=0. At 1 to 10 uA a device the rise is below 0.1 K, so no figure is expected to move by it.

Self-heating everywhere was tried first. Every npn13G2 with the kit's default cost about 10 % more CPU per evaluation on 40 us of `dc` (`benches/cpu/cpu.py`, extracted first integrator, one run after the other with seven other simulations running):

| Corner | selft=0 in int2 and the bias (CPU s/us) | Kit default everywhere (CPU s/us) | Iterations per clock |
| --- | --- | --- | --- |
| tt | 2.19 | 2.38 | 728, 731 |
| slow_cold | 2.24 | 2.49 | 733, 735 |

`bias_absent`, `startup`, `stability` (30 samples), `offset` and `noise` ran through with it (`signoff sim`, single corners). The model's block decks did not. Their operating points, solved from scratch for each analysis, diverged to NaN in the thermal nodes of the bias block and fell back to a transient operating point, which the model bench refuses because it gave a wrong beta before. Each solver setting that was tried failed somewhere:

| Deck settings | int1 deck, tt | int1 deck, fast_hot | int2 deck, tt | int2 deck, slow_cold |
| --- | --- | --- | --- | --- |
| Default solver | transient op | | runs | |
| KLU | runs | runs | DC solution failed | |
| KLU, gmin 10 pS | runs | no result after 5 min | runs | |
| KLU, gmin 10 pS, itl1=1000, gminsteps=20 | | DC solution failed | | |
| Default solver, gmin 10 pS | transient op | transient op | | |
| Bias with selft=0, default solver | runs | runs | runs | transient op in the pair sweep (and ngspice stopped in the int2 deck at fast_hot) |

A blank cell was not run. The decks at tt ran as hand runs of the files that `signoff sim` wrote, and the last row as `signoff sim ... sndr` at each corner. Self-heating in the first integrator alone is what CI ran before, with the extracted layout, and its block decks converge at every corner.

The long tone runs at each corner are in `make sweeps` (`doc/sweeps.md`).

## The long run after the fix

`make sweeps` ran the slow_cold tone run again (64 + 4,096 clocks, extracted first integrator, the deck's own settings) and it ran through: exit 0, 125 CPU minutes, 66.71 dB (`doc/sweeps.md`). Its devices carry the same self-heating as those of the run that stopped, since the extracted first integrator replaces the schematic one: int2 and the bias at selft=0, the first integrator at the kit's default. So the choice above does not explain why it now runs through. Between the two runs the disabled replica was cut from VREFN (XM48, XM49) and the converter decks moved to `sp_macro`. Which change let it run through was not isolated, and the run that stopped was not repeated.
