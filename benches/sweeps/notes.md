## Notes on these runs

- The model's parameters come from the schematic blocks. The model bench's `int1.sp` with the
  extracted first integrator had not finished after 13 CPU minutes at tt, against 7 CPU seconds on
  the schematic, so those runs were stopped. The cause was the pair-sweep copy's shared bias block,
  which left the operating point to a transient op (`doc/model_bench.md`). That was mended after the
  parameter runs of the earlier records, and neither their logs nor those of the fast_hot parameter
  run of this record show a transient op. The model beside a transistor run therefore sees the
  extracted integrator only through the trim code.
- Self-heating changed twice while the earlier records were made. Their parameter runs had selft=0
  in every npn13G2 of the schematics. Their tt and slow_cold tone runs and the DC runs had selft=0
  in int2 and the bias and the kit's default in the extracted first integrator, and the replaced
  fast_hot tone run had the kit's default in every npn13G2. The fast_hot tone run of this record
  has the present choice (selft=0 in int2 and the bias, the kit's default in the extracted first
  integrator), and so does its parameter run, with the schematic first integrator.
- In the earlier records at most two simulations ran at a time. The tone runs at tt and fast_hot
  held both for about two hours, the slow_cold tone run started only when the tt run ended, and the
  DC runs at tt ran last. The fast_hot tone run of this record ran alone among the sweeps'
  simulations after its block decks, on a machine that ran other simulations at the same time.
- The slow_cold tone run ran through all 64 + 4,096 clocks with the deck's own settings (exit 0,
  125 CPU minutes). Its devices carry the same self-heating as those of the run that had stopped at
  1.84 ms: int2 and the bias at selft=0, the extracted first integrator at the kit's default (the
  schematic first integrator is not in the run). Between the two runs the disabled replica was cut
  from VREFN (XM48, XM49) and the converter decks moved to `sp_macro`. Which change let it run
  through was not isolated, and the run that stopped was not repeated. It agrees with the model
  within 0.6 dB in SNDR and 2 dB in HD2 and HD3.
- At the four DC points the model's 512-clock mean equals the transistors' at three and differs by
  one code (0.195 % FS) at +0.5 FS.
- At tt the model and the transistors agree within 2 dB in SNDR and 6 dB in HD2 and HD3, so no
  missing error is named. The model is 1.3 dB below the transistors in SNDR and 3 to 5 dB higher in
  both harmonics. One record of 4,096 clocks scatters by about 1 dB with the noise draw. The
  in-band noise of three bins is near -81 dBc in the transistor record and -80 dBc in the model's,
  so HD2 is at the noise in both and HD3 is 5 to 8 dB above it.
- At fast_hot the replaced run of commit 9572ce2 gave 69.25 dB on the transistors against 66.69 dB
  in the model, and its HD2 lay 10.6 dB under the model's. The run of this record, on today's deck
  (`sp_modulator` alone, both latches started in DN, int2 and the bias at selft=0), gives 66.83 dB
  against 68.30 dB, and HD2 and HD3 within 1.0 dB of the model's, so the model now meets both
  bounds at fast_hot. The deck, the self-heating and the model's parameters all changed between
  the two runs, so which change moved the transistor figures by 2.4 dB was not isolated. The model
  from the same start state with noise seeds 1 to 10 (`analysis.model_tone` on the parameters of
  `build/sweeps/params/fast_hot` at code 13, run by hand) gave 65.83 to 68.66 dB with a standard
  deviation of 0.96 dB, HD2 from -89.1 to -80.2 dBc and HD3 from -75.5 to -71.2 dBc. The
  transistors' figures lie inside that spread, and seed 1, which the table uses, is above its mean
  of 67.52 dB.
- Below about -55 dBFS every code of the model's record is zero, at slow_cold and with ideal blocks
  alike. The three-level quantizer holds ZERO while y2' stays within its trips (40 mV), and a small
  tone never takes it there. The input-referred noise of int1 is too small to dither it. That dead
  zone is a property of the loop as designed, and the specification sets no figure below -3 dBFS.
