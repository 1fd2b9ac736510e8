# Extracted first integrator stops the modulator decks

## Symptom

With the extracted `sp_int1` in the models configuration, one `signoff run` had `dc` at slow_cold stop with "Timestep too small" at 246.1 us, `bias_absent` at fast_hot stop, and the operating point of `dc` at fast_hot fail. A hand run of the same `dc` deck at slow_cold stopped at the same 246.1 us. Every log with the extracted integrator printed "The temperature limiting function received NaN", and the failed operating point also printed "singular matrix" at the inner base node of a pair dummy.

## Cause

The ring of 40 dummies around the pair array was drawn from the kit's npn13G2 cell with all terminals shorted to the substrate, so extraction returned 40 more npn13G2 at zero current. The extracted netlist carries the kit's default self-heating, where the schematics set selft=0, and a VBIC device at zero current leaves its thermal and inner base nodes without a defined solution. ngspice reports the NaN from the thermal node's limiting function.

## Fix

- The dummies are the kit's cell with its emitter window and emitter contact removed, and Metal1 over the remaining contact bars. Extraction finds no device there, so the netlist holds the 88 npn13G2 of the schematic. DRC and LVS pass (`signoff run signoff/sinter_pair_int1.toml`).
- The operating point of `dc` at fast_hot still failed with KLU and fell back to a transient operating point. The whole-modulator decks (`dc`, `overload`, `power`) now set gmin to 10 pS, with which the operating point converged at tt, slow_cold and fast_hot on both the schematic and the extracted integrator, in operating-point-only runs of the `dc` deck.

Hand runs of the full `dc` deck on the extracted integrator without dummies (before the gmin change, clock breakpoints as in `doc/failures/transient_default_tolerance.md`) ran through at all three corners, with the 512-clock mean at 0.0, 0.0 and -0.195 % FS (tt, slow_cold, fast_hot). `bias_absent` ran through at tt and fast_hot. The NaN message is still printed once, during the first Newton iterations of the operating point, and no run stopped after it.

`signoff sim` runs of `dc` and `overload` with gmin then ran through at all three corners, but their measures of the tail emitters failed, because the extracted netlist named those nets after the kit cell's emitter label. The layout now labels them `et1` to `et8` on Metal3, as in the schematic. `bias_absent` also needed new settings (`doc/cpu_time.md`).
