# Behavioural model

The model in `model/` is a time-domain simulation of one channel: two lossy integrators, the
three-level quantizer and the resistor DAC, clocked at 1.28 MHz. Every number it uses comes from a
parameter file (JSON, SI units) that the model bench `benches/model/model.py` writes from short block
decks at one corner, so the model follows the circuit rather than the design targets. This note gives
the equations as `model/modulator.py` and its helpers implement them, where each parameter is
measured, the switches that set each error to its ideal value, and the tests with known answers.

## Signals and scaling

Every voltage is differential. The input u is in volts, with full scale `input.full_scale_v` (1 V,
VREFP less VREFN by design). The code is +1, 0 or -1 and the DAC drive d is the differential voltage
at the far end of the DAC resistors. Each summing node's currents are divided by its main input
resistor (Rin1 for int1, Rin2 plus the level shift's source resistance for int2), so that every
weight below is a resistor ratio with no unit.

## Integrators

Each integrator is an rppd summing node x followed by a degenerated npn13G2 pair and a level shift
to y'. The node equation is

    tau1 dx1/dt = k_s w_u1 u + e_n - k_r w_d1 d - w_r y2' + beta1 / (A1 r1) y1' - x1 / r1
    tau2 dx2/dt = y1' + w_b2 u - w_d2 d + beta2 / (A2 r2) y2' - x2 / r2

with these terms:

- tau = Rin C, the node's time constant with the trim bank at the code in force.
- r = Rp / Rin, where Rp is everything that loads the node at DC with the leak compensation open:
  Rin, the DAC and resonator resistors, and the pair's input resistance (the HBT current gain times
  its emitter resistance and half the degeneration). This ratio is the leak of a plain RC node.
- beta / (A r) = Rin / Rpos, the leak compensation. Rpos feeds y' back to the node with the sign
  that cancels part of the leak, and beta = A Rp / Rpos is the share cancelled. Beta follows the
  current gain through Rp, so it moves with the HBT corner and temperature.
- w_u1 (1 by definition), w_d1, w_r, w_b2 and w_d2, the weights of the input, the DAC, the
  resonator feedback from y2' and int2's input and DAC branches.
- k_s = Rin1 / (Rin1 + R_source), the divider of the 500 ohm source on each side against Rin1.
- k_r = Rd1 / (Rd1 + Ron), the DAC switch resistance in series with Rd1 (int1 only).
- e_n, the input-referred noise (below).

The pair and level shift follow each node with a large-signal limit and a single pole:

    tau_p dy'/dt = S tanh(A (x - x_os) / S) - y'

A is the small-signal gain from x to y' (level shift and its load included), S the differential limit
of y', x_os the systematic offset of the pair referred to x, and tau_p = 1 / (2 pi f_p) lumps the
poles of the pair, cascode, load and level shift. The small-signal DC gain of each integrator is
G = A r / (1 - beta) and its leak pole is (1 - beta) / (2 pi r tau).

Tau is not taken as A / (2 pi f_u). The block bench measures f_u as the 0 dB frequency of the whole
response, with the leak, the pole and (for int1) the source divider in it, so
`Integrator.from_parameters` solves

    |k A / ((j w_u tau + (1 - beta) / r) (1 + j w_u tau_p))| = 1

for tau, and refuses a parameter set where that has no solution.

The resonator is the w_r y2' branch into int1 (Rres from y2'). With the loop of `model/loop.py`
(CRFB, NTF zeros at 20 kHz / sqrt(3) = 11.5 kHz, out-of-band gain 2.7) it places the noise transfer
function's zeros inside the band, and the leaks pull those zeros inside the unit circle by about the
mean leak pole.

## Quantizer

Two clocked comparators look at y2' through the preamp's lag,

    tau_L dq/dt = y2' - q,    tau_L = t_half / ln 2

where t_half is the half-time of the preamp output after a step. At each rising clock edge the upper
comparator asserts UP when q is above vth_pos and the lower asserts DN when q is below vth_neg, so
the code is UP less DN. Each comparator keeps its last decision, and its trip moves by half the
hysteresis h away from it (UP releases below vth_pos - h/2 and asserts above vth_pos + h/2). The
thresholds carry the comparators' systematic offsets, since they are measured on the transistor
quantizer. The code decided at edge n reaches the DAC switches t_d later (the decision delay of
comparator and decode), and the old code drives the DAC until then.

## DAC

The three-level DAC gives d = c v_ref, with v_ref the measured reference across the DAC after its
50 ohm feeds. Unequal rise and fall are modelled as two first-order parts:

    tau_r d(d_on)/dt = c v_ref - d_on,    tau_f d(d_off)/dt = -d_off,    d = d_on + d_off

with tau = t_10-90 / ln 9 for each edge. At a code change the whole of d moves to d_off and d_on
restarts from zero, so a clock that follows a change carries a different charge from one that repeats
a code. That is the inter-symbol interference of the DAC. A zero rise or fall time makes that part
step at the switch instant.

## Noise

The input-referred noise density of int1 with its resistors, from `.noise` at the trim code, is a
table of density against frequency. `model/noise.py` draws a record of one sample per clock from a
numpy generator seeded by the `seed` argument (1 in every bench): Gaussian bins are weighted by the
density (log-log between table points, held flat beyond its ends, no DC bin) and brought back by an
inverse FFT, with each bin scaled so that the held samples have the table's one-sided density. The
sample of clock n is held over that clock and enters int1's node beside the input with unit weight.
The density is referred to the source, and the divider k_s is not applied to it. The record is
periodic in its own length, which suits a coherent tone record.

## Solving the loop

Between clock edges the equations are linear apart from the tanh. The state holds x1, x2, y1', y2'
(with a pole), q (with a preamp lag), d_on and d_off (with finite edges). Each clock is cut into
substeps of at most a sixteenth of a clock, with a boundary at the decision delay so that the DAC
changes between substeps, and each substep uses the exact matrix exponential of the linear part with
the inputs held (u taken at the middle of the substep). The tanh enters as a
compression term A (x - x_os) - f(x), held over each substep at the mean of its values at both ends
(predictor and corrector), which keeps the step error second order. A run starts with y1' and y2' at
given values (x found by inverting the tanh), so that the model can start from the state of a
transistor run at its first clock edge. `Modulator.ntf()` gives the zeros and poles of the sampled NTF
of the linearised loop (tanh at its slope, one mean DAC edge, quantizer gain 1 / (vth_pos - vth_neg)).

## Where each parameter comes from

The model bench runs these decks at one corner, with the block netlists that signoff gives it (the
extracted first integrator in the sign-off configuration). The trim code comes first, and every later
deck runs at that code. A deck whose operating point fell back to a transient op is refused, because
ngspice reports no error for it and the AC figures at such a point are wrong.

| Parameter | Deck | Measurement |
| --- | --- | --- |
| `trim.code` | `benches/trim/count.sp` (replica, down-shifters and timer), through `benches/trim/trim.py` | timer count of the replica at 27 C with both swap phases, code picked with the extracted x1 wiring capacitance |
| `intN.gain_a` (A) | `benches/model/intN.sp`, AC | \|y' / x\| at 1 kHz |
| `intN.node_ratio` (r) | same, copy with Rpos open | gain at 10 Hz with the leak compensation open, over A |
| `intN.beta` | same | 1 less the open gain over the closed gain at 10 Hz |
| `intN.ugf_hz` | same | 0 dB frequency of the whole response |
| `intN.pole_hz` | same | frequency where \|y' / x\| falls to A / sqrt(2) |
| `intN.weights` | same, AC at 1 kHz with no source resistance | response to the DAC (and int1's resonator input, int2's input branch) over the main input's |
| `intN.swing_v`, `intN.offset_v` | same, DC sweep of x on a third copy | half the span of y' at the flat ends, and the x where y' crosses zero (`measure/pair.py`) |
| `quantizer.vth_pos_v`, `vth_neg_v`, `hysteresis_v` | `benches/model/quantizer.sp`, transient | ramps of each comparator's input across its trip, one 0.5 mV step a clock, up and back down |
| `quantizer.delay_s` | same | mean time from the clock edge to the DAC switch gate, over the code changes of a fixed sequence |
| `quantizer.preamp_lag_s` | same | half-time of the upper preamp's output after an 80 mV step |
| `dac.rise_s`, `dac.fall_s` | same | 10 to 90 % time of the DAC's far-end voltage, leaving and entering ZERO |
| `dac.vref_v`, `dac.r_d1_ohm`, `dac.ron_ohm` | `benches/model/dac.sp`, operating points | reference across the DAC, Rd1, and the mean resistance of the four switch paths in UP and DN |
| `noise` | `benches/noise/noise.sp`, `.noise` | input-referred density of int1 with its resistors, 100 Hz to 31.7 kHz |
| `input.full_scale_v`, `input.source_ohm` | none | 1 V and 500 ohm, the dc deck's source |

`model/parameters.py` loads and checks a file: every key present, every value a finite number,
thresholds either side of zero, hysteresis below their span, codes 0 to 15, and a rising noise table
of non-negative densities. A negative beta is kept, because Rpos on the wrong node gives one and the
model must run it. `at_code` moves both integrators to another trim code through
C(code) / C_span = 44/60 + code/30, with f_u inversely proportional to C. `ideal_parameters` gives blocks
that realise the design loop exactly.

## Error switches

`Modulator(params, ideal={...})` sets each named error to its ideal value. `model/figures.py`
`sndr_by_error` reruns the SNDR record with each one alone, which is how a shortfall is traced.

| Switch | Ideal value |
| --- | --- |
| `leak` | no node conductance and no Rpos in either integrator (infinite DC gain) |
| `pole` | no output pole |
| `tanh` | linear pair, y' = A (x - x_os) |
| `offset` | no systematic pair offset |
| `threshold` | trips at +-0.04 v_ref, the design ratio |
| `hysteresis` | no comparator hysteresis |
| `delay` | DAC switches change at the clock edge |
| `preamp` | no preamp lag |
| `vref` | v_ref equal to full scale |
| `dac_ron` | no switch resistance |
| `dac_isi` | rise and fall both at their mean |
| `dac_edges` | DAC far end steps at the switch instant |
| `trim` | f_u of both integrators at their design values (60 kHz for int1) |
| `noise` | no input-referred noise |
| `source` | no source resistance |

With `leak` off, tau is still solved with the leak in place, so the switch removes the loss and keeps
the measured f_u. `source` removes the divider from the input path only, while int1's tau stays solved
with the 500 ohm of the fixture.

## Figures

`model/spectrum.py` takes the SNDR of a coherent record with a Hann window: the tone is summed over
its bin and 3 either side, and the noise from bin 3 to the 20 kHz edge less the tone. The record of
`model/figures.py` is a -3 dBFS tone at the odd bin nearest 2 kHz (1953.1 Hz, bin 25), 256 clocks
of settle and 16,384 clocks of record, from rest. The DC figures are the mean code of a 512-clock window
after a 64-clock settle, and the mean, spread and extremes of 32 such windows.

## Tests with known answers

`tests/test_model.py`:

| Test | Known answer |
| --- | --- |
| `test_ideal_loop_has_the_design_ntf` | the ideal blocks' linearised NTF has the zeros and poles of `loop.ntf()` within 1e-6 and 1e-5, zeros at 20 kHz / sqrt(3) |
| `test_leak_moves_the_ntf_zeros_inside_by_the_mean_leak_pole` | with the tt file (pole, delay, preamp and edges ideal) the NTF zeros sit at radius exp(-2 pi f_leak / f_s) of the mean leak pole (2218 Hz), and on the unit circle with `leak` off |
| `test_sqnr_agrees_with_pydsm` | the ideal model's SQNR over four phases of a 65,536-point record is within 0.5 dB of pydsm's `simulateDSM` on the same NTF and three levels, which lies between 66.5 and 68.5 dB |
| `test_dc_mean_and_sign` | the mean of 512 codes after 64 follows DC inputs of +-0.25 and +-0.5 FS within 0.4 % FS, codes only -1, 0, +1 |
| `test_codes_follow_the_trips_at_the_first_edge` | y2' of 41 and -41 mV gives +1 and -1 at the first edge, 39 mV gives 0, and the start state is returned |
| `test_tone_bin_and_amplitude` | a -6 dBFS tone on bin 33 of 8,192 points peaks there with an amplitude within 1 % |
| `test_unknown_error_name_fails` | an unknown switch name is refused and every known one is accepted |
| `test_leak_lowers_sqnr` | with r = 0.4 and beta = 0.5 the leak pole is f_u / sqrt(G^2 - 1), and the SQNR is over 66 dB lossless and at least 4 dB lower with the leak |
| `test_excess_delay_lowers_sqnr` | a delay of 0.3 clock costs at least 4 dB |
| `test_pair_offset_shifts_the_dc_mean_by_offset_over_node_ratio` | a 5 mV offset of int1's pair moves the DC mean by -x_os / r within 15 % |
| `test_dac_isi_shifts_the_dc_mean_by_the_charge_of_each_edge` | a slow rise (or fall) of tau shifts the DC mean by tau / T times the signed count of edges that turn on (or off), within 15 %, with the sign of the input (or against it), and `dac_isi` takes away at least three quarters of the shift |
| `test_noise_sets_the_in_band_floor` | a flat 50 uV/sqrt(Hz) gives in-band noise of the density times the root of the band within 10 %, and a tenth of that with `noise` off |
| `test_noise_is_seeded` | the same seed gives the same codes, another seed other codes |
| `test_quantizer_offsets_and_hysteresis_reach_the_loop` | the tt file's trips (40.5 and -39.8 mV), 1 mV hysteresis and 4 ns lag reach the quantizer, and the switches reset them |
| `test_integrator_tau_gives_the_measured_unity_gain` | with the solved tau the response is exactly 1 at the measured f_u, source divider and pole included, and G = A r / (1 - beta) |
| `test_tanh_limits_at_the_swing` | the transfer reaches +-S, is zero at the offset, has slope A there, and `node_for_output` inverts it |
| `test_trim_relation_to_the_bank` | f_u moves by C(old) / C(new) of the bank, and `trim` puts int1's tau back at A / (2 pi 60 kHz) |
| `test_rpos_on_the_wrong_node_runs_and_costs_sndr` | beta2 = -0.84 gives a leak pole of 30.8 kHz within 1 % and loses at least 3 dB |

`tests/test_model_parameters.py` checks the loader: the tt file loads with its values and an integer
code, a missing file and six broken files (not JSON, a missing key, a string, NaN, infinity, a ragged
noise table) fail with the key named, nine values out of range fail, each missing section fails, a
falling noise table fails, a negative beta is kept, the ideal set realises the design loop, and
`at_code` moves f_u by the bank ratio and back.

`tests/test_model_spectrum.py` checks the figures: a known sine in white noise gives its bin, its
amplitude within 0.1 % and its SNDR within 0.3 dB, bad records are refused (not coherent, out of band,
not finite, too short), the coherent tone is on the nearest odd bin (25 of 16,384, 103 of 65,536 and 7
of 4,096), the DC
error is signed, the window statistics match a built record, the quantizer's trips and hysteresis
switch where they should, flat noise has the variance of its density, a 1/f table gives the density
at 1 and 10 kHz within 10 % and a ratio of sqrt(10) per decade, and the table's ends are held.
