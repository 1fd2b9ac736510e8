# CPU time of the benches

Each ngspice run uses one thread. The times below are wall-clock times of one `signoff run` of `signoff/sinter_pair.toml` on an 8-core machine, taken from the run folders' file times, while dc and overload ran at all three corners side by side. They are schematic runs with the decks' settings (gear, reltol=1e-4, 3 ns step limit).

| Bench | tt | slow_cold | fast_hot | Simulated time |
| --- | --- | --- | --- | --- |
| `dc` | 30.0 min | 45 min | 29.5 min | 576 clocks |
| `overload` | 37.6 min | 58 min | 36.2 min | 768 clocks |
| `power` | 6.7 min | | | 128 clocks |
| `startup` | 3.9 min | 6.2 min | 3.5 min | 60 us |
| `bias_absent` | 3.6 min | 5.4 min | 3.2 min | 55 us |
| `noise`, `offset` (one sample) | under 2 s | under 2 s | under 2 s | operating point and .noise |
| `trim` | under 15 s | under 15 s | under 15 s | two replica transients and two .ac |

The full-modulator decks cost about 3 s of CPU per microsecond of simulated time, which is about twice the cost at ngspice's default tolerance. Those tolerances are kept because the default ones stopped at comparator decisions (`doc/failures/transient_convergence.md`).

The planted DAC fault reruns the `dc` bench at tt, and the mirror fault reruns `startup` at three corners, after the main benches.

The whole `.ci/run` took 80 minutes of wall time (304 minutes of CPU): 58 minutes for the spec group and 22 minutes for the two planted faults, most of it the faulty `dc` run at tt.
