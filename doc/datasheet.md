# Sinter-pair datasheet

Sinter-pair is a hard macro in IHP SG13G2 that converts one I or Q channel of a narrowband receiver baseband. It is a second-order continuous-time delta-sigma modulator with a three-level quantizer, clocked at 1.28 MHz for a 20 kHz band (OSR 32), and it gives a code of +1, 0 or -1 on UP and DN every clock. It runs from a 3.0 to 3.6 V analog supply over -40 to 85 C. A 4-bit capacitor bank on both integrators is set by pins, and the code is picked in production from a replica RC that a test clock times.

## Operation

The loop filter has no op-amp. Each integrator is an rppd and cap_cmim summing node followed by a degenerated npn13G2 pair with an sg13_hv cascode and rppd loads, and its gain is set by a ratio of resistors. The finite gain of each pair is folded into the loop coefficients. A resistor Rpos from each stage's level-shifted output back to its own node cancels most of the node conductance (leak compensation), and Rres closes a resonator around both integrators that places the noise-transfer zeros near 11.5 kHz. The input also feeds the second node through Rb2 = Rd2, which keeps DC off the first integrator's output.

Two StrongARM comparators at plus and minus 40 mV on the second integrator's output are clocked by CLK. The decode drives UP, DN and the switches of both three-level resistor DACs, whose zero state draws no current. VREFP less VREFN (1.0 V) sets full scale. The integrator tails are Delta-Vbe mirrors from IBIAS. Their current follows the emitter resistors, which holds the pair gain over process and temperature.

```
INP/INN --Rin1--+                            y1' --Rin2--+
DAC1    --Rd1---+ x1 [C1] pair1 -> lshift -> y1'  INP --Rb2---+ x2 [C2] pair2 -> lshift -> y2' --> comp +Vth
y1'     --Rpos1-+                             DAC2 --Rd2---+                                 --> comp -Vth
y2'     --Rres--+ (crossed)                   y2' --Rpos2--+                                       |
                                                                                    decode, DAC switches
DAC1, DAC2 <--------------------------------------- UP / DN / ZERO <-------------------------------+

 sp_macro, VDDA                                                          VDDD
 INP, INN, VREFP, VREFN, IBIAS, --> sp_modulator --> UP, DN
 CLK, TRIM[3:0]
 TRIM_EN, TRIM_SWAP, TRIM_START --> sp_replica ---> TRIM_TRIP --> sp_lshift_down --+
 TRIM_START ---------------------------------------------------> sp_lshift_down --+--> sp_trim_timer --> COUNT[9:0], DONE
                                                                    TCLK, TRST_N --+
```

The trim replica (`sp_replica`) is built of rppd of Rin1's width and cap_cmim, so its RC follows the first integrator's rppd and cap_cmim corners. While TRIM_EN is low its comparator bias is cut, the ramp is disconnected from VREFN and it is held at VSSA. The trim timer (`rtl/sp_trim_timer.sv`) sits on VDDD and counts whole TCLK periods from a rising TRIM_START to a rising TRIM_TRIP. Both edges pass through the same two-stage synchroniser and carry the same latency. A START restarts the count at any time, and a count that reaches 1023 stops with DONE set, which marks a replica that never tripped. The two down-shifters (`spice/sp_lshift_down.spice`) carry TRIM_START and TRIM_TRIP from VDDA to the timer's VDDD domain.

## Views

| View | Path | Made by |
| --- | --- | --- |
| Schematics, one block a file | `spice/*.spice` | Hand-written SPICE, `sp_modulator` and `sp_macro` above the blocks |
| Layout of the first integrator | `layout/sp_int1.py` | `make layout`, into `build/gds/sp_int1.gds` (not committed) |
| Extracted first integrator | `build/extracted/sp_int1.spice` | `signoff extract signoff/sinter_pair_int1.toml sp_int1` |
| Behavioural model | `model/` | Parameters from the block decks of `benches/model/` at each corner (`doc/model.md`) |
| Trim timer RTL | `rtl/sp_trim_timer.sv` | SystemVerilog, simulated in Icarus by `benches/logic/` |
| Testbenches | `benches/` | One folder per bench, run by `signoff run` on `signoff/*.toml` |
| This datasheet's tables and plots | `benches/datasheet/` | `make datasheet RUN=<signoff run folder> COMMIT=<hash>` |

## Pins

| Pin | Direction | Domain | Function |
| --- | --- | --- | --- |
| VDDA, VSSA | supply | 3.0 to 3.6 V | Analog supply and ground |
| VDDD, VSSD | supply | 1.08 to 1.32 V | Trim timer supply and ground |
| INP, INN | in | VDDA | Signal input, common mode 1.5 V, full scale +-1.0 V differential peak |
| VREFP, VREFN | in | VDDA | DAC reference, 2.0 V and 1.0 V |
| IBIAS | in | VDDA | Bias current, 10 uA into the mirror |
| CLK | in | VDDA | Sample clock, 1.28 MHz |
| TRIM[3:0] | in | VDDA | Capacitor bank code of both integrators, static |
| UP, DN | out | VDDA | Code +1 (UP), -1 (DN) or 0 (neither), valid 20 ns after CLK rises |
| TRIM_EN | in | VDDA | Replica enable |
| TRIM_START | in | VDDA | Replica start, also to the timer through a down-shifter |
| TRIM_SWAP | in | VDDA | Replica comparator input swap |
| TRIM_TRIP | out | VDDA | Replica comparator, also to the timer through a down-shifter |
| TCLK | in | VDDD | Test clock, 81.92 MHz |
| TRST_N | in | VDDD | Timer reset, asserted low |
| COUNT[9:0] | out | VDDD | TCLK periods from START to TRIP |
| DONE | out | VDDD | Count complete, or saturated at 1023. It keeps the previous result for up to four TCLK periods after TRIM_START rises. |

## Key parameters

Min and max are taken over the three corners (tt, slow_cold and fast_hot), and typ is tt. A parameter that the run made at tt alone has no min or max.

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: key_parameters -->
| Parameter | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- |
| Supply power at 3.3 V, with IBIAS and VREF | not run | 0.8203 | not run | mW | `power`, extracted |
| First integrator tail current | 62.26 | 80.75 | 97.2 | uA | `startup`, extracted |
| Second integrator tail current | 31.12 | 40.36 | 48.58 | uA | `startup`, extracted |
| First integrator DC gain | 23.18 | 23.18 | 25.17 | V/V | `stability`, extracted |
| First integrator leak pole | 2128 | 2582 | 2894 | Hz | `stability`, extracted |
| Second integrator leak pole | 1797 | 2200 | 2200 | Hz | `stability`, extracted |
| Input-referred noise, 100 Hz to 20 kHz | 12.21 | 13.34 | 13.68 | uV rms | `noise`, extracted |
| Input-referred noise density at 1 kHz | 91.58 | 102.1 | 103 | nV/rtHz | `noise`, extracted |
| First integrator f_u at code 7, against 60.0 kHz | -18.58 | -1.418 | 21.39 | % | `trim`, extracted |
| First integrator f_u after trim, against 60.0 kHz | -2.079 | -1.418 | 0.8 | % | `trim`, extracted |
| Quantizer decision delay | 8.086 | 9.068 | 10.21 | ns | `model`, schematic block deck |
| DAC reference, differential | 0.9994 | 0.9995 | 0.9995 | V | `model`, schematic block deck |
| SNDR, 1953 Hz at -3 dBFS | 65.56 | 66.41 | 67.25 | dB | `model`, model |
| 512-clock mean error at +0.25 FS after the overload | -0.1953 | 0 | 0 | % FS | `converter`, extracted |
| Recovery from the overload | 4 | 17 | 19 | clocks | `converter`, extracted |
| Spread of the model's 512-clock means | 0.0775 | 0.0959 | 0.0959 | % FS | `converter`, model |
| First integrator input offset, sigma at tt | not run | 1.561 | not run | mV | `offset`, extracted, 30 samples |
<!-- end of generated key_parameters -->

## Results

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: sources -->
Every figure below comes from the signoff runs of commit d54af50 recorded in `doc/data/ci_record.json`:

- Run A: `signoff run signoff/sinter_pair.toml`, extracted sp_int1 with the other blocks as schematics, verdict OPEN.
- Run B: `signoff run signoff/sinter_pair_int1.toml`, extracted sp_int1, verdict PASS.
- Run C: `signoff sim signoff/sinter_pair.toml`, every block as its schematic, verdict none (not a sign-off).

The model column holds the behavioural model with its parameters from block decks that the same run simulated at the corner.
<!-- end of generated sources -->

The corners are tt (3.3 V, 27 C, all typical), slow_cold (ss, rppd, cap_cmim and npn13G2 at wcs, 3.0 V, -40 C) and fast_hot (ff, all at bcs, 3.6 V, 85 C). The limit column is the specification's, or the project's where the row says so. The extracted column is the extracted first integrator in the loop, with every other block as its schematic. A row on the model holds the model's figure, and the agreement row compares the model with the transistor run of the `converter` bench at the same corner.

### tt

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: results_tt -->
| Row | Limit | Schematic | Extracted | Model | Run |
| --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS after the overload, tt alone (% FS) | at most 1.5 | not run | 0 | not run | A |
| 512-clock mean error at +0.25 FS after the overload (% FS) | at most 1.5 | not run | 0 | not run | A |
| Mean error at +0.25 FS after 128 clocks at -1.25 FS (% FS) | at most 1.5 | not run | 0 | not run | A |
| Largest npn13G2 Vce over the converter run, overload included (V) | at most 1.5 | not run | 1.266 | not run | A |
| Bias start-up after the ramp (us) | at most 20 | 0 | 0 | not run | A, C |
| Supply power including IBIAS and VREF (mW) | at most 2.5 | 0.8189 | 0.8203 | not run | A, C |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | at most 20 | 13.34 | 13.34 | not run | A, C |
| Input-referred noise, stretch row (uV rms) | at most 10 (stretch) | 13.34 | 13.34 | not run | A, C |
| First integrator input offset before trim (mV) | at most 2 | 1.368 (sigma of 30 samples) | 1.561 (sigma of 30 samples) | not run | A, C |
| f_u error after trim at 27 C, against 60.0 kHz (%) | at most 3 | -0.179 | -1.418 | not run | A, C |
| SNDR, 1953 Hz at -3 dBFS after trim, 16,384 clocks (dB) | at least 64 | not run | not run | 66.41 | A |
| SNDR, stretch row (dB) | at least 70 (stretch) | not run | not run | 66.41 | A |
| Model against transistors, 512-clock mean at +0.25 FS after the overload (% FS) | at most 1 | not run | not run | 0 | A |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) (project's row) | at most 1.5 | 1.02 | 0.9915 | not run | A, C |
| Largest leak-compensation loop gain beta (project's row) | at most 0.92 | 0.8729 | 0.8742 | not run | A, C |
| Smallest leak-compensation loop gain beta (project's row) | at least 0.8 | 0.863 | 0.863 | not run | A, C |
| Largest beta over the mismatch samples (project's row) | at most 0.92 | 0.8914 (worst of 30 samples) | 0.8968 (worst of 30 samples) | not run | A, C |
| Worst f_u residual after trim at 27 C, half a step and the prediction error (%) (project's row) | at most 3 | 1.931 | 2.094 | not run | A, C |
| Worst f_u residual after trim over the mismatch samples (%) (project's row) | at most 3 | not run | 5.731 (worst of 30 samples) | not run | A |
| Input-referred noise at both ends of the supply and temperature ranges (uV rms) (project's row) | at most 20 | 15.2 (worst of 4 supply and temperature points) | 15.2 (worst of 4 supply and temperature points) | not run | A, C |
| Error of the mean of the last 32 start-up codes at +0.25 FS (% FS) (project's row) | at most 20 | 0 | 0 | not run | A, C |
| Input-referred noise of the extracted first integrator alone (uV rms) | at most 20 | not run | 13.34 | not run | B |

The trim timer's rows come from its RTL bench in Icarus and its layout flow, which run once with no analog corner.

| Row | Limit | RTL | Run |
| --- | --- | --- | --- |
| Trim timer bench failures against its model | at most 0 | 0 | A |
| Trim timer outputs unknown after reset | at most 0 | 0 | A |
| Routing and DRC violations of the trim timer flow | at most 0 | 0 | A |
| Worst setup slack at the slow corner (ns) | at least 0 | 4.419 | A |
| Worst hold slack at the fast corner (ns) | at least 0 | 0.1349 | A |
<!-- end of generated results_tt -->

### slow_cold

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: results_slow_cold -->
| Row | Limit | Schematic | Extracted | Model | Run |
| --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS after the overload, tt alone (% FS) | at most 1.5 | not run | not run | not run | not run |
| 512-clock mean error at +0.25 FS after the overload (% FS) | at most 1.5 | not run | -0.1953 | not run | A |
| Mean error at +0.25 FS after 128 clocks at -1.25 FS (% FS) | at most 1.5 | not run | -0.1953 | not run | A |
| Largest npn13G2 Vce over the converter run, overload included (V) | at most 1.5 | not run | 1.17 | not run | A |
| Bias start-up after the ramp (us) | at most 20 | 0 | 0 | not run | A, C |
| Supply power including IBIAS and VREF (mW) | at most 2.5 | not run | not run | not run | not run |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | at most 20 | 12.21 | 12.21 | not run | A, C |
| Input-referred noise, stretch row (uV rms) | at most 10 (stretch) | 12.21 | 12.21 | not run | A, C |
| First integrator input offset before trim (mV) | at most 2 | not run | not run | not run | not run |
| f_u error after trim at 27 C, against 60.0 kHz (%) | at most 3 | -0.591 | -2.079 | not run | A, C |
| SNDR, 1953 Hz at -3 dBFS after trim, 16,384 clocks (dB) | at least 64 | not run | not run | 67.25 | A |
| SNDR, stretch row (dB) | at least 70 (stretch) | not run | not run | 67.25 | A |
| Model against transistors, 512-clock mean at +0.25 FS after the overload (% FS) | at most 1 | not run | not run | +0.1953 | A |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) (project's row) | at most 1.5 | 1.138 | 1.106 | not run | A, C |
| Largest leak-compensation loop gain beta (project's row) | at most 0.92 | 0.8746 | 0.8759 | not run | A, C |
| Smallest leak-compensation loop gain beta (project's row) | at least 0.8 | 0.8665 | 0.8665 | not run | A, C |
| Largest beta over the mismatch samples (project's row) | at most 0.92 | not run | not run | not run | not run |
| Worst f_u residual after trim at 27 C, half a step and the prediction error (%) (project's row) | at most 3 | 2.659 | 2.851 | not run | A, C |
| Worst f_u residual after trim over the mismatch samples (%) (project's row) | at most 3 | not run | not run | not run | not run |
| Input-referred noise at both ends of the supply and temperature ranges (uV rms) (project's row) | at most 20 | 17.61 (worst of 4 supply and temperature points) | 17.61 (worst of 4 supply and temperature points) | not run | A, C |
| Error of the mean of the last 32 start-up codes at +0.25 FS (% FS) (project's row) | at most 20 | 0 | 0 | not run | A, C |
| Input-referred noise of the extracted first integrator alone (uV rms) | at most 20 | not run | 12.21 | not run | B |

These rows are judged at the corners named and are not run at slow_cold: `dc_typical` (tt), `power` (tt), `offset` (tt), `leak_beta_mismatch` (tt), `trim_margin_mismatch` (tt).
<!-- end of generated results_slow_cold -->

### fast_hot

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: results_fast_hot -->
| Row | Limit | Schematic | Extracted | Model | Run |
| --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS after the overload, tt alone (% FS) | at most 1.5 | not run | not run | not run | not run |
| 512-clock mean error at +0.25 FS after the overload (% FS) | at most 1.5 | not run | -0.1953 | not run | A |
| Mean error at +0.25 FS after 128 clocks at -1.25 FS (% FS) | at most 1.5 | not run | -0.1953 | not run | A |
| Largest npn13G2 Vce over the converter run, overload included (V) | at most 1.5 | not run | 1.338 | not run | A |
| Bias start-up after the ramp (us) | at most 20 | 0 | 0 | not run | A, C |
| Supply power including IBIAS and VREF (mW) | at most 2.5 | not run | not run | not run | not run |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | at most 20 | 13.68 | 13.68 | not run | A, C |
| Input-referred noise, stretch row (uV rms) | at most 10 (stretch) | 13.68 | 13.68 | not run | A, C |
| First integrator input offset before trim (mV) | at most 2 | not run | not run | not run | not run |
| f_u error after trim at 27 C, against 60.0 kHz (%) | at most 3 | -0.748 | +0.8 | not run | A, C |
| SNDR, 1953 Hz at -3 dBFS after trim, 16,384 clocks (dB) | at least 64 | not run | not run | 65.56 | A |
| SNDR, stretch row (dB) | at least 70 (stretch) | not run | not run | 65.56 | A |
| Model against transistors, 512-clock mean at +0.25 FS after the overload (% FS) | at most 1 | not run | not run | 0 | A |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) (project's row) | at most 1.5 | 1.105 | 1.105 | not run | A, C |
| Largest leak-compensation loop gain beta (project's row) | at most 0.92 | 0.8939 | 0.8939 | not run | A, C |
| Smallest leak-compensation loop gain beta (project's row) | at least 0.8 | 0.882 | 0.8833 | not run | A, C |
| Largest beta over the mismatch samples (project's row) | at most 0.92 | not run | not run | not run | not run |
| Worst f_u residual after trim at 27 C, half a step and the prediction error (%) (project's row) | at most 3 | 1.466 | 1.876 | not run | A, C |
| Worst f_u residual after trim over the mismatch samples (%) (project's row) | at most 3 | not run | not run | not run | not run |
| Input-referred noise at both ends of the supply and temperature ranges (uV rms) (project's row) | at most 20 | 13.68 (worst of 4 supply and temperature points) | 13.68 (worst of 4 supply and temperature points) | not run | A, C |
| Error of the mean of the last 32 start-up codes at +0.25 FS (% FS) (project's row) | at most 20 | 0 | +3.125 | not run | A, C |
| Input-referred noise of the extracted first integrator alone (uV rms) | at most 20 | not run | 13.68 | not run | B |

These rows are judged at the corners named and are not run at fast_hot: `dc_typical` (tt), `power` (tt), `offset` (tt), `leak_beta_mismatch` (tt), `trim_margin_mismatch` (tt).
<!-- end of generated results_fast_hot -->

### Supply and temperature ends

Each process corner is also run at both ends of the supply and temperature ranges, where the row says so. The worst of these points is the value in the tables above.

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: ends -->
`noise_crossings`, Input-referred noise at both ends of the supply and temperature ranges (uV rms) (project's row), extracted:

| Corner | -40 C, 3.0 V | -40 C, 3.6 V | 85 C, 3.0 V | 85 C, 3.6 V | Limit | Run |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 11.33 | 11.34 | 15.19 | 15.2 | at most 20 | A |
| slow_cold | 12.21 | 12.22 | 17.61 | 17.61 | at most 20 | A |
| fast_hot | 10.6 | 10.61 | 13.67 | 13.68 | at most 20 | A |

`noise_crossings`, Input-referred noise at both ends of the supply and temperature ranges (uV rms) (project's row), schematic:

| Corner | -40 C, 3.0 V | -40 C, 3.6 V | 85 C, 3.0 V | 85 C, 3.6 V | Limit | Run |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 11.32 | 11.34 | 15.19 | 15.2 | at most 20 | C |
| slow_cold | 12.21 | 12.22 | 17.61 | 17.61 | at most 20 | C |
| fast_hot | 10.59 | 10.61 | 13.67 | 13.68 | at most 20 | C |
<!-- end of generated ends -->

## Trim

The first integrator's unity-gain frequency f_u is 60.0 kHz at tt and code 7 by design. The bank gives C(code) = C_span (44/60 + code/30), which spans plus and minus 25.4 % of its centre in 16 equal steps, and one code sets both integrators. We run the procedure at 27 C, with the part at its own process and supply:

1. Raise TRIM_EN. The replica's ramp is held at VREFN while TRIM_START is low, and the trim bench allows it 2 us to settle.
2. Start TCLK and release TRST_N.
3. With TRIM_SWAP low, raise TRIM_START. The ramp charges through the replica resistor from VREFN toward VREFP, and the comparator trips at two thirds of the reference (tau ln 3, 8.19 to 8.24 us or 670 to 675 counts at tt in the trim bench of run A on the extracted first integrator, 672.5 averaged over both swaps). DONE and COUNT keep the previous result until the third TCLK edge after TRIM_START reaches the timer through its down-shifter, so DONE is polled no earlier than four TCLK periods (49 ns at 81.92 MHz) after TRIM_START is raised. Three periods would leave out the shifter's rise delay of up to 175 ps. Then wait for DONE and read COUNT[9:0] as count_low.
4. Lower TRIM_START, which discharges the ramp, set TRIM_SWAP high and repeat step 3 for count_high.
5. Average the two counts. The comparator offset moves the two trips in opposite directions, so it cancels to first order in the mean. A count of 1023 means the replica did not trip, and the part fails.
6. For every code, predict f_u as (672.5 / count) times C_design / (C(code) + C_wiring), where 672.5 is the averaged count of the design RC at tt through the timer (`REPLICA_DESIGN_COUNT` in `measure/trim.py`, from the trim bench at tt), C_design is C(7) of the schematic and C_wiring is the wiring capacitance on x1 of the netlist in use. It counts the capacitance between x1p and x1n in full and a quarter of each node's capacitance to other nets, and it is zero on the schematic. The trim bench reads it from the extracted netlist of its run (the x1 wiring column below). Pick the code whose prediction lies nearest 60.0 kHz. Nearest in 1/C differs from nearest in C at the low codes, where one step is the larger share of C.
7. Set TRIM[3:0] to that code and lower TRIM_EN.

The trim bench runs steps 3 to 6 at each corner with the replica as transistors, and then it measures f_u of the first integrator by an AC run at the picked code, at code 7 (untrimmed) and at -40 and 85 C with the 27 C code (drift). The prediction error is the simulated f_u against the procedure's prediction at the picked code. The worst residual is the f_u error of a part that lies half a step toward the worse neighbour, with that prediction error added, so it bounds what the code step and the procedure leave.

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: trim -->
| Corner | Count | x1 wiring (pF) | Code | Untrimmed (%) | Trimmed (%) | Prediction error (%) | Worst residual (%) | At -40 C (%) | At 85 C (%) | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 672.5 | 1.008 | 7 | -1.42 | -1.42 | -0.36 | 2.09 | -0.16 | -2.73 | A |
| slow_cold | 813 | 1.008 | 2 | -18.58 | -2.08 | -0.77 | 2.85 | -0.58 | -3.60 | A |
| fast_hot | 545.5 | 1.008 | 13 | +21.39 | +0.80 | -0.45 | 1.88 | +1.93 | -0.41 | A |
| tt | 672.5 | 0 | 7 | -0.18 | -0.18 | -0.18 | 1.93 | +1.10 | -1.51 | C |
| slow_cold | 813 | 0 | 2 | -17.67 | -0.59 | -0.54 | 2.66 | +0.94 | -2.14 | C |
| fast_hot | 545.5 | 0 | 14 | +23.11 | -0.75 | -0.06 | 1.47 | +0.37 | -1.95 | C |

Over 30 mismatch samples at tt (trim margin bench, A) the worst residual is 5.731 %, the prediction error lies between -3.032 and +3.987 %, and the codes picked are 7.
<!-- end of generated trim -->

The untrimmed spread is set by rppd and cap_cmim at the RC corners. The drift over temperature with the 27 C code is not trimmed, and it is reported rather than held to a limit.

## Overload and recovery

The `converter` bench runs the whole loop on transistors at every corner, with the trim code that the procedure picks there. The input is -1.25 FS for 128 clocks, so that both integrators saturate, and then +0.25 FS. The bench allows 128 clocks to recover and takes the mean of the next 512 codes. The recovery is the number of clocks from the end of the overload to the first clock after which the 32-clock moving mean of the codes stays within 0.2 FS of the input. A run in which the code never follows is marked "never" (the bench prints 1000).

The model is run from the transistors' y1', y2' and last code at the window's first clock, with its parameters from the block decks of the same bench. The model window spread is the sample standard deviation of the model's mean error over 32 consecutive 512-clock windows from that state. It shows how far one 512-clock mean moves from window to window, against a resolution of one code in 512 (0.195 % FS).

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: converter -->
| Corner | Code | Overload mean code | Recovery (clocks) | Window mean code | Mean error (% FS) | Model mean code | Model less transistors (% FS) | Model window spread (% FS) | Largest Vce (V) | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 7 | -1.00000 | 17 | 0.25000 | 0.000 | 0.25000 | 0.000 | 0.096 | 1.266 | A |
| slow_cold | 2 | -1.00000 | 4 | 0.24805 | -0.195 | 0.25000 | +0.195 | 0.086 | 1.170 | A |
| fast_hot | 13 | -1.00000 | 19 | 0.24805 | -0.195 | 0.24805 | 0.000 | 0.077 | 1.338 | A |
<!-- end of generated converter -->

## Plots

The plots are made by `benches/datasheet/plots.py` from the record of the same run. Each names its run and view at its foot.

The first plot is the model's output spectrum at the corner of the lowest model SNDR. The model is rerun from the parameters that the run recorded, and the script stops unless the rerun gives the SNDR that the run printed.

![Model spectrum at the worst corner](plots/datasheet_spectrum.png)

SNDR against input amplitude is taken on the model at the same corner. Below about -55 dBFS every code of the record is zero, because a small tone never takes the second integrator's output past the quantizer's trips (`doc/sweeps.md`).

![SNDR against input amplitude](plots/datasheet_sndr_amplitude.png)

The DC transfer error is shown for the model at tt and for the four transistor DC points at tt on the extracted first integrator. The transistor points come from `make sweeps` and are recorded in `doc/sweeps.md`, which is a separate run from the signoff run above. Beside them are the 512-clock means of the `converter` bench at +0.25 FS after the overload, at each corner of the signoff run, drawn 0.02 FS apart so that equal means stay visible.

![DC transfer error](plots/datasheet_dc_transfer.png)

The trim plot gives f_u of the first integrator at each corner, untrimmed, trimmed at 27 C, and at -40 and 85 C with the 27 C code, from the trim bench on transistors.

![First integrator f_u and trim](plots/datasheet_trim.png)

The input-referred noise density of the first integrator with its input and DAC resistors comes from .noise at each corner. Where both configurations ran the noise bench, the loop configuration and the extracted integrator alone are both drawn. The noisiest of the supply and temperature ends of the loop configuration is drawn as well, which is the slow process at 85 C.

![Input-referred noise density](plots/datasheet_noise.png)

The drawn first integrator is described in `doc/layout_int1.md`, and the trim timer is placed and routed by its flow.

<!-- generated by benches/datasheet/tables.py from the files in doc/plots: layout_plots -->
![First integrator layout](plots/sp_int1_layout.png)

![Trim timer layout](plots/timer_layout.png)
<!-- end of generated layout_plots -->

## Not run

<!-- generated by benches/datasheet/tables.py from doc/data/ci_record.json: not_run -->
- Run C, bench `converter` of `signoff/sinter_pair.toml`: no folder spec/converter in the run.
- Run C, bench `trim_margin` of `signoff/sinter_pair.toml`: no folder spec/trim_margin in the run.
- Run C, bench `model` of `signoff/sinter_pair.toml`: no folder spec/model in the run.
- Run C, bench `logic` of `signoff/sinter_pair.toml`: no folder spec/logic in the run.
- Run C, bench `flow` of `signoff/sinter_pair.toml`: no folder spec/flow in the run.
- Run C, row `dc_typical` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `dc` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `stability` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `vce` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `sndr` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `sndr_stretch` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `agreement` of `signoff/sinter_pair.toml` has no value at tt, slow_cold, fast_hot.
- Run C, row `logic_bench` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `logic_reset` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `flow_clean` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `flow_setup` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `flow_hold` of `signoff/sinter_pair.toml` has no value at tt.
- Run C, row `trim_margin_mismatch` of `signoff/sinter_pair.toml` has no value at tt.
<!-- end of generated not_run -->

The noise figures are estimates from .noise on the first integrator, because ngspice has no periodic noise analysis and its devices are silent in a transient. Since the first integrator was drawn, no configuration simulates the whole loop on schematics alone. Run C is `signoff sim signoff/sinter_pair.toml noise offset trim stability startup power bias_absent --schematic -j 5` in the clean clone of the same commit that ran CI, after its CI (10.8 minutes and 46 CPU minutes on 8 cores, with two converter runs beside it). It leaves out the whole-loop transients, which cost about 40 CPU minutes each a corner on that machine, the trim margin samples and the timer's benches, whose views do not change with the first integrator's.
