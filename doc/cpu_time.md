# CPU time of the benches

Every ngspice run uses one thread. `make cpu CORNER=...` runs the first 40 us of the `dc` deck and takes the CPU seconds of the finished ngspice process from rusage. It prints CPU seconds per simulated microsecond, accepted time points per clock and Newton iterations per point. From stage 4a the `dc` deck holds the loop alone (`sp_modulator`), and the records of the earlier stages below were made on the decks of their own stage.

## One converter run per corner

From stage 4a one `converter` command bench per corner serves the `dc`, `stability`, `vce` and `agreement` rows. It runs the trim procedure and the model's block decks at the corner, then one transient of the loop alone (`sp_modulator`, 768 clocks, 600 us): -1.25 FS for 128 clocks, +0.25 FS, 128 clocks to recover and the 512-clock window. The model then starts from the transistors' state at the window's first clock. The `dc`, `overload` and `sndr` benches and the model bench's own transistor run have left CI, and `model` keeps the block decks and the model alone.

The runs below are hand runs of `benches/converter/converter.py --hand CORNER --extracted build/extracted/sp_int1.spice`, or `signoff sim signoff/sinter_pair.toml converter` where a row says so, on the extracted first integrator. CPU is the bench's own rusage of its ngspice children (`cpu_*_s`), with 6 to 13 simulations running on the 8 cores.

| Part of the bench | tt (CPU s) | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Trim procedure and block decks | 158 | 161 | 158 |
| Converter transient, loop alone | 1035 | 1043 | 1027 |
| Model from the transistors' state (Python) | 4.4 | 4.2 | 4.0 |

The transient costs 1.71 to 1.74 CPU s per simulated us on the loop alone, against 1.72 on `sp_macro` and 1.54 on the loop alone for 40 us of the `dc` deck at tt in the stage-3 record.

### Start state of the quantizer

The comparators' SR latches start from a `.ic` in the converter deck, so that the operating point no longer picks their state. The two states were run at each corner (UP: `--start up`, the deck's own; DN: the first version of the deck, `signoff sim`), both on the loop alone.

| Corner | Mean error, UP and DN (% FS) | Recovery, UP and DN (clocks) | Largest Vce, UP and DN (V) | int1 pair Vce after the overload, UP and DN (V) |
| --- | --- | --- | --- | --- |
| tt | -0.1953, -0.1953 | 18, 17 | 1.2637, 1.0041 | 1.0018, 1.0041 |
| slow_cold | 0.0000, -0.1953 | 15, 16 | 1.1677, 0.8494 | 0.8088, 0.8115 |
| fast_hot | 0.0000, -0.1953 | 19, 20 | 1.3348, 1.2022 | 1.2015, 1.2022 |

The means agree within one code in 512 at every corner, and the codes part from clock 144, 156 and 167 on, after the overload. The largest Vce does not agree within 20 mV. In the UP start it is reached within the first clock, on int1's tail units, because the operating point holds the DAC at +1 against the -1.25 FS input with both integrators at the far rail (`doc/failures/converter_start_state_vce.md`). The int1 pair's largest Vce just after the overload agrees within 3 mV. The deck therefore starts in UP, the worse state. The miss is listed as `start_state_vce` in `signoff/pending`.

### Trim replica out of the converter decks

With the start defined, the converter deck was run at each corner on `sp_macro` with the replica disabled (`--macro`) beside the loop alone, both from the same start. The UP pairs ran at the same time on the same machine.

| Corner | Start | Mean error, loop and macro (% FS) | Largest Vce, loop and macro (V) | Converter transient CPU, loop and macro (s) |
| --- | --- | --- | --- | --- |
| tt | UP | -0.1953, -0.1953 | 1.2637, 1.2637 | 1035, 1245 |
| slow_cold | UP | 0.0000, 0.0000 | 1.1677, 1.1677 | 1043, 1241 |
| fast_hot | UP | 0.0000, 0.0000 | 1.3348, 1.3348 | 1027, 1257 |
| tt | DN | -0.1953, -0.1953 | 1.0041, 1.0041 | not kept |
| slow_cold | DN | -0.1953, -0.1953 | 0.8494, 0.8494 | not kept |
| fast_hot | DN | -0.1953, -0.1953 | 1.2022, 1.2022 | not kept |

Every figure agrees, and so do the agreement figures (0.1953, 0.0000 and 0.0000 % FS), the recovery clocks and the state at the window's first clock (within 7 uV). In the DN pairs every one of the 768 codes is the same. The replica costs 19 to 22 % of the transient, so it has left the converter, `dc`, `startup` and `bias_absent` decks. `power` keeps `sp_macro`. The CPU of the DN runs was not kept, because the first version of the bench stopped on a check of its own (a rounded maximum) after the transient and before its CPU lines.

### Start-up and bias-absent decks

`startup` and `bias_absent` instantiate `sp_modulator`. `startup` runs 104 clocks after the ramp, 64 before, and its last 32 codes give the loop row (`loop_follow`). `signoff sim ... startup bias_absent --corner C -j 1` under `/usr/bin/time -v` (user plus system, extraction and post included, 9 to 13 processes running):

| Deck | tt (CPU s) | slow_cold | fast_hot | Figures |
| --- | --- | --- | --- | --- |
| `startup` on `sp_macro`, 60 us | 126 | 131 | 123 | settle_us 0 at every corner |
| `startup` on `sp_modulator`, 91 us | 202 | 204 | 198 | settle_us 0, tails within 0.01 uA; follow_error_pct 0, 0 and 3.125 |
| `startup`, 91 us deck on `sp_macro` | 180 | 181 | 180 | the same figures |
| `bias_absent` on `sp_macro` | 254 | 251 | 241 | vce_max_v 0.9905, 1.1046, 1.1054 |
| `bias_absent` on `sp_modulator` | 194 | 213 | 189 | vce_max_v 0.9921, 1.1059, 1.1054 |

The replica moves the bias-absent Vce by at most 1.6 mV. The longer start-up deck costs about 75 CPU s a corner more, and 40 % more than its simulated time, because the converting loop costs more per us than the ramp.

### Faults on short rows

| Fault | Row | Bench | Figure at tt, slow_cold, fast_hot | CPU s a corner |
| --- | --- | --- | --- | --- |
| `dac1_polarity` | `loop_follow` | `startup` | follow_error_pct 75.0, 75.0, 75.0 | 130 to 140 |
| `mirror_reference_open` | `startup` | `startup` | settle_us 1000, 1000, 1000 | 160 to 170 |
| `rpos2_opposite_node` | `sndr` | `model` | sndr_db 59.26, 58.96, 59.46 | 205 to 210 |

Each was a `signoff sim` run on a patched copy of the tree, and each row failed by its figure. The model bench under the fault runs the SNDR again with each error switched off (about 44 CPU s more), which it does only below 64 dB.

### Whole CI at stage 4a

One `.ci/run` on a clean clone of commit 78a9424 with an empty HOME took 28.5 minutes of wall time and 126 CPU minutes (7,497 s user and 67 s system, from `/usr/bin/time`), with both configurations running at the same time. One `make sweeps` tone run ran beside it on one core for its first 25 minutes, so the wall time is a little high. The spec group of `signoff/sinter_pair.toml` took 21.9 minutes (1313 s) and the four faults 6.1 minutes (365 s). It ended SIGNOFF OPEN for `signoff/sinter_pair.toml`, open only for `trim_margin_mismatch`, and SIGNOFF PASS for `signoff/sinter_pair_int1.toml`. Both aims are met: at most 150 CPU minutes and 35 minutes on 8 cores, so a 2-core machine should finish in about 65 to 80 minutes.

| Bench | CI runs | CPU per run (s) | CPU min in CI | Source |
| --- | --- | --- | --- | --- |
| `converter` (trim and block decks, transient, model) | 3 | 1225, 1234, 1215 | 61.2 | the bench's `cpu_*_s` lines in the CI run |
| `model` (trim and block decks, model) | 3 | 161, 159, 159 | 8.0 | the same |
| `startup` | 3 | 202, 204, 198 | about 10 | `signoff sim` runs above, under load |
| `bias_absent` | 3 | 194, 213, 189 | about 10 | the same |
| `trim`, `trim_margin`, `logic`, `flow` | 3, 1, 1, 1 | as in the stage-3 record | about 12 | stage-3 record |
| Faults: `startup` at three corners twice, `model` at three corners, `logic` | 10 | 130 to 210 | about 25 | `signoff sim` runs on patched copies, under load |

The transient of the loop alone cost 1055, 1071 and 1050 CPU s at tt, slow_cold and fast_hot in the CI run, 1.75 to 1.78 CPU s per simulated us. The rows above from hand runs were measured with 9 to 13 simulations on the 8 cores, so they overstate the CI's own cost, and with the other benches (`power`, `noise`, `offset`, `stability`, the analog configuration and the tests) they add up to a little more than the 126 minutes measured. `power`, `noise`, `offset` and `stability` were not measured one by one.

### First integrator at 100 kohm

Rin1 at 100 kohm, the larger C1 and the wider DAC switches (`doc/failures/noise_slow_process_hot.md`) were measured against the tree before them (commit b57f4f9) in pairs. The two runs of a pair started together on one machine, so that both saw the same load, and ran with four to nine other simulations. CPU is user plus system time of the ngspice children from rusage.

| Run | Before | After |
| --- | --- | --- |
| `make cpu` at tt, schematic: CPU s, points and iterations per clock | 131.2, 170.6, 727.9 | 124.1, 170.9, 722.1 |
| `make cpu` at fast_hot, schematic | 108.8, 174.0, 735.0 | 117.3, 177.2, 749.9 |
| `make cpu` at fast_hot, extracted | 198.8, 175.5, 740.3 | 194.3, 175.7, 742.7 |
| `converter.py --hand tt --extracted ...`: transient, CPU s | 2531 | 2362 |
| The same: trim and block decks, CPU s | 440 | 444 |
| `signoff sim ... startup --corner tt -j 1`, CPU s | 370 | 358 (mean of three corners, `-j 3`) |
| `signoff sim ... bias_absent --corner tt -j 1`, CPU s | 437 | 444 |

Every pair agrees within 8 %, and the time points and iterations within 2 %. The `startup` deck of the "after" tree also carries the ramp vertices of `doc/failures/convergence_after_int1_rescale.md`, and the model's int1 deck the gmin and itl1 of the same note.

### Whole CI of commit d54af50

One `.ci/run` on a clean clone of commit d54af50 with an empty HOME exited 0 in 66.0 minutes of wall time and 290.5 CPU minutes (17,302 s user and 128 s system, from `/usr/bin/time`) on 8 cores. Two converter hand runs ran beside it for its last 25 minutes. It ended SIGNOFF OPEN for `signoff/sinter_pair.toml`, open only for `trim_margin_mismatch`, and SIGNOFF PASS for `signoff/sinter_pair_int1.toml`. The spec group took 2906 s and the four faults 981 s.

| Bench | CPU per run in this CI (s) | The same in the CI of commit 78a9424 (s) |
| --- | --- | --- |
| `converter` transient | 2327, 2391, 2403 | 1055, 1071, 1050 |
| `converter` trim and block decks | 336, 354, 347 | 166, 160, 162 |
| `model` block decks | 301, 328, 310 | 157, 154, 155 |
| Replica count decks, unchanged by the rescale | 31 to 51 | 16 to 25 |
| int2 block deck, unchanged | 5.9 to 7.1 | 2.8 to 4.1 |
| The model's own Python | 7.5 to 10.7 | 3.1 to 4.3 |

The decks that the rescale left untouched cost about twice their earlier figures, and the pure Python of the model 2.1 to 3.2 times, so this machine runs about half as fast per CPU second as that of the earlier record, and the paired runs above put the change's own cost within their spread. The CI aim of 150 CPU minutes is missed on this machine, and the miss is listed as `ci_budget` in `signoff/pending`. The whole CI of the tree before the change was not run on this machine. `startup`, `bias_absent`, `power`, `noise`, `offset`, `stability`, `trim`, `trim_margin`, `logic` and `flow` print no CPU of their own in the CI run, so their share of it was not measured one by one.

## Whole-modulator transient, earlier decks

The figures in this section come from the first script runs, on an 8-core machine that ran other simulations at the same time (load average 5 to 8), so they are higher than on an idle machine. They are schematic runs.


| Deck settings | Corner | CPU s per simulated us | Points per clock | Iterations per point |
| --- | --- | --- | --- | --- |
| Before: gear, reltol=1e-4, 3 ns step limit, default solver | tt | 6.44 | 463 | 3.53 |
| | slow_cold | 9.95 | 464 | 3.53 |
| | fast_hot | 6.78 | 466 | 3.54 |
| After: gear, default reltol, no step limit, KLU, 1 Tohm node shunts, clock breakpoints | tt | 2.93 | 213 | 3.86 |
| | slow_cold | 2.89 | 211 | 3.93 |
| | fast_hot | 3.07 | 214 | 3.87 |

`startup` keeps the settings of the first landing (reltol=1e-4, a 3 ns step limit, the default solver). `bias_absent` now uses the `dc` deck's solver settings and clock with reltol=1e-4 and a 2 ns step limit, because either of those alone stopped after IBIAS was removed (at tt or fast_hot, on the extracted integrator). With the first landing's settings the whole `bias_absent` deck at slow_cold took 8 minutes of wall time on the schematic and had not finished after 72 minutes on the extracted integrator. With the new settings it took about 5 minutes a corner on the extracted integrator. All three were hand runs on the machine with eight simulations running. The "before" decks are those of the first transistor landing, run from a copy of that tree. In the "before" run at slow_cold the matrix factorisation took 35 % of the CPU (139 of 398 s), against 10 % with KLU. The full decks gave the same cost as their first 40 us: the whole `dc` deck at tt (450 us) took 1395 CPU s (3.10 CPU s/us) and the whole `overload` deck at fast_hot (600 us) 1849 CPU s (3.08 CPU s/us).

The aim of 1.0 CPU s per simulated us is not met. Matrix load takes 77 % of the CPU, and a profile of the tt deck (perf, 25 s of a run) puts about 40 % of all CPU time in the PSP MOS model. Each clock still needs about 210 time points, most of them in the 10 ns after the rising edge and the 4 ns after the falling edge, where both comparators decide, reset and drive the decoder and DACs.

## Extracted first integrator

`make cpu NETLIST=build/extracted/sp_int1.spice` runs the same 40 us on the extracted first integrator (88 npn13G2, 172 rppd segments against 20 in the schematic, and 1,220 wiring capacitors), with every other block as its schematic. The runs below were made in pairs on the same machine with eight simulations running, before and after gmin=1e-11 was added to the whole-modulator decks. The "before" decks are those of the commit that precedes the change.

| Netlist and deck | Corner | CPU s per simulated us | Points per clock | Iterations per point |
| --- | --- | --- | --- | --- |
| Schematic, before | tt | 2.20 | 213 | 3.86 |
| Schematic, after | tt | 2.05 | 212 | 3.85 |
| Extracted, before | tt | 2.78 | 213 | 3.92 |
| Extracted, after | tt | 2.58 | 213 | 3.92 |
| Schematic, before | slow_cold | 2.10 | 211 | 3.93 |
| Schematic, after | slow_cold | 2.22 | 212 | 3.93 |
| Extracted, before | slow_cold | 2.81 | 212 | 3.98 |
| Extracted, after | slow_cold | 2.61 | 212 | 3.98 |
| Extracted, after | fast_hot | 2.52 | 216 | 3.94 |

gmin leaves the time points and iterations unchanged, and the differences of 5 to 7 % between pairs are within the spread of runs on a loaded machine. The extracted integrator costs about 20 to 25 % more than the schematic, from its resistor segments and wiring capacitors. With its 40 pair dummies still extracted as devices, one 20 us run at tt on an idle machine gave 2.37 CPU s/us against 2.01 for the schematic. The 1.0 CPU s/us aim on the extracted integrator is not met.

## Attempts

The attempts behind the present settings, with the first 40 us of the `dc` deck unless a longer run is named (`doc/failures/transient_default_tolerance.md` has the cause):

| Attempt | Result |
| --- | --- |
| Default reltol, no step limit, default solver | 2.6 CPU s/us at tt; stopped at 22.7 us at slow_cold |
| The same with KLU | 2.1 CPU s/us at tt; the operating point failed at fast_hot |
| KLU with vntol=1e-5 and abstol=1e-10, or with itl4=50 | stopped at 14.1 us (tt) and 35.2 us (slow_cold) |
| trtol of 14 to 70 | stopped within the first 16 us |
| A squared `clk_late` in `sp_comp` (circuit change) | stopped within two clocks; comparator delay at slow_cold 10.3 ns against 6.0 ns |
| Breakpoints 2, 4, 6 and 9 ns after each rising edge, KLU, shunts | 2.5 CPU s/us at all three corners; the full decks stopped at 241.4 us (`dc`, tt) and 181.3 us (`overload`, fast_hot) |
| Breakpoints every 0.5 ns for 10 ns after each rising edge | 2.9 to 3.1 CPU s/us; the full `dc` at tt and `overload` at fast_hot ran through |
| Breakpoints every 1 ns for 10 ns after each rising edge, with a 100 ns step limit | 18 % fewer Newton iterations at tt; the full `dc` at tt stopped at 71.9 us, just before a rising edge, after 2,682 rejected points |
| Trapezoidal integration with the 1 ns grid | 21 % fewer Newton iterations and 14 % less CPU at tt in 40 us; the full `dc` at fast_hot stopped at 69.2 us and `overload` at fast_hot at 146.5 us (extracted integrator, 56 pair devices a side) |
| Breakpoints every 1 ns, default step limit (kept) | 14 % fewer Newton iterations than the 0.5 ns grid; the full `dc` at all three corners and `overload` at fast_hot ran through on the extracted first integrator |

## Breakpoint grid, bias detector and pair array

Three changes followed the figures above: the clock breakpoints every 1 ns instead of every 0.5 ns (`doc/failures/transient_default_tolerance.md`), the bias detector's XMKD (one more nmos, `doc/design_review.rst` S10), and the first integrator's pair at 56 instances a side instead of 40 (32 more npn13G2, `doc/layout_int1.md`). Each pair of rows below was run at the same time by `make cpu` (or `benches/cpu/cpu.py` with `--netlist`), "before" from a worktree of commit bd8c602 with its own extracted integrator. The first batch had nine simulations running and the second ten, on 8 cores. Every "after" run also holds int2's tail-collector resistor, one rppd.

| Batch | Netlist | Corner | Before (CPU s/us) | After (CPU s/us) | Iterations per clock, before and after |
| --- | --- | --- | --- | --- | --- |
| 1: grid and XMKD | schematic | tt | 2.24 | 1.72 | 816, 705 |
| 1: grid and XMKD | schematic | slow_cold | 1.97 | 1.67 | 833, 717 |
| 2: grid, XMKD and 56-device pair | schematic | tt | 1.90 | 1.81 | 816, 709 |
| 2: grid, XMKD and 56-device pair | schematic | slow_cold | 2.01 | 1.85 | 833, 717 |
| 2: grid, XMKD and 56-device pair | extracted | tt | 2.58 | 2.29 | 835, 728 |
| 2: grid, XMKD and 56-device pair | extracted | slow_cold | 2.60 | 2.39 | 843, 733 |

The extracted integrator at fast_hot, run after the second batch with three other simulations running, gave 1.94 CPU s/us and 740 iterations a clock. Time points fell from 212 to 171 a clock, while the iterations per point rose from 3.9 to 4.2. The 32 extra npn13G2 take back part of the saving, so the second batch shows 4 to 11 %. The aim of 1.0 CPU s/us is still missed by about a factor of two.

Full runs on the extracted first integrator with 40 pair devices a side, the tail-collector resistor of int2 and XMKD, nine simulations running: `dc` took 1065, 1048 and 1073 CPU s (450 us at tt, slow_cold and fast_hot) with the 1 ns grid, and 1125 CPU s at fast_hot with the 0.5 ns grid. `overload` at fast_hot (600 us) took 1378 CPU s.

A `perf` profile of 15 us of the `dc` deck at tt on the extracted integrator (56 pair devices a side, 4,501 equations) put 33 % of the CPU in the PSP module (`psp103.osdi`), 16 % in the maths library, whose callers were not resolved, 40 % in ngspice itself (the VBIC model, the matrix and the rest) and 5 % in `r3_cmc.osdi`. Each Newton iteration evaluates every one of the 182 MOS and 152 npn13G2 whatever its state, including the disabled replica's 47 MOS. The grid and solver settings now move only the number of iterations, so halving the cost would take about half as many devices or iterations a clock.

## Start-up deck

`startup` ran with reltol=1e-4, a 3 ns step limit and the default solver. It now has the `dc` deck's solver settings and the 1 ns breakpoint clock, started after the supply ramp by the source's delay. On the extracted first integrator the 60 us deck took 117, 123 and 114 CPU s at tt, slow_cold and fast_hot (nine simulations running), with the same figures as the CI run of commit ed43042 (settle_us 0.000, int2 tail 40.4, 31.1 and 48.6 uA). The old deck at tt on the same netlist, started with them, had reached 31 us after 24 CPU minutes, about 46 CPU s/us over those 31 us. The planted fault that leaves the tail reference's emitter open still gives settle_us = 1000 at all three corners with the new deck (hand runs of a patched copy).

## Accuracy

The 0.5 ns grid gave a `dc` mean error of -0.1953 % FS at tt (mean code 127/512) in the full hand run above. The same deck and netlist with reltol=1e-4 gave the same mean code, so the 512-clock mean lies within 1/512 of the tighter run. That comparison was run at tt only.

The 1 ns grid gave mean codes of 128, 128 and 127 in 512 at tt, slow_cold and fast_hot (hand runs on the extracted integrator with 40 pair devices a side). The 0.5 ns grid on the same netlist at fast_hot gave 127 as well, the same code. The other two corners were not rerun with the 0.5 ns grid.

## Per bench at stage 3

The table gives each bench's CPU from rusage (user plus system of `signoff sim ... -j 1`, `/usr/bin/time -v`, extracted first integrator, six to nine simulations running on 8 cores), per corner, and its sum over the runs that CI makes. The converter decks are on `sp_macro` with the replica disabled. `power`, `noise`, `offset` and `stability` were not measured one by one at stage 3.

| Bench | tt (CPU s) | slow_cold | fast_hot | CI runs | CPU min in CI |
| --- | --- | --- | --- | --- | --- |
| `dc` | 1237 | 1238 | 1248 | 3 | 62 |
| `overload` | 1505 | 1362 | 1410 | 3 | 71 |
| `model` (transistor `dc` run, block decks, Python) | 1180, 121, 12 | 1222, 108, 10 | 1277, 162, 10 | 3 | 67 |
| `sndr` | 141 | | | 1 | 2 |
| `bias_absent` (1 ns grid, 4 ns step limit) | 183 | 194 | 182 | 3 | 9 |
| `startup` | 96 | 100 | 102 | 3 | 5 |
| `trim` | 18 | 24 | 23 | 3 | 1 |
| Faults: `dc` at tt, `startup` at three corners, `sndr` at tt | | | | 5 | about 27 |

The `model` figures are the bench's own `cpu_*_s` lines from the CI run of commit dd4af30. The others are from the stage-3 runs named in the sections below, and the faults are estimated from the same runs (the patched `sndr` took 3.7 CPU minutes). The benches above account for about 244 of the 251 CPU minutes of the whole CI, which leaves the layout, DRC, LVS, `noise`, `offset`, `stability`, `power` and the tests about 7 to 10 minutes together.

## Whole CI at stage 3

One `.ci/run` on a clean clone of commit dd4af30 with an empty HOME took 60.8 minutes of wall time and 251 CPU minutes (15,025 s user and 53 s system, from `/usr/bin/time`), with both configurations running at the same time and one `make sweeps` tone run beside it. The spec group of `signoff/sinter_pair.toml` took 44.5 minutes and its three faults 15.8 minutes, most of it the faulty `dc` run at tt. Neither aim is met: 45 minutes on 8 cores and 200 CPU minutes, so a 2-core machine would need about 126 minutes, over CI's 120. The run ended SIGNOFF FAIL only because `signoff/pending` still listed the model's rows `sndr` and `agreement`, which both met their limits. They are off the list now.

One `.ci/run` on a clean clone of commit 1353390 with an empty HOME took 58.2 minutes of wall time and 255 CPU minutes (15,221 s user and 55 s system, from `/usr/bin/time`), with both configurations running at the same time and, for its first 20 minutes, one transistor DC run of `make sweeps` beside it. The spec group took 42.6 minutes (2554 s) and the three faults 15.1 minutes (904 s). It ended SIGNOFF OPEN for `signoff/sinter_pair.toml` (open only the logic and flow rows of the trim timer) and SIGNOFF PASS for `signoff/sinter_pair_int1.toml`, with the same worst figures as the run of dd4af30. Neither aim is met. In that run the model bench at fast_hot was the last spec bench to finish, with its transistor `dc` run started after its block decks; running those two side by side inside the bench is a wall-time lever not yet tried.

One `.ci/run` on a clean clone of commit 78bee34 with an empty HOME took 59.6 minutes of wall time and 272 CPU minutes (16,233 s user and 86 s system, from `/usr/bin/time`), with both configurations running at the same time and, for its first 17 minutes, a `signoff sim --schematic` run of seven short benches beside it on two cores. The spec group took 44.9 minutes (2694 s) and the four faults 14.2 minutes (851 s). It ended SIGNOFF OPEN for `signoff/sinter_pair.toml`, open only for `trim_margin_mismatch`, and SIGNOFF PASS for `signoff/sinter_pair_int1.toml`. Against commit 1353390 it adds the trim through d_cosim, the trim margin samples, the logic bench, the flow and the logic fault, about 17 CPU minutes together (below). Neither aim is met.

The whole `.ci/run` was repeated on a clean clone of commit 54a5fff, after the trim bench gained its check of the count against the trip time, with nothing else running beside it. It took 57.8 minutes and 281 CPU minutes (16,784 s user and 88 s system). The spec group took 42.4 minutes (2544 s) and the faults 14.8 minutes (887 s). Every row gave the same figure as in the run of 78bee34, with the same verdicts.

Three attempts were made against the 200 CPU-minute aim at stage 3:

- The idle replica out of the converter decks. The replica is now cut from VREFN while disabled, and the loop alone costs 1.13 to 1.34 times less CPU, but two `overload` figures moved without it (below), so the decks keep it.
- `bias_absent` with a 4 ns step limit on the 1 ns clock grid, 20 to 35 % less CPU for that deck, about 3 CPU minutes in CI.
- The model fault on `sndr` at tt, 3.7 CPU minutes in place of three transistor runs.

Fewer devices in the decode and the comparators' preamps were not tried. Within the pins of `sp_qlogic` about four MOS could go, about 2 % of the transient.

## Earlier whole CI runs

One `.ci/run` on a clean clone of commit 45b6fc9 with an empty HOME took 35.6 minutes of wall time and 158 CPU minutes (9,435 s user and 30 s system, from `/usr/bin/time`), with the models configuration on the extracted first integrator (56 pair devices a side), the 1 ns breakpoint grid and `startup` on the `dc` deck's settings. One hand run of `overload` ran beside it for its first 26 minutes. The spec group of `signoff/sinter_pair.toml` took 23 minutes and the two faults 12 minutes. Both aims are met: 45 minutes on 8 cores, and under 200 CPU minutes, so a 2-core machine would need about 80 minutes. The per-bench times of neither run were kept. From the hand runs above, most of the saving against the run below should come from `startup` and its fault, each of which ran the old deck at three corners.

The run before it, on a clean clone of commit ed43042 with an empty HOME, on this 8-core machine with nothing else running, took 44.4 minutes of wall time and 235 CPU minutes (14,072 s user and 47 s system, from `/usr/bin/time`), with the models configuration on the extracted first integrator (40 pair devices a side). The spec group of `signoff/sinter_pair.toml` took 29 minutes, led by `overload` (600 us), and the two faults 15 minutes, most of it the faulty `dc` run at tt. The 45-minute aim is met, narrowly. The 200 CPU-minute aim is missed, so a 2-core machine would need about 118 minutes, at the edge of CI's 120.

The run before that (commit d83d424, schematic integrator, the pair dummies still in the layout) took 54.4 minutes and 288 CPU minutes. Its per-bench times were not kept, so the share of each change since (`bias_absent` on KLU, the dummies that no longer extract, gmin) is not known.

## Stage 3

Stage 3 adds the model's own transistor `dc` run at three corners and the model fault, which reruns it at three corners: 2,700 simulated us, or about 6,200 CPU s (104 CPU minutes) at 2.3 CPU s/us, on top of the 158 CPU minutes above. That is about 262 CPU minutes, over the 200 aim, so stage 3 needs a cheaper transient or fewer transistor runs.

## Converter decks with and without the trim replica at stage 3

The converter decks can leave the trim replica out only if no converter figure moves without it. We ran `dc` and `overload` at three corners in two scratch clones, each after `make layout`, with `signoff sim signoff/sinter_pair.toml BENCH --corner CORNER -j 1 --out DIR`, so both sides simulate the extracted first integrator of the models configuration. The loop-alone side is commit 91467fb, whose decks instantiate `sp_modulator`. The macro side is commit 8aa8b4f, with the isolated replica, and a copy of each deck (not committed) that instantiates `sp_macro` with TRIM_EN, TRIM_START and TRIM_SWAP tied low. CPU is user plus system time of the whole command from `/usr/bin/time -v`, extraction and scripts included, with six to eight simulations running on the 8 cores.

| Bench | Corner | Loop alone | CPU s | Macro, replica disabled | CPU s |
| --- | --- | --- | --- | --- | --- |
| `dc`, mean error (% FS) | tt | -0.1953 | 945 | -0.1953 | 1237 |
| | slow_cold | 0.0000 | 927 | 0.0000 | 1238 |
| | fast_hot | 0.0000 | 985 | 0.0000 | 1248 |
| `overload`, recovery mean error (% FS) and largest Vce (V) | tt | 0.0000, 1.2116 | 1259 | -0.1953, 1.2116 | 1505 |
| | slow_cold | 0.0000, 0.81025 | 1202 | 0.0000, 0.81025 | 1362 |
| | fast_hot | 0.0000, 1.0299 | 1174 | 0.0000, 1.2891 | 1410 |

The `dc` figures agree at every corner, and so does every operating-point figure that the deck prints (common modes and mean Vce, to the printed digit). `overload` does not. At tt the recovery mean is 128 codes in 512 with the loop alone and 127 with the macro. At fast_hot the largest Vce is 1.030 V against 1.289 V, on int1's tail units, and y1 peaks at 0.35 V against 1.17 V during the full-scale input. The replica therefore stays in the converter decks: `dc`, `overload`, `startup` and `bias_absent` instantiate `sp_macro` again (commit b05aa61), and `power` already did.

The disabled replica loads VREFN with 9 fF and draws at most tens of pA from either reference (`doc/failures/replica_vrefn_load.md`), so we do not read the moves as an effect of its load.

- At fast_hot the two runs start from different operating points. The comparators' SR latches are bistable, and the operating point of the loop alone settled with both latches high (UP), that of the macro with both low (DN). Starting in DN against the full-scale input drives int1 hard, which gives the higher Vce. At tt both runs start in DN and give 1.2116 V, and at slow_cold both start in UP.
- At tt the two bitstreams agree for the first 199 clocks and then part, which is how a trajectory of this loop answers any small perturbation.
- Control runs of `overload` on the loop alone with a disabled replica beside it, on its own supply and references with only ground shared, gave the loop-alone figures at tt (0.0000 % FS, 1.2116 V) and at fast_hot (0.0000 % FS, 1.0299 V, UP at the operating point).
- A second control, the loop alone at tt with 10 fF from each reference pin to ground, also gave the loop-alone figures (0.0000 % FS, 1.2116 V).

The controls leave the tt move without an electrical explanation, and these runs do not settle whether the connected replica acts on the loop or only perturbs the solver.

The largest Vce in `overload` thus depends on which state the operating point picks for the latches, and the deck does not set it. At fast_hot the DN start gives 1.289 V against the 1.5 V row, and the UP start 1.030 V.

With the replica in the decks, `dc` costs 1.31, 1.34 and 1.27 times the CPU of the loop alone and `overload` 1.20, 1.13 and 1.20 times, more than its 49 MOS in 235 suggest. `benches/cpu/cpu.py --corner tt --netlist` with the extracted `sp_int1` of the runs above, on 40 us of each side's `dc` deck and run at the same time, gave 1.540 CPU s per simulated us on the loop alone and 1.722 with the macro (12 % more), with the same 172.6 time points and 728 Newton iterations a clock. The replica therefore costs device evaluations at every iteration and nothing in the step control. The larger gap of the whole runs was not looked into.

`startup` on `sp_macro` (commit b05aa61, the same `signoff sim` command) gave settle_us = 0 at all three corners, with int1 tail currents of 80.75, 62.26 and 97.2 uA and int2 tail currents of 40.36, 31.12 and 48.58 uA (tt, slow_cold, fast_hot), in 97, 100 and 103 CPU s.

## Bias-absent deck

`bias_absent` keeps reltol=1e-4 and a step limit, because without them it stopped at the bias collapse after IBIAS is removed. The step limit sets most of its time points, so the clock's 0.5 ns grid mattered little. We ran the deck at three corners with `signoff sim signoff/sinter_pair.toml bias_absent --corner CORNER -j 1 --out DIR` (extracted first integrator) in scratch clones, first on `sp_modulator` and then, once the replica was back in the converter decks, on `sp_macro`. CPU is user plus system time of the whole command, with six to eight simulations running.

| Deck | tt: Vce (V), CPU s | slow_cold | fast_hot |
| --- | --- | --- | --- |
| `sp_modulator`, 0.5 ns grid, 2 ns limit (commit 91467fb) | 0.9922, 243 | 1.1059, 245 | 1.1054, 241 |
| `sp_modulator`, 1 ns grid, 2 ns limit | 0.9922, 218 | 1.1059, 276 | 1.1054, 222 |
| `sp_modulator`, 1 ns grid, 4 ns limit | 0.9921, 158 | 1.1059, 165 | 1.1054, 162 |
| `sp_macro`, 1 ns grid, 2 ns limit | 0.9906, 230 | 1.1046, 252 | 1.1054, 227 |
| `sp_macro`, 1 ns grid, 4 ns limit (kept) | 0.9905, 183 | 1.1046, 194 | 1.1054, 182 |

The 1 ns grid alone moved no figure and saved nothing that the load on the machine does not hide. The 4 ns limit with it cut the CPU by 20 to 35 % and moved the figure by at most 0.1 mV, 0.39 V inside the 1.5 V row, so the deck now has both. The replica moves this figure by 1.6 mV at tt and 1.3 mV at slow_cold.

## Trim timer and trim margin

These benches came with the trim timer. CPU is user plus system time from `/usr/bin/time -v` or the bench's own rusage, with other simulations running on the 8 cores.

| Bench | Runs in CI | CPU per run (s) | CPU min in CI | Run |
| --- | --- | --- | --- | --- |
| `trim`, replica, down-shifters and timer RTL in d_cosim | 3 | 62.7, 68.1, 46.4 (tt, slow_cold, fast_hot) | 3.0 | `signoff sim ... trim --corner C -j 1`, commit e84657c |
| `trim` before, count from the trip time in Python | 3 | 18.2, 17.4, 15.6 | 0.9 | the same, commit 61f58e9 |
| `trim_margin`, 30 samples at tt | 1 | 436 (all samples) | 7.3 | `signoff sim ... trim_margin --corner tt -j 4`, commit 78bee34 |
| `logic` | 1, and once for its fault | 0.7 | under 0.1 | `python3 benches/logic/logic.py` |
| `flow` | 1 | 82 | 1.4 | `python3 benches/flow/flow.py`, commit a5ee4f2 |

Each count deck of `trim` costs about 22 CPU s against 2.5 s for the replica deck without the logic, because every TCLK edge (12.2 ns) sets a breakpoint for the whole deck. The `model` and `sndr` benches run the same trim procedure, so each pays about 45 CPU s more per corner. A trim margin sample runs the replica and the first integrator's fixture in one netlist, so that one mismatch draw covers both, and the integrator's extracted netlist then rides both replica transients: 7 of the 15 CPU s of a sample. Its transient takes a 20 ns step limit in place of the trim deck's 5 ns, which moved the trip times by 20 ps in a run at tt, and the first integrator is simulated at the picked code alone, in a second run of the same netlist.

The down-shifters added to `sp_macro` moved neither the time points nor the iterations of 40 us of the `dc` deck at tt (`make cpu`, 170.5 time points and 724.5 iterations a clock before and after). The CPU of those runs, 1.94 and 1.65 CPU s/us alone and 1.68 and 1.82 side by side, moved with the load of the machine rather than with the circuit.
