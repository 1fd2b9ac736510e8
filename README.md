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

Every figure below is from a schematic simulation with estimated wire loads, in one `signoff run` of `signoff/sinter_pair.toml`. None comes from an extracted layout yet, and the behavioural model is not built yet. The limit column is the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| 512-clock mean error at +0.25 FS (% FS) | 1.5 | 0.195 | 0.195 | 0.195 | `dc` |
| Mean error after full-scale overload (% FS) | 1.5 | 0.000 | 0.195 | 0.000 | `overload` |
| Largest npn13G2 Vce in overload (V) | 1.5 | 1.30 | 1.13 | 1.47 | `overload` |
| Largest npn13G2 Vce with IBIAS absent, late, removed (V) | 1.5 | 1.06 | 1.14 | 1.11 | `bias_absent` |
| Bias start-up after the ramp (us) | 20 | 0 | 0 | 0 | `startup` |
| Supply power including IBIAS and VREF (mW) | 2.5 | 0.795 | | | `power` |
| Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | 20 | 16.8 | 15.3 | 17.1 | `noise` |
| First integrator offset, sigma of 30 samples (mV) | 2 | 1.66 | | | `offset` |
| f_u after trim at 27 C, against 60.0 kHz (%) | 3 | -0.17 | -0.98 | -0.30 | `trim` |

The design value of the first integrator's unity-gain frequency is 60.0 kHz at tt and code 7 (`INT1_UGF_HZ` in `model/loop.py`). Untrimmed, it spreads from -17.6 % (slow_cold) to +23.2 % (fast_hot) at 27 C, in `signoff sim --schematic` runs of the `trim` bench at the three corners (schematic). The noise stretch row (10 uV) is missed. `signoff/pending` lists every row, cell and fault that is not met or not built yet, with its reason, and CI prints it.

![Code and both integrator outputs at tt](doc/plots/dc_tt.png)

The plot is made by `benches/dc/plot.py` from the `dc` run at tt of the same `signoff run` (schematic).

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind, from the repository root:

```
make main     # transistor modulator at tt: 512-clock mean and doc/plots/dc_tt.png (about 30 min)
make test     # what .ci/run calls: unit tests, then signoff run (about 80 min on 8 cores)
```

The project needs these tools, which the machine provides:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3 with the packages in `requirements.txt`, which `make setup` installs.

`benches/hand_run DECK CORNER RUNDIR` runs one deck at one corner outside signoff, with the kit's set-up copied beside it, for design work.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `spice/` | One subcircuit per block, and the top `sp_modulator`, which the decks include |
| `benches/` | One folder per bench: plain ngspice decks, their post scripts and the command benches |
| `measure/` | Measurements the benches use, each with tests in `tests/` |
| `model/` | Loop design from the target NTF (`model/loop_design.py`) |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, design failure notes, CPU times and recorded runs |
| `tests/` | Unit tests, cases written by the project (`tests/cases/`) and planted faults (`tests/faults/`) |
