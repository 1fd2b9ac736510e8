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

The limit column is the specification's. The models configuration simulates the extracted first integrator from `layout/sp_int1.py`, with every other block as its schematic, and the extracted columns below come from the `.ci/run` on a clean clone of commit 45b6fc9. The schematic columns come from the `.ci/run` of commit d83d424, in which the models configuration simulated `sp_int1` as its schematic. That was before int2's tail-collector resistor, the bias detector's XMKD and the 56-device pair of int1, so the two sets of columns describe different circuits. The behavioural model is not built yet.

| Row | Limit | Schematic tt | slow_cold | fast_hot | Extracted tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS (% FS) | 1.5 | 0.000 | 0.000 | 0.000 | 0.195 | 0.000 | 0.000 | `dc` |
| Mean error after full-scale overload (% FS) | 1.5 | 0.000 | 0.000 | 0.195 | 0.000 | 0.000 | 0.000 | `overload` |
| Largest npn13G2 Vce in overload (V) | 1.5 | 1.30 | 0.81 | 1.47 | 1.21 | 0.81 | 1.03 | `overload` |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) | 1.5 | 0.99 | 0.86 | 1.11 | 0.99 | 1.10 | 1.11 | `bias_absent` |
| Bias start-up after the ramp (us) | 20 | 0 | 0 | 0 | 0 | 0 | 0 | `startup` |
| Supply power including IBIAS and VREF (mW) | 2.5 | 0.793 | | | 0.818 | | | `power` |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | 20 | 16.8 | 15.3 | 17.1 | 16.6 | 15.2 | 17.0 | `noise` |
| First integrator offset, sigma of 30 samples (mV) | 2 | 1.28 | | | 1.21 | | | `offset` |
| f_u after trim at 27 C, against 60.0 kHz (%) | 3 | -0.10 | -0.59 | -0.61 | -1.61 | -2.42 | +0.68 | `trim` |
| Largest leak-compensation loop gain beta (project's row) | 0.92 | 0.869 | 0.871 | 0.894 | 0.870 | 0.871 | 0.894 | `stability` |
| Largest beta over 30 mismatch samples at tt (project's row) | 0.92 | 0.891 | | | 0.894 | | | `stability` |
| Smallest leak-compensation loop gain beta (project's row, minimum) | 0.80 | 0.863 (c) | 0.867 (c) | 0.882 (c) | 0.863 | 0.867 | 0.883 | `stability` |

Figures marked (c) come from `signoff sim signoff/sinter_pair.toml stability` after that CI run, because the row was added later. A blank cell was not run. The schematic bias_absent column used the first landing's solver settings, and the extracted one the present settings (`doc/cpu_time.md`). The 1.47 V in the schematic column at fast_hot was int2's tail at the operating point. The 5 kohm tail-collector resistor of int2 brought it under the design aim of 1.40 V, and a hand run of `overload` at ss, -40 C and 3.6 V gave 1.20 V. The `dc` error of 0.195 % FS at tt is one code in 512. The 8 uA that XMKD takes from VDDA account for most of the rise in power.

The design value of the first integrator's unity-gain frequency is 60.0 kHz at tt and code 7 (`INT1_UGF_HZ` in `model/loop.py`). On the extracted integrator, untrimmed at 27 C it lies at -1.6 % (tt), -18.8 % (slow_cold) and +21.2 % (fast_hot), and the codes picked are 7, 2 and 13, which leaves two spare codes on each side. Against design, f_u with the 27 C code lies at -0.3, -0.9 and +1.8 % at -40 C and at -2.9, -4.0 and -0.5 % at 85 C. On the schematic the spread is -0.1 %, -17.6 % and +23.2 %, with codes 7, 2 and 14. The noise stretch row (10 uV) is missed. `signoff/pending` lists every row, cell, fault and design aim that is not met or not built yet, with its reason, and CI prints it.

The drawn first integrator, its floorplan and its extracted figures are described in `doc/layout_int1.md`. The crossings of the specification's ranges are recorded in `doc/crossings.md`, and the transient's CPU cost in `doc/cpu_time.md`.

![Code and both integrator outputs at tt](doc/plots/dc_tt.png)

The plot is made by `benches/dc/plot.py` (`make plots`) from the `dc` deck at tt on the schematic. It was made by the first transistor landing's decks and not remade since.

![First integrator layout](doc/plots/sp_int1_layout.png)

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, from the repository root:

```
make main     # transistor modulator at tt on the schematic: 128-clock mean and build/main/dc_tt.png (about 4 min)
make test     # what .ci/run calls: unit tests, the layout, then signoff run on both configurations (45 min on 8 cores)
```

`make main` writes only under `build/`. It took 3.8 minutes on an 8-core machine that ran other simulations at the same time. `make plots` remakes the committed plot from the full `dc` deck, `make cpu CORNER=tt` measures the transient's cost (on the extracted first integrator with `NETLIST=build/extracted/sp_int1.spice`, written by `signoff extract signoff/sinter_pair_int1.toml sp_int1`), `make layout` draws the first integrator and `make crossings` runs the block decks at the crossings (outside CI).

The project needs these tools, which the machine provides:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3 with the packages in `requirements.txt`, which `make setup` installs, and the klayout module (`$PYTHON_EXE` or `python3`) for the layout.

`benches/hand_run DECK CORNER RUNDIR` runs one deck at one corner outside signoff, with the kit's set-up copied beside it, for design work.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `spice/` | One subcircuit per block, and the top `sp_modulator`, which the decks include |
| `benches/` | One folder per bench: plain ngspice decks, their post scripts and the command benches |
| `measure/` | Measurements the benches use, each with tests in `tests/` |
| `model/` | Loop design from the target NTF (`model/loop_design.py`) |
| `layout/` | The klayout.db script of the drawn first integrator and its plot |
| `signoff/` | Both configurations, the locked limits and the pending list |
| `doc/` | Design review, design failure notes, CPU times and recorded runs |
| `tests/` | Unit tests, cases written by the project (`tests/cases/`) and planted faults (`tests/faults/`) |
