Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand arithmetic and an ideal loop model, and each finding
below was recomputed before the plan took its fix. A second reading of the plan
added the cases R12 to R14. No limit of the specification was eased for any of them.

The last column names what covers each case in this tree, and says what has not
been run yet. Figures come from schematic runs unless a row says otherwise. From
stage 4a the ``dc``, ``overload`` and ``sndr`` benches are no longer in CI: the
``converter`` bench covers what the earlier rows give to ``dc`` and ``overload``,
and the ``model`` bench what they give to ``sndr``. The rows name the benches of
their own stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC at +0.25 FS with x1p's DAC resistor taken to VREFP in the +1 state adds
       feedback of the same sign, and the loop settles at -0.25 or latches.
     - blocks dc
     - In UP, x1p's Rd goes to VREFN and x1n's to VREFP, in both DACs
       (``sp_dac``).
     - ``converter`` at every corner. Planted fault
       ``tests/faults/dac1_polarity.patch`` must fail ``spec:loop_follow`` of the
       ``startup`` deck (V2). In a 60 us hand run at tt the faulty loop settled to
       a mean near 0.4 for a 0.25 FS input.
   * - R2
     - With DAC2 on x2, y1' must hold a DC term and int1's finite gain leaves
       0.5 to 1.1 % FS of error at 0.25 FS.
     - costs dc margin
     - The input also feeds x2 through Rb2 = Rd2 (``sp_int2``), so y1' carries no
       DC.
     - ``dc`` at every corner, which prints the x1, x2, y1' and y2' common modes.
       The model's DC transfer from -1 to +1 FS is in ``doc/sweeps.md``
       (``make sweeps``), with transistor runs at -0.5, -0.25, +0.25 and
       +0.5 FS at tt beside it: the model's 512-clock mean equals the
       transistors' at three points and differs by one code at +0.5 FS.
   * - R3
     - A fixed tail current leaves re out of the rppd ratio, so the pair gain A
       falls 2.7 % at fast_hot and the trim residual nears 3.7 %.
     - blocks trim
     - Delta-Vbe tails (``sp_int1``, ``sp_int2``) whose reference comes from two
       further Delta-Vbe cells in cascade from IBIAS (``sp_bias``). A single cell
       left A at +1.2 % and -1.5 % of tt over process at 27 C, because IBIAS is a
       constant current inside its log term
       (``doc/failures/trim_pair_gain_spread.md``). With the cascade A stays
       within 0.29 % of tt over process at 27 C and 0.24 % over the corners.
     - ``trim`` at every corner prints A, count, code and f_u. ``make
       integrators`` prints A, beta, f_u and the leak pole at three corners
       (``doc/integrators_schematic.txt``).
   * - R4
     - With a fixed tail current A moves about 7 % over temperature, so beta
       spans 0.74 to 0.87 and the leak pole reaches 3.8 kHz at fast_hot.
     - costs SNDR
     - Delta-Vbe tails as in R3. Budget 2.5 kHz at tt and 3.2 kHz at every
       corner for the mean of both leak poles.
     - ``make integrators`` gives a mean leak pole of 2.43 kHz at tt, 1.99 kHz at
       slow_cold and 2.49 kHz at fast_hot. Beta now follows the pair's input
       resistance over process (0.803 to 0.876 in int1), which the budget of
       0.83 to 0.86 does not cover. The model's SNDR at fast_hot is 66.70 dB
       (``model``, CI run of commit dd4af30).
   * - R5
     - The pair output follows VDDA - Ic Rc, so a divider set for 1.5 V at tt
       leaves int2's tail about 0.24 V at slow_cold and puts 1.9 V on an npn sink
       at fast_hot.
     - blocks dc and vce
     - Dividers set y' near 1.75 V at tt (``sp_lshift``), no npn13G2 sinks a
       level shift, and tails keep at least 0.4 V.
     - ``dc`` prints the common modes and the Vce of each npn13G2 group while
       converting. ``overload`` prints ``vce_max_v`` for the ``vce`` row.
   * - R6
     - The kit draws area mismatch per npn13G2 instance, so one device a side gives
       8.4 mV at the input.
     - blocks offset
     - 56 separate instances a side in int1's pair (at least 40 for the 2 mV
       limit). Pair-referred budget 0.85 mV.
     - ``offset``, 30 fixed-seed samples, prints each sample's pair offset beside
       the input offset.
   * - R7
     - Base-current flicker of a single-instance pair alone gives 20.6 uV through
       Rin1.
     - costs noise margin
     - The arrays of R6, and a budget that counts every term.
     - ``noise`` at every corner, with ngspice's per-device table in the run log.
   * - R8
     - A grounded 100 pF for C1 gives 95 kHz instead of 60 kHz.
     - costs area
     - C1 floats between x1p and x1n (time constant 2 Rin1 C1), with floating
       bank units.
     - ``make integrators`` prints f_u at code 7.
   * - R9
     - With IBIAS absent both tails sit at 0 A from the start, which is within 2 %
       of their own final value, so ``settle_us`` reads 0.
     - check that cannot fail
     - The final current must also lie within 25 % of design, otherwise the
       bench prints 1000 (``measure/settle.py``).
     - ``startup``, its tests in ``tests/test_settle.py``, and the planted fault
       ``tests/faults/mirror_reference_open.patch``, which opens the tail
       mirror's reference diode (tails at 322 and 106 uA, so ``settle_us`` reads
       1000 in a hand run at tt). Late IBIAS is run by ``bias_absent``. Late CLK
       has not been run.
   * - R10
     - signoff fails a figure that meets a lone max only by being negative.
     - fails a working circuit
     - Every error is printed as a magnitude under the row's name and signed under
       a second name.
     - ``tests/test_trim.py`` and the bitstream tests take known negative errors.
   * - R11
     - The bank steps 4.1 % of C at code 2, so the half step is 2.05 % at
       slow_cold.
     - costs trim margin
     - The code is picked nearest in 1/C, and the replica counts about 670
       periods of TCLK.
     - ``trim`` at slow_cold prints the code and the residual.
       ``tests/test_trim.py`` picks codes midway between steps.
   * - R12
     - A 5 mV offset of the replica comparator shifts the trip by about 68 ns, or
       0.7 %, which the budget did not count.
     - blocks trim
     - The replica counts twice with its comparator inputs swapped (pin
       TRIM_SWAP) and the procedure averages the counts.
     - ``trim`` prints both counts. ``tests/test_trim.py`` takes a 5 mV offset and
       a part midway between two codes.
   * - R13
     - With VDDA on and IBIAS absent, the loads carry no current, x2 rises to
       2.15 V and int2's off tail sees 1.79 V (1.56 V in int1) at fast_hot.
     - over the 1.5 V Vce limit
     - A detector in ``sp_bias`` parks both integrators while IBIAS is below
       about 1 uA or the bias cascade is not up. It pulls each tail node and the
       cascode gate to VSSA, so every pair saturates at low Vce.
     - ``bias_absent`` at every corner (IBIAS absent, then late, then removed)
       against the project's row ``vce_bias_absent``. Hand runs gave 1.06, 1.14
       and 1.11 V at tt, slow_cold and fast_hot.
   * - R14
     - A 10-bit count wraps at 1023 inside the trim range, and a wrapped count
       picks code 15 for a slow part.
     - blocks trim
     - The replica time constant is 7.4 us (trip near 8.2 us, count near 670 at
       tt and 812 at slow_cold), the procedure rejects 1023 as saturated, and the
       counter must stop at 1023.
     - ``tests/test_trim.py`` rejects a saturated count. The counter logic is not
       built yet.

Review of the first transistor landing
--------------------------------------

The netlists, the main decks, the configuration and the CPU record of the first
transistor landing were read again, and the figures were rerun with ``signoff
sim`` or hand runs of the ``dc`` deck (schematic). The plan for the drawn first
integrator was read by two reviewers who had no part in it (cases P1 to P6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The whole-modulator transient costs 3 to 6 CPU s per simulated us, with
       230 time points a clock. The default tolerance stops with "timestep too
       small" during the start-up overload.
     - blocks landing
     - Breakpoints every 1 ns for 10 ns after each rising clock edge and after
       the falling edge, so the step restarts small at each decision (every
       0.5 ns at first, which cost 14 % more Newton iterations). KLU, and
       1 Tohm node shunts for the operating point. Default reltol, no step
       limit (``doc/failures/transient_default_tolerance.md``). ``startup``
       has the same settings. A sharper ``clk_late``, a 100 ns step limit and
       trapezoidal integration were tried and not kept.
     - ``make cpu`` and ``doc/cpu_time.md``. The 1.0 CPU s/us aim is not met
       (1.8 to 2.4 CPU s/us on a loaded machine, schematic and extracted).
       The extracted integrator's stops came from its shorted pair dummies
       (``doc/failures/extracted_dummy_self_heating.md``). The models
       configuration simulates the extracted integrator, and gmin of 10 pS
       lets its operating point converge at fast_hot.
   * - S2
     - The largest npn13G2 Vce in overload is 1.47 V at fast_hot, 2 % under the
       limit, with the cascode gate a fixed fraction of VDDA.
     - margin
     - The 1.47 V was int2's tail at the operating point, where the quantizer
       holds DN under the full-scale input and x2p sits at 2.22 V. ``sp_int2``
       now has 5 kohm (XRTC) between its tail node and the tail collectors,
       which takes 0.2 V off their Vce. A hand run of ``overload`` at fast_hot
       on the extracted first integrator gave 1.28 V, with int1's tail then
       the largest, and a recovery error of 0.000 % FS. In ``dc`` int2's tail
       Vce is 0.60 V at slow_cold. The CI run of commit 45b6fc9 gave 1.21,
       0.81 and 1.03 V in overload, and a hand run of ``overload`` at the
       crossing slow_cold_3v6 gave 1.20 V (the crossing fast_hot_3v0 was not
       run).
     - ``overload`` at every corner against the ``vce`` row.
   * - S3
     - Offset sigma 1.66 mV against 2 mV, inside the spread of a 30-sample
       estimate.
     - margin
     - The pair array is drawn common-centroid with dummies
       (``layout/sp_int1.py``), and ``offset`` runs on the extracted integrator.
     - ``offset`` in CI on the extracted integrator. With 40 instances a side a
       ``signoff sim`` run gave 1.5003 mV, over the 1.5 mV aim. With 56 a side
       it gives 1.314 mV, plus or minus about 13 % for 30 samples
       (``doc/layout_int1.md``).
   * - S4
     - Untrimmed f_u spans -17.7 % to +23.2 %, so the trim picks codes 2 and 14
       of 0 to 15, before extraction moves every code.
     - margin
     - The procedure reads the x1 wiring from the netlist it simulates and
       counts it in C(code) (``measure/trim.py``).
     - ``trim`` at every corner. On the extracted integrator of the present
       layout the codes are 7, 2 and 13, so two spare codes are left on each
       side.
   * - S5
     - The README's untrimmed spread disagreed with the ``trim`` bench.
     - docs
     - Each figure in the README names the run that made it.
     - README.
   * - S6
     - ``make main`` took 30 minutes and overwrote a committed plot.
     - use
     - ``make main`` runs 32 + 128 clocks into ``build/main`` (3.8 minutes on
       a loaded machine). ``make plots`` remakes the committed plot from the
       full deck.
     - ``make main``.
   * - S7
     - The drift of f_u over temperature after the 27 C trim was not reported.
     - spec
     - ``trim`` also prints f_u at -40 and 85 C with the code picked at 27 C.
     - ``trim`` at every corner.
   * - S8
     - The crossings of the specification's ranges were not run.
     - spec
     - ``make crossings`` runs each block's short decks at four crossings and
       writes ``doc/crossings.md``. It found the leak-compensation loop gain
       following the HBT current gain: beta 0.923 at ff with wcs passives and a
       mean leak pole of 4.5 kHz at ss with bcs passives. Not mended; listed in
       ``signoff/pending``.
     - ``doc/crossings.md``.
   * - S9
     - Device comments mixed ``;`` and ``$``.
     - style
     - Every netlist uses ``;``.
     - Reading of ``spice/``.
   * - S10
     - The bias detector's XQD sits saturated while converting and draws 32 nA
       of base current from the IBIAS node.
     - minor
     - XMKD, an nmos from VDDA to the cascode source of XMND with its gate on
       vlow, supplies the part of XQD's current that the pull-up cannot, so XQD
       carries its full 10 uA out of saturation. It turns on only once dn has
       fallen, so the trip current moves by 0.03 uA at most (1.04, 0.89 and 1.25 uA at tt,
       slow_cold and fast_hot, against 1.04, 0.86 and 1.26 uA before). XQD's
       Ic/Ib went from 52, 65 and 55 to 751, 774 and 1009, with Vce 0.32,
       0.17 and 0.47 V. The cost is about 8 uA from VDDA.
     - ``benches/bias/detector.sp`` (operating point and IBIAS sweep of
       ``sp_bias`` alone) by ``benches/hand_run`` at the three corners.
   * - P1
     - On two cores, stage 3's 6,900 simulated us of transients at 3 CPU s/us
       take over 100 minutes before DRC, LVS and the flow.
     - blocks landing
     - As S1, and the whole CI's CPU minutes are recorded.
     - ``doc/cpu_time.md``. Not met at 1.0 CPU s/us.
   * - P2
     - One 512-clock mean moves by about 0.25 % FS with the first integrator's
       state at the window's ends, and the model and the transistors reach the
       window in different states, so the two can differ by 0.5 % FS before
       any model error.
     - costs margin
     - The model starts from the transistor run's y1' and y2' at its first
       clock, with the same 64-clock settle and 512-clock window, and also
       prints the mean and spread over 32 windows of a longer record.
     - ``model`` at every corner (``dc_agree_pct`` against the row
       ``agreement``, with ``model_windows_mean_error_pct`` and
       ``model_windows_spread_pct`` beside it). ``tests/test_agreement.py`` reads a
       known state between two points and takes known windows.
   * - P3
     - Extraction adds wiring capacitance on x1 that the replica does not see,
       which moves every residual.
     - costs trim margin
     - The procedure's C(code) table counts the wiring that it reads from the
       simulated netlist. The layout leaves 0.43 and 0.44 pF to VSSA and
       0.42 pF across x1, over the 100 fF aim, of which about 0.21 pF a node
       to VSSA is the cap_cmim plates themselves (``doc/layout_int1.md``).
     - ``trim``, and its tests of an extracted netlist in
       ``tests/test_trim.py``.
   * - P4
     - TRIM_START reaches the VDDD counter without a shifter or a
       synchroniser, while TRIP carries a shifter's delay, so the count gains
       an offset that moves with VDDD and temperature.
     - blocks the trim timer
     - The same down-shifter (``spice/sp_lshift_down.spice``) and the same
       two-stage synchroniser and edge detector (``rtl/sp_trim_timer.sv``) on
       START and on TRIP.
     - ``logic`` (cases with START and with TRIP on a TCLK edge, against the
       reference model), and ``trim``, which counts through both shifters and
       the RTL in d_cosim at every corner.
   * - P5
     - A fixed part of 45 half-LSB units cannot split into two equal
       orientations.
     - minor
     - 44 fixed units, so C(code) = C_span (44/60 + code/30), plus and minus
       25.4 % in equal steps, with the unit set so that C(7) is unchanged.
     - ``layout/sp_int1.py`` and LVS of the drawn integrator.
   * - P6
     - The leak-compensation loop's stability was not shown. At beta = 1 the
       integrator latches.
     - spec
     - ``stability`` prints beta and the leak pole of both integrators by
       double injection, with the loading kept, against the project's rows
       ``leak_beta`` (every corner), ``leak_beta_mismatch`` (30 samples) and
       ``leak_beta_low`` (the smaller beta at least 0.80). With Rpos2 opened in
       a copy, beta2 read 5e-15 and only ``leak_beta_low`` failed.
     - ``stability`` at every corner and over 30 samples at tt. A
       ``signoff sim`` run on the extracted first integrator also drew the 30
       samples at slow_cold and fast_hot, outside the row. One sample at
       fast_hot reached 0.931 in int2, over the 0.92 bound, so int2's margin
       at fast_hot with mismatch is thin (``crossing_leak_beta``).

Review of the drawn integrator and of the stage-3 plan
------------------------------------------------------

The stage-2 landing was read again and rerun on the extracted first integrator
(cases T1 to T8), and one reviewer who had no part in the stage-3 plan worked
its CPU time and its model fault by hand (Q1 to Q3). L1 is the planted fault
of the trim timer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - CI took 158 CPU minutes, and the model's transistor run at three
       corners with a model fault that reruns it would add about 85 more, over
       the 120 minutes that a 2-core machine has. Every converter deck also
       evaluates the idle trim replica.
     - blocks landing
     - ``sp_modulator`` is the loop alone and ``sp_macro`` the whole macro. The
       disabled replica is cut from VREFN (XM48) and its ramp held at VSSA
       (XM49). The model fault fails the project row ``sndr_typical`` of the
       ``sndr`` bench, which runs no transistor loop. ``bias_absent`` runs with
       a 4 ns step limit. Both configurations run at the same time in CI.
     - ``doc/cpu_time.md`` (per-bench CPU and the whole CI). Taking the
       replica out of ``dc`` and ``overload`` moved two ``overload`` figures
       (``doc/cpu_time.md``), so the converter decks keep ``sp_macro`` with
       the replica disabled. The CI run of commit dd4af30 took 251 CPU
       minutes and 61 minutes on 8 cores, so neither aim is met
       (``signoff/pending``, ``ci_budget``).
   * - T2
     - int2's beta reaches 0.923 and the mean leak pole 4.5 kHz at two
       crossings.
     - margin
     - None in the circuit. The model's SNDR at the four crossings is at
       least 65.6 dB.
     - ``make sweeps`` (``doc/sweeps.md``). The two crossing figures stay
       listed in ``signoff/pending`` (``crossing_leak_beta``).
   * - T3
     - The time to the first valid code after the clock starts is not
       measured.
     - record
     - ``dc`` prints ``first_valid_us``: the first clock after which the
       32-clock moving mean stays within 0.2 FS of the input (1000 if never).
     - ``dc`` at every corner (7.8, 18.8 and 5.5 us at tt, slow_cold and fast_hot
       in the CI run of commit dd4af30), and
       ``tests/test_bitstream.py``.
   * - T4
     - The main job's plot title named clocks 64 to 159 while it printed the
       mean of clocks 32 to 159.
     - docs
     - ``benches/dc/plot.py`` takes the settle and the clock count, and
       ``make main`` passes the same window to both.
     - ``make main``.
   * - T5
     - The crossings record named the run folder of the machine that made it.
     - docs
     - It names the command that made it.
     - ``tests/test_crossings.py``.
   * - T6
     - The README's schematic and extracted columns came from different
       circuits.
     - docs
     - One set of columns, from one CI run.
     - ``README.md``.
   * - T7
     - After trim the extracted integrator lay at -1.61, -2.42 and +0.68 %.
       Half a step at code 2 is 2.10 % and the procedure's prediction error at
       slow_cold was -0.90 %, so a slow part between codes lands near 3.0 %.
       Mismatch between the replica and the integrator was not run.
     - costs trim margin
     - ``trim`` prints the signed prediction error and the worst residual at
       the picked code (``measure/trim.py``). The project's rows
       ``trim_margin`` (every corner) and ``trim_margin_mismatch`` (30
       samples at tt, replica and integrator in one deck) hold it to 3.0 %.
     - ``trim`` and ``trim_margin``. In the CI run of commit 78bee34 the
       worst residual was 2.132, 2.999 and 1.863 % at tt, slow_cold and fast_hot,
       and 5.067 % over 30 samples at tt, because the single npn13G2 of the tail reference moves the
       pair gain by 1.5 % (sigma), which no replica of R and C can track. Three
       attempts on the reference and the tail units are in
       ``doc/failures/trim_margin_tail_reference.md``, and the row is listed
       unmet in ``signoff/pending``.
   * - T8
     - A long tone run at slow_cold stopped at 1.84 ms, and the extracted
       integrator carried the kit's self-heating while the schematics did not.
     - blocks the sweeps
     - The first integrator simulates the kit's default self-heating in its
       schematic as in its layout. int2 and the bias keep selft=0, because the
       model's block decks did not converge with self-heating in them
       (``doc/failures/self_heating_schematic_and_layout.md``).
     - ``make sweeps`` runs the long tone at each corner (``doc/sweeps.md``).
       All three ran through: 68.49, 66.71 and 69.25 dB at tt, slow_cold and
       fast_hot on the extracted first integrator. The slow_cold run carries
       the same self-heating as the run that stopped; the replica's cut from
       VREFN and ``sp_macro`` came between them, and which change let it run
       through was not isolated.
   * - Q1
     - Stage 3 lands at 214 to 231 CPU minutes if only the hierarchy and the
       short model fault are done, and the disabled replica still loads VREFN.
     - blocks landing
     - As T1.
     - ``doc/cpu_time.md``. The CI run of commit dd4af30 took 251 CPU
       minutes and 61 minutes on 8 cores, so neither aim is met
       (``signoff/pending``, ``ci_budget``).
   * - Q2
     - A slip in ``sp_modulator`` or in the schematic of ``sp_int1`` never
       reaches the model, whose block decks use their own wiring and the
       extracted layout.
     - check that cannot fail
     - The model fault takes int2's Rpos2 to the opposite summing node
       (``tests/faults/rpos2_opposite_node.patch``), in a leaf that the block
       decks simulate.
     - The fault must fail ``spec:sndr`` of the ``model`` bench, which runs no
       whole-loop transient. On a patched copy, ``signoff sim ... model``
       ran through and printed ``sndr_db`` = 59.26, 58.96 and 59.46 at tt,
       slow_cold and fast_hot.
   * - Q3
     - A bound of 1 % on the prediction error passes a part at code 2 that
       lands at 3.1 %, and samples at tt never leave code 7.
     - check that cannot fail
     - The rows hold the worst residual (half a step toward the worse
       neighbour, nearest in 1/C, with the signed prediction error) at every
       corner and in every sample.
     - As T7.
   * - L1
     - A counter that wraps past 1023 hands the procedure a small count for a
       replica that never tripped, and the part is trimmed to a wrong code.
     - planted fault
     - The timer stops at 1023 and raises DONE, and the procedure rejects a
       count of 1023.
     - ``logic``. The planted fault ``tests/faults/timer_count_wraps.patch``
       must fail ``spec:logic_bench``. On a patched copy ``logic.py`` printed
       ``failures = 41`` of 337 cases.

Review of stage 3 and of the stage-4 plan
-----------------------------------------

The stage-3 landing (model, trim timer, datasheet) was read again and rerun: the
whole CI on a clean clone, the ``dc`` deck at tt at small inputs, the
``stability`` deck at two temperature crossings, the model at small DC inputs and
the trim timer in Icarus with two new sequences (U1 to U7). One reviewer who had
no part in the stage-4 plan worked its cases from the netlists (V1 to V5). Stage
4a mends U1, U3 and V2. The other cases belong to stages 4b and 4c, and their
rows stay open in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The whole CI took 281 CPU minutes (58 min on 8 cores), about 140
       minutes on 2 cores against CI's 120. Three whole-loop transients per
       corner (``dc``, ``overload`` and the model bench's own dc run, 1,920
       clocks) cost about 200 of them.
     - blocks landing
     - One ``converter`` command bench per corner (768 clocks) serves the
       ``dc``, ``stability``, ``vce`` and ``agreement`` rows. ``model`` keeps
       the block decks and the model. The replica leaves the converter,
       ``startup`` and ``bias_absent`` decks. Every circuit fault fails a row
       of a short bench.
     - ``doc/cpu_time.md`` (per bench and the whole CI). The whole CI of
       commit 78a9424 took 126 CPU minutes and 28.5 minutes on 8 cores. The
       replica's removal moved no converter figure at any corner.
   * - U2
     - The converter gives only zero codes below about -55 dBFS on the model,
       and runs of up to 66 zero codes at +0.001 FS on transistors, while zero
       input idles at fs/4 on transistors and at all zeros on the model.
     - costs dynamic range
     - Stage 4c: a dither mode gated by the code activity, the model with
       int1's random offset.
     - Not built. Stage 4c.
   * - U3
     - At +1.0 FS the DAC's +1 balances the input, so the overload run did not
       saturate int1 at two corners, and the largest Vce at fast_hot read 1.03
       or 1.29 V with the latch state that the operating point picked.
     - check that cannot fail
     - The converter run is -1.25 FS for 128 clocks, then +0.25 FS. Both SR
       latches start from a ``.ic`` in the deck (UP, against the overload).
       The first decision overwrites the start, so the part needs no reset.
     - ``converter`` at every corner. The two start states give the same
       512-clock mean within one code at every corner, but the largest Vce
       differs by up to 0.32 V, because it is set at the operating point,
       where the start state holds the DAC against the input
       (``doc/failures/converter_start_state_vce.md``), so the deck starts in
       the worse state. int1's output reached -0.90, -0.70 and -1.07 V during
       the overload at tt, slow_cold and fast_hot.
   * - U4
     - beta2 = 0.954 at ff MOS, bcs HBT and passives, -40 C and 3.6 V, and
       beta 0.798 and 0.718 with a 3.8 kHz mean leak pole at ss, wcs, 85 C and
       3.0 V.
     - blocks stability at the crossings
     - Stage 4b: a leak compensation whose beta does not follow the HBT
       current gain.
     - Not built. ``crossing_leak_beta`` in ``signoff/pending``.
   * - U5
     - With INP = INN = 0 V, IBIAS on and VDDA at 3.6 V the pair's Vce reaches
       about 1.7 V, and about 1.53 V with VREFP = VREFN = 0 V in the +1 and -1
       codes.
     - blocks vce in an SoC
     - Stage 4b: Vce bounded by construction, and ``bias_absent`` with the
       input and the reference absent.
     - Not built. Stage 4b.
   * - U6
     - The trim timer keeps DONE and the old COUNT for two TCLK edges after
       START rises again, and a START high at reset never starts a count.
     - blocks the trim procedure
     - Stage 4c: DONE and COUNT clear while START is low, and a START high at
       reset sets an error output.
     - Not built. Stage 4c.
   * - U7
     - re is about 45 % of int1's emitter branch, so the tail reference's one
       npn13G2 moves f_u with a sigma of 1.6 % that the replica cannot see.
     - blocks trim over mismatch
     - Stage 4b: a replica with a copy of the degenerated stage on the same
       tail reference.
     - Not built. ``trim_margin_mismatch`` in ``signoff/pending``.
   * - V1
     - On each side Ic Rc = A_p Vt / s, so re at 15 % of the branch needs 1.9 V
       on the load at 27 C and 2.3 V at 85 C, which 3.0 V cannot give.
     - blocks 4b as first written
     - A sizing sheet first, and the replica that measures Rin C / A.
     - Not built. Stage 4b.
   * - V2
     - The DAC polarity slip swaps XDAC1's outputs in ``sp_modulator``, which
       no block deck holds, while the short decks that hold the loop judge
       tails, Vce and power.
     - check that cannot fail
     - The project row ``loop_follow``: the ``startup`` deck runs 104 clocks and
       is judged on the mean of its last 32 codes, at most 20 % FS from +0.25
       FS.
     - ``startup`` at every corner. The planted fault
       ``tests/faults/dac1_polarity.patch`` must fail ``spec:loop_follow``.
       On patched copies ``signoff sim ... startup`` printed
       ``follow_error_pct`` = 75.0 at all three corners, in 130 to 140 CPU s
       each.
   * - V3
     - A white dither large enough to break the dead zone costs about 5 dB at
       -3 dBFS.
     - blocks 4c's SNDR budget
     - Stage 4c: the dither gated by the code activity.
     - Not built. Stage 4c.
   * - V4
     - A START that rose before TRST_N was released gives a count about 10 %
       short with DONE high.
     - untrue result
     - Stage 4c: count only from a rising edge seen after reset.
     - Not built. Stage 4c.
   * - V5
     - A park keyed on the tails can hold them off after the input returns.
     - mode change
     - Stage 4b: ``bias_absent`` restores the input and the reference, and a
       row holds both tails within 2 % of final within 20 us of each return.
     - Not built. Stage 4b.
   * - W1
     - The slow process at 85 C gives 23.0 uV, over the 20 uV noise row.
     - blocks noise
     - int1's loop resistors at about two thirds, C1 up by 46 %.
     - ``noise_crossings``: both supply and temperature ends at each process
       corner.

Not checked
-----------

No reviewer of the first plan estimated CPU time. The transient costs are in ``doc/cpu_time.md``.
