Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand arithmetic and an ideal loop model, and each finding
below was recomputed before the plan took its fix. A second reading of the plan
added the cases S1 to S3. No limit of the specification was eased for any of them.

The last column names what covers each case in this tree, and says what has not
been run yet. Figures come from schematic runs unless a row says otherwise.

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
     - ``dc`` at tt. Planted fault ``tests/faults/dac1_polarity.patch`` must fail
       ``spec:dc_typical``. In a 60 us hand run at tt the faulty loop settled to a
       mean near 0.4 for a 0.25 FS input.
   * - R2
     - With DAC2 on x2, y1' must hold a DC term and int1's finite gain leaves
       0.5 to 1.1 % FS of error at 0.25 FS.
     - costs dc margin
     - The input also feeds x2 through Rb2 = Rd2 (``sp_int2``), so y1' carries no
       DC.
     - ``dc`` at every corner, which prints the x1, x2, y1' and y2' common modes.
       The model's DC mean at +-0.25 and +-0.5 FS is not built yet (listed in
       ``signoff/pending``).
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
       0.83 to 0.86 does not cover. The model's SNDR at fast_hot is not built yet.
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
     - At least 40 separate instances a side in int1's pair. Pair-referred budget
       0.85 mV.
     - ``offset``, 30 fixed-seed samples, prints each sample's pair offset beside
       the input offset.
   * - R7
     - Base-current flicker of a single-instance pair alone gives 20.6 uV through
       Rin1.
     - costs noise margin
     - The 40-instance arrays of R6, and a budget that counts every term.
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
   * - S1
     - A 5 mV offset of the replica comparator shifts the trip by about 68 ns, or
       0.7 %, which the budget did not count.
     - blocks trim
     - The replica counts twice with its comparator inputs swapped (pin
       TRIM_SWAP) and the procedure averages the counts.
     - ``trim`` prints both counts. ``tests/test_trim.py`` takes a 5 mV offset and
       a part midway between two codes.
   * - S2
     - With VDDA on and IBIAS absent, the loads carry no current, x2 rises to
       2.15 V and int2's off tail sees 1.79 V (1.56 V in int1) at fast_hot.
     - over the 1.5 V Vce limit
     - A detector in ``sp_bias`` parks both integrators while IBIAS is below
       about 1 uA or the bias cascade is not up. It pulls each tail node and the
       cascode gate to VSSA, so every pair saturates at low Vce.
     - ``bias_absent`` at every corner (IBIAS absent, then late, then removed)
       against the project's row ``vce_bias_absent``. Hand runs gave 1.06, 1.14
       and 1.11 V at tt, slow_cold and fast_hot.
   * - S3
     - A 10-bit count wraps at 1023 inside the trim range, and a wrapped count
       picks code 15 for a slow part.
     - blocks trim
     - The replica time constant is 7.4 us (trip near 8.2 us, count near 670 at
       tt and 812 at slow_cold), the procedure rejects 1023 as saturated, and the
       counter must stop at 1023.
     - ``tests/test_trim.py`` rejects a saturated count. The counter logic is not
       built yet.

Not checked
-----------

No reviewer estimated CPU time. The bench times at tt are in ``doc/cpu_time.md``.
