# Modulator transient at the default tolerance stops inside a decision

## Symptom

The whole-modulator decks with ngspice's default tolerances and no step limit stopped with "Timestep too small" at every corner, at times that moved with every change of solver option: 14.1 us at tt, 22.7 us and 35.2 us at slow_cold, always 4 to 8 ns after a rising clock edge. The step was cut to 2.5e-20 s before the run gave up, and the named device was an npn13G2 of the bias chain (the tail reference, the second Delta-Vbe cell or the first pair unit), which is only the first device that the convergence test visits. With KLU and the default tolerance the operating point itself failed at fast_hot.

## Cause

A dump of every node up to the stop showed the quantizer in the middle of a decision. The step had grown to 0.9 ns while `clk_late` was still ramping and the StrongARM drains were falling slowly, and the regeneration then took off inside one step. Newton did not converge there, and not at any shorter step either, down to 2.5e-20 s. A tighter reltol (1e-4) or a 3 ns step limit kept the step short through the decision, which is why the first decks needed them, at about twice the cost.

The failed operating point came from nodes that have no DC conductance at the first Newton iteration, when every switch is off: the disabled replica's resistor chains (`mid`, `lad1`, `foot`) and the far ends of DAC2. The default solver recovers from that through gmin stepping, and KLU at fast_hot did not.

## Tried

- Raising itl4 to 50 left the first failure unchanged to the iteration.
- A larger trtol (14, 20, 70) or looser vntol and abstol moved the failure earlier.
- The 1 ns grid with a 100 ns step limit (against the default of TSTEP, 20 ns) stopped in the full `dc` deck at tt at 71.9 us, 9.5 ns into a clock and just before its rising edge, naming the tail reference XQRT, after 2,682 rejected time points.
- Trapezoidal integration with the 1 ns grid passed 40 us at all three corners with 21 % fewer Newton iterations, but the full `dc` and `overload` decks at fast_hot stopped at 69.2 us and 146.5 us, with the step cut to 2.5e-20 s.
- A sharper `clk_late` (two inverters after the weak pull-up) made the tail switch an abrupt event. The decks then failed within the first two clocks, and the comparator delay at slow_cold rose from 6.0 to 10.3 ns, so it was not kept.

## Fix

- The clock source is a PWL with the same edges and extra vertices on its flat parts, every 1 ns for 10 ns after the rising edge, and 1 and 2 ns after the falling edge. Each vertex is a breakpoint, where ngspice restarts the step small at first order, so the solver no longer strides into a decision or a reset. A sparser set (2, 4, 6 and 9 ns after the edge) passed 40 us at all three corners but still stopped in the full decks, at 241.4 us of `dc` at tt and 181.3 us of `overload` at fast_hot, both 6 to 7 ns after a rising edge. The first landing of this fix placed the vertices every 0.5 ns. After each breakpoint ngspice starts the step at a tenth of the gap to the next one, so the grid sets many of the points. In the first 40 us of `dc` at tt the 1 ns grid takes 170 time points a clock against 212, and 14 % fewer Newton iterations. The 1 ns grid ran the full `dc` deck at all three corners and `overload` at fast_hot on the extracted first integrator.
- The decks use KLU, which factors this matrix about five times faster than the default solver at slow_cold, and `rshunt=1e12`, which gives every node 1 pS to ground. That settles the operating point at fast_hot and adds under 0.01 % to the conductance of any loop node.
- The 3 ns step limit and reltol=1e-4 are gone. Gear integration stays. `startup` now has the same settings and clock, started after the supply ramp.

The CPU cost before and after is in `doc/cpu_time.md`.

## Extracted first integrator

With `sp_int1` extracted (152 more resistor segments and 1,220 wiring capacitors), the same settings stopped in one `signoff run`: `dc` at slow_cold at 246.1 us, 1 ns into a rising clock edge, and `bias_absent` at fast_hot. The operating point of `dc` at fast_hot failed with KLU, while the default solver, or KLU with gmin=1e-11, found one in an operating-point-only run of the same deck. `dc` at tt took 38 minutes of wall time against 23 on the schematic. The cause was the pair array's shorted dummies, which extracted as npn13G2 at zero current with self-heating (`doc/failures/extracted_dummy_self_heating.md`). `bias_absent` keeps reltol=1e-4 and a 2 ns step limit on top of the `dc` deck's other settings, and its clock keeps the 0.5 ns grid (`doc/cpu_time.md`).

