# Model bench

The behavioural model in `model/` takes its parameters from block decks that run at the corner under test, so the model of each corner is only as good as those decks. Two command benches in `signoff/sinter_pair.toml` build it. Both run `benches/model/model.py`, which simulates the block decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes `model_parameters.json` in the run folder and prints every parameter.

- `model` also runs the transistor `dc` deck with the trim code of the corner. The model starts from the transistor run's y1' and y2' at its first clock, takes the same 64-clock settle and 512-clock window at 0.25 FS, and prints the difference of the two bitstream means as `dc_agree_pct`.
- `sndr` (`--no-dc`) leaves the transistor run out. The project row `sndr_typical` holds its figure at tt, so the model fault reruns a few CPU minutes rather than a transistor run.

In signoff the first integrator is simulated as its extracted layout (`build/gds/sp_int1.gds`, made by `make layout`), and every other block as its schematic.

## Block decks

| Deck | Run | Parameters |
| --- | --- | --- |
| `benches/trim/count.sp` | two transients of the replica, the down-shifters and the timer logic (d_cosim), swap 0 and 1, at 27 C | replica count and trim code |
| `benches/model/int1.sp` | op, ac, three 1 kHz ac points, dc sweep | int1 gain A, output pole, beta, node ratio, f_u, DAC and resonator weights, tanh limit and offset |
| `benches/model/int2.sp` | the same for int2 | int2 gain, pole, beta, node ratio, f_u, input and DAC weights, limit and offset |
| `benches/model/quantizer.sp` | 35 us transient of both comparators, decode and DACs | trips, hysteresis, decision delay, preamp lag, DAC far-end rise and fall |
| `benches/model/dac.sp` | three op points | reference, Rd1 and switch resistance |
| `benches/noise/noise.sp` | .noise of int1 at the trim code | input-referred density for the model's noise source |

The SNDR record is 256 clocks of settle and 16,384 clocks of a coherent tone at -3 dBFS, at the odd bin nearest 2 kHz (bin 25, 1953.1 Hz). The spectrum has a Hann window, the tone is summed over plus and minus 3 bins, and the noise from bin 3 to 20 kHz. The bench prints `sndr_db`, `sndr_record_clocks` and a line that names the window beside them. Below 64 dB it also prints the SNDR with each error of `model/modulator.py` switched to its ideal value in turn.

## Figures per corner

Every figure below comes from the model with parameters from the block decks (extracted first integrator, other blocks as schematics), except the transistor mean, which comes from the transistor `dc` run inside the same bench (extracted first integrator, other blocks as schematics). Each column is one run of `signoff sim signoff/sinter_pair.toml model --corner CORNER` at commit 33b5cd8 (slow_cold and fast_hot with `-j 1 --out DIR`, so that they could run at the same time).

| Figure | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| `sndr_db` | at least 64 dB | 66.49 | 66.07 | 66.70 |
| `dc_agree_pct` | at most 1.0 % FS | 0.1953 | 0.1953 | 0.0000 |
| Trim code | | 7 | 2 | 13 |
| Transistor mean, 512 clocks | | 0.24805 | 0.25000 | 0.24805 |
| Model mean, same window | | 0.25000 | 0.24805 | 0.24805 |
| Model, mean error of 32 windows | | -0.116 % FS | -0.104 % FS | -0.134 % FS |
| Model, spread of 32 windows | | 0.098 % FS | 0.099 % FS | 0.092 % FS |

`signoff sim signoff/sinter_pair.toml sndr --corner tt` at the same commit printed `sndr_db = 66.49`, the same as `model` at tt, because both benches draw the same parameters and noise.

The two means differ by one code in 512 at tt and slow_cold and agree at fast_hot. One code is the resolution of a 512-clock mean. Note that the SNDR depends on the noise draw by about 1 dB. `model/benchmark.py` on the tt parameter file, which draws the noise of its tone record after its two DC records with the same seed, gives 67.41 dB against the bench's 66.49 dB.

With every error of `model/modulator.py` switched to its ideal value, the tt parameters give 67.54 dB, so the modelled errors cost about 1 dB there. Each error switched alone moves the tt figure by at most 1 dB either way (67.46 dB without the leak, 65.96 dB with ideal trips), which is within the spread of the noise draw. These figures come from `sndr_by_error` of `model/figures.py` on the parameter file of the tt run above.

## Planted fault

`tests/faults/rpos2_opposite_node.patch` takes Rpos2 to the opposite summing node. On a patched copy of commit 33b5cd8, `signoff sim signoff/sinter_pair.toml sndr --corner tt` ran through and printed `int2_beta = -0.885`, an int2 leak pole of 22 kHz and `sndr_db = 59.26`, so `sndr_typical` fails. With the leak switched to its ideal value the same parameters give 67.61 dB, and no other single error moves the figure by more than 0.9 dB.

## CPU

CPU is the rusage of `signoff sim` and all its children (`/usr/bin/time -v`, user plus system), on an 8-core machine that ran several other simulations at the same time. The bench also prints the CPU seconds of each ngspice run (`cpu_NAME_s`, from `RUSAGE_CHILDREN`) and of its own Python process (`cpu_python_s`).

| Run | Whole run (CPU min) | Transistor `dc` (CPU s) | Block decks (CPU s) | Python (CPU s) | Wall (min) |
| --- | --- | --- | --- | --- | --- |
| `model`, tt | 22.3 | 1176 | 145 | 12.7 | 22.3 |
| `model`, slow_cold | 23.6 | 1267 | 133 | 11.7 | 23.6 |
| `model`, fast_hot | 19.5 | 1018 | 138 | 7.7 | 19.5 |
| `sndr`, tt | 2.0 | | 115 | 3.5 | 2.0 |
| `sndr`, tt, fault copy | 3.7 | | 149 | 67.9 | 3.7 |

The Python part of the model bench took 8 to 13 CPU s a corner, against an aim of 2 CPU minutes. Of the block decks, `int1.sp` and `quantizer.sp` take about 55 to 75 CPU s each, `int1.sp` mostly in its 401-point dc sweep of the extracted pair. The fault copy's Python time includes the 17 SNDR records of the error breakdown. The `minutes` of the `model` bench is 45, about twice the slowest run.

## Bench faults found on the first signoff runs

- The pair sweep copy in `int1.sp` and `int2.sp` shared the bias block of the measured copies. After the sweep copy's common mode was moved to the measured one, the operating point of the following ac analyses found no Newton solution and ngspice fell back to a transient op, with no error. At that point the extracted int1 read beta 0.61 and gain_dc 6.5 in place of 0.85 and 22.6, and each ac point took about 45 CPU s, so the first `sndr` run at tt was stopped after 10 minutes in `int1.sp`. The sweep copy now has a bias block of its own, and `model.py` refuses a block deck whose log shows a transient op.
- The tone was put at bin 27 (2109 Hz) where the nearest odd bin to 2 kHz is 25. `coherent_tone` now takes the nearest odd bin.

## Open points

- The transistor run starts with both integrators at their limits. Its y1' at the first clock (0.952 V at tt, -0.725 V at slow_cold, 1.137 V at fast_hot) lies 5 to 7 % above the int1 tanh limit that the sweep gives at plus and minus 0.4 V of x (0.886, 0.689 and 1.061 V), so the model starts from the clipped value. y2' starts inside its limit at every corner. The agreement is met at every corner all the same.
- The degenerated pair is more linear than a tanh with that limit. At the x where the sweep reaches 0.3 V, the tanh gives 0.291 to 0.296 V, so the model's compression in the band of the tone is on the high side. Switched to a linear pair, the tt figure moved by 0.26 dB, within the noise draw.
