# sinter-pair

Sinter-pair is a hard macro in IHP SG13G2 for the baseband of a narrowband receiver. It is one I or Q channel of a second-order continuous-time delta-sigma modulator with a three-level quantizer, clocked at 1.28 MHz for a 20 kHz band (OSR 32). The loop filter has no op-amp. Each integrator is an rppd and cap_cmim summing node followed by a degenerated npn13G2 pair, and the pair's finite gain is folded into the loop coefficients. A 4-bit capacitor bank on each integrator is set by pins, and a Python procedure picks its code from a replica RC timed on a test clock.

```
INP/INN --Rin1--+                            y1' --Rin2--+
DAC1    --Rd1---+ x1 [C1] pair1 -> lshift -> y1'  INP --Rb2---+ x2 [C2] pair2 -> lshift -> y2' --> comp +Vth
y1'     --Rpos1-+                             DAC2 --Rd2---+                                 --> comp -Vth
y2'     --Rres--+ (crossed)                   y2' --Rpos2--+                                       |
                                                                                    decode, DAC switches
DAC1, DAC2 <--------------------------------------- UP / DN / ZERO <-------------------------------+
```

Rpos feeds each stage's level-shifted output back to its own node with positive sign and cancels most of the node conductance (leak compensation). Rres closes a resonator around both integrators and places the noise-transfer zeros near 11.5 kHz. The input also feeds x2 through Rb2 = Rd2, so the first integrator's output carries no DC. The tails are Delta-Vbe mirrors from IBIAS, so the pair gain is a ratio of resistors to first order.

## Results

The limit column is the specification's. Every column comes from one `.ci/run` on a clean clone of commit dd4af30 with an empty HOME. The models configuration simulates the extracted first integrator from `layout/sp_int1.py`, with every other block as its schematic, and the model rows come from the behavioural model with its parameters from block decks at the same corner (`doc/model.md`).

| Row | Limit | tt | slow_cold | fast_hot | Source | Bench |
| --- | --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS (% FS) | 1.5 | 0.195 | 0.000 | 0.000 | extracted | `dc` |
| Time to the first valid code after the clock starts (us) | | 7.8 | 18.8 | 5.5 | extracted | `dc` |
| Mean error after full-scale overload (% FS) | 1.5 | 0.195 | 0.000 | 0.000 | extracted | `overload` |
| Largest npn13G2 Vce in overload (V) | 1.5 | 1.21 | 0.81 | 1.29 | extracted | `overload` |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) | 1.5 | 0.99 | 1.10 | 1.11 | extracted | `bias_absent` |
| Bias start-up after the ramp (us) | 20 | 0 | 0 | 0 | extracted | `startup` |
| Supply power including IBIAS and VREF (mW) | 2.5 | 0.818 | | | extracted | `power` |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | 20 | 16.6 | 15.2 | 17.0 | extracted | `noise` |
| First integrator offset, sigma of 30 samples (mV) | 2 | 1.21 | | | extracted | `offset` |
| f_u after trim at 27 C, against 60.0 kHz (%) | 3 | -1.61 | -2.42 | +0.68 | extracted | `trim` |
| Largest leak-compensation loop gain beta (project's row) | 0.92 | 0.870 | 0.871 | 0.894 | extracted | `stability` |
| Largest beta over 30 mismatch samples at tt (project's row) | 0.92 | 0.894 | | | extracted | `stability` |
| Smallest leak-compensation loop gain beta (project's row, minimum) | 0.80 | 0.863 | 0.867 | 0.883 | extracted | `stability` |
| SNDR, 1953 Hz at -3 dBFS after trim, 16,384 clocks (dB) | 64 | 66.49 | 66.07 | 66.70 | model | `model` |
| Model against transistors, 512-clock mean at +0.25 FS (% FS) | 1.0 | 0.195 | 0.195 | 0.000 | model and extracted | `model` |
| SNDR at tt from the bench without the transistor run (project's row) | 64 | 66.49 | | | model | `sndr` |

A blank cell is a row that is judged at tt alone. The `dc` error of 0.195 % FS is one code in 512, and so is the agreement figure. The time to the first valid code is the first clock after which the 32-clock moving mean of the codes stays within 0.2 FS of the input. The overload Vce at fast_hot depends on the state in which the operating point leaves the comparator latches: started from UP instead of DN, the loop alone gave 1.03 V (`doc/cpu_time.md`). The SNDR stretch row (70 dB) and the noise stretch row (10 uV) are missed. That CI run still listed the model's two rows in `signoff/pending`, and signoff failed it only because both were met; the rows have since been removed from the list.

The design value of the first integrator's unity-gain frequency is 60.0 kHz at tt and code 7 (`INT1_UGF_HZ` in `model/loop.py`). In the CI run of commit 45b6fc9 on the extracted integrator, untrimmed at 27 C it lay at -1.6 % (tt), -18.8 % (slow_cold) and +21.2 % (fast_hot), and the codes picked were 7, 2 and 13 (the same codes and trimmed errors as in the run above), which leaves two spare codes on each side. Against design, f_u with the 27 C code lay at -0.3, -0.9 and +1.8 % at -40 C and at -2.9, -4.0 and -0.5 % at 85 C. On the schematic (CI of commit d83d424) the spread was -0.1 %, -17.6 % and +23.2 %, with codes 7, 2 and 14. `signoff/pending` lists every row, cell, fault and design aim that is not met or not built yet, with its reason, and CI prints it.

The drawn first integrator, its floorplan and its extracted figures are described in `doc/layout_int1.md`. The crossings of the specification's ranges are recorded in `doc/crossings.md`, and the transient's CPU cost in `doc/cpu_time.md`.

![Code and both integrator outputs at tt](doc/plots/dc_tt.png)

The plot is made by `benches/dc/plot.py` (`make plots`) from the `dc` deck at tt on the schematic. It was made by the first transistor landing's decks and not remade since.

![First integrator layout](doc/plots/sp_int1_layout.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, from the repository root:

```
make main     # transistor modulator at tt on the schematic: 128-clock mean and build/main/dc_tt.png (about 4 min)
make test     # what .ci/run calls: unit tests, the layout, then signoff run on both configurations (61 min and 251 CPU minutes on 8 cores)
```

`make main` writes only under `build/`. It took 3.8 minutes on an 8-core machine that ran other simulations at the same time. `make plots` remakes the committed plot from the full `dc` deck, `make cpu CORNER=tt` measures the transient's cost (on the extracted first integrator with `NETLIST=build/extracted/sp_int1.spice`, written by `signoff extract signoff/sinter_pair_int1.toml sp_int1`), `make layout` draws the first integrator, `make crossings` runs the block decks at the crossings and `make sweeps` runs the model and transistor sweeps of `doc/sweeps.md` (both outside CI; the transistor tone runs of `make sweeps` take about two CPU hours each).

The project needs these tools, which the machine provides:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3 with the packages in `requirements.txt` (NumPy, SciPy, pydsm, Matplotlib, pytest), which `make setup` installs, and the klayout module (`$PYTHON_EXE` or `python3`) for the layout. pydsm builds against OpenBLAS, so a fresh Debian machine needs `libopenblas-dev` (`.ci/run` installs it).

`benches/hand_run DECK CORNER RUNDIR` runs one deck at one corner outside signoff, with the kit's set-up copied beside it, for design work.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `spice/` | One subcircuit per block, the converter loop `sp_modulator` and the macro `sp_macro` (loop and trim replica), which the decks include |
| `benches/` | One folder per bench: plain ngspice decks, their post scripts and the command benches |
| `measure/` | Measurements the benches use, each with tests in `tests/` |
| `model/` | Behavioural model of the modulator's errors and noise (`doc/model.md`), and the loop design from the target NTF (`model/loop_design.py`) |
| `layout/` | The klayout.db script of the drawn first integrator and its plot |
| `signoff/` | Both configurations, the locked limits and the pending list |
| `doc/` | Design review, design failure notes, CPU times and recorded runs |
| `tests/` | Unit tests, cases written by the project (`tests/cases/`) and planted faults (`tests/faults/`) |
