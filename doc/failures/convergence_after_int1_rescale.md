# Two decks stopped after the first integrator was rescaled

## Symptom

With Rin1 at 100 kohm and the larger C1 (`noise_slow_process_hot.md`), two decks that had run at every corner stopped, both on the extracted first integrator:

- `startup` at tt stopped with "Timestep too small" at 2.098 us, during the supply ramp (VDDA at 0.69 V), at a tail unit of int1 (`xqt5`), after "The temperature limiting function received NaN". slow_cold and fast_hot ran through.
- The model's int1 block deck at fast_hot (`benches/model/int1.sp`, run by the `model` and `converter` benches) failed gmin and source stepping in the operating point after VXCM moves to x1's common mode, fell back to a transient operating point and had not finished after 20 minutes. The bench refuses a transient operating point in any case.

## Cause

Both are failures of Newton iteration in the VBIC thermal node of int1's npn13G2, which carry the kit's self-heating as the extracted layout has it (`self_heating_schematic_and_layout.md`). Hand runs of the stopped `startup` deck cut to 6 us showed that the stop does not follow one block: the same deck ran through with the earlier `sp_dac` and the new `sp_int1`, and with the earlier extracted `sp_int1` and the new `sp_dac`. The earlier design had passed the same decks without a margin that could be measured.

## Fix

- `startup`: both ramps carry a vertex every 0.5 us, on the same straight line. Each vertex is a breakpoint, where the time step and the integration order start again. The 6 us hand run then ran through with no NaN message, and `signoff sim signoff/sinter_pair.toml startup` ran through at all three corners with the figures of the earlier design (settle_us 0, follow_error_pct 0, 0 and 3.125). A 20 ns step limit alone still stopped at the same time. Setting gmin to 1 pS also ran through, but printed the NaN message.
- Model int1 deck: gmin of 10 pS, as the loop decks already use, and itl1=500, so that direct Newton iteration may take 500 steps before gmin stepping. Hand runs of the files that `signoff sim` wrote, one for each setting and corner:

| Deck settings | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| As before | runs | runs | transient op |
| gmin 10 pS | runs | transient op | runs |
| itl1=500 | runs | runs | transient op |
| gmin 10 pS, itl1=500 | runs | runs | runs |
| gminsteps=50 | transient op (beta 0.70) | transient op | transient op |
| noopiter | transient op (beta 0.69) | transient op | transient op |

A run marked transient op fell back to a transient operating point, which the model bench refuses, or had not finished after 5 minutes. Every run that converged gave beta within 0.0002 of the others at its corner (0.849, 0.851 and 0.860), and the two fallbacks that finished gave 0.69 and 0.70.

CPU was compared on the same machine load, one run of each tree beside the other (`signoff sim ... --corner tt -j 1` under `/usr/bin/time -v`): `startup` took 370 CPU s before (earlier design and deck) and about 358 s after (mean of three corners), and `bias_absent` 437 and 444 CPU s. `make cpu` (40 us of the `dc` deck at tt, schematic) gave 170.6 and 170.9 time points and 728 and 722 Newton iterations per clock before and after.
