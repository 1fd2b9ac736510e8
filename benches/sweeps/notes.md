## Notes on these runs

- The model's parameters come from the schematic blocks. The model bench's `int1.sp` with the
  extracted first integrator had not finished after 13 CPU minutes at tt, against 7 CPU seconds on
  the schematic, so those runs were stopped. The cause was the pair-sweep copy's shared bias block,
  which left the operating point to a transient op (`doc/model_bench.md`). That was mended after the
  parameter runs here, whose logs show no transient op. The model beside a transistor run therefore
  sees the extracted integrator only through the trim code.
- The tt tone run started before the schematics dropped selft=0, so it ran int2 and the bias
  without self-heating and the extracted first integrator with it. The fast_hot run and every later
  run have the kit's default self-heating everywhere, as the project now has it. The parameter runs
  also predate the change. The rise is below 0.1 K a device, and no figure is expected to move by it.
- At most two simulations ran at a time. The tone runs at tt and fast_hot held both for over two
  hours, so the DC runs at tt were not made in this pass, and the slow_cold tone run started only when
  the tt run ended.
