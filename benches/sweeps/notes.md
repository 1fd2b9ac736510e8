## Notes on these runs

- The model's parameters come from the schematic blocks. The model bench's `int1.sp` with the
  extracted first integrator had not finished after 13 CPU minutes at tt, against 7 CPU seconds on
  the schematic, so those runs were stopped. The cause was the pair-sweep copy's shared bias block,
  which left the operating point to a transient op (`doc/model_bench.md`). That was mended after the
  parameter runs here, whose logs show no transient op. The model beside a transistor run therefore
  sees the extracted integrator only through the trim code.
- Self-heating changed twice while these runs were made. The parameter runs and the tt tone run had
  selft=0 in int2 and the bias and the kit's default in the extracted first integrator, which is the
  project's choice now (`doc/failures/self_heating_schematic_and_layout.md`). The fast_hot tone run
  started while every npn13G2 had the kit's default, and the slow_cold run started after the return
  to the present choice. The rise is below 0.1 K a device, and no figure is expected to move by it.
- At most two simulations ran at a time. The tone runs at tt and fast_hot held both for about two
  hours, and the slow_cold tone run started only when the tt run ended. The DC runs at tt ran last,
  after the slow_cold tone run.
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
- At fast_hot the model is 2.6 dB below the transistors in SNDR and its HD2 is 10.6 dB higher. With
  the leak switched to its ideal value the model gives 69.4 dB, the transistors' figure, and no other
  single error moves it by more than 1.7 dB. The model's leak comes from the schematic integrators,
  while the transistor run has the extracted first integrator, so a smaller leak there could account
  for the gap, but these runs do not show it, and the noise draw alone moves a record by about 1 dB.
  With the noise switched off the model's HD2 falls to -95.5 dBc, so the model's HD2 bins hold noise
  rather than distortion, and the transistors' -91.4 dBc lies 10 dB under their own noise of three
  bins. No missing error (base current, rppd voltage coefficient, switches) is shown by these runs,
  and none was added to the model.
- Below about -55 dBFS every code of the model's record is zero, at slow_cold and with ideal blocks
  alike. The three-level quantizer holds ZERO while y2' stays within its trips (40 mV), and a small
  tone never takes it there. The input-referred noise of int1 is too small to dither it. That dead
  zone is a property of the loop as designed, and the specification sets no figure below -3 dBFS.
