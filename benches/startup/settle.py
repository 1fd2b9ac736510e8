import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.settle import settle_time_us
from measure.spice_io import read_wrdata

RAMP_END_S = 10e-6
UNIT_EMITTER_OHM = 5.38e3        # tail unit emitter resistor, nominal
DESIGN_TAIL_A = {"int1": 80e-6, "int2": 40e-6}
UNITS = {"int1": 8, "int2": 4}

run = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
if not run.name:
    sys.exit("no run folder: set SIGNOFF_DIR or give it as the argument")

records = read_wrdata(run / "tails.txt", pairs=2)
worst = 0.0
for (time, emitter_v), block in zip(records, ("int1", "int2")):
    tail_a = emitter_v * UNITS[block] / UNIT_EMITTER_OHM
    settle = settle_time_us(time, tail_a, RAMP_END_S, 5e-6, 0.02, DESIGN_TAIL_A[block], 0.25)
    print(f"settle_{block}_us = {settle:.3f}")
    print(f"tail_{block}_ua = {tail_a[-1] * 1e6:.2f}")
    worst = max(worst, settle)
print(f"settle_us = {worst:.3f}")
