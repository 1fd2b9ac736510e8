import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bitstream import codes_from_run, mean_error
from measure.settle import settle_time_us
from measure.spice_io import read_figures, read_wrdata

RAMP_END_S = 10e-6
UNIT_EMITTER_OHM = 5.38e3        # tail unit emitter resistor, nominal
DESIGN_TAIL_A = {"int1": 80e-6, "int2": 40e-6}
UNITS = {"int1": 8, "int2": 4}

# LOOP FOLLOW
FIRST_EDGE_S = 10.011e-6         # CLK source: td=10u, 10 ns delay plus half of the 2 ns edge
PERIOD_S = 781.25e-9
RECORD_CLOCKS = 104              # tran stop at the end of clock 104
FOLLOW_CLOCKS = 32
INPUT_FS = 0.25


def tail_figures(path):
    """Settling time and final current of both tails, and the worse settling time."""
    records = read_wrdata(path, pairs=2)
    figures = {}
    worst = 0.0
    for (time, emitter_v), block in zip(records, ("int1", "int2")):
        tail_a = emitter_v * UNITS[block] / UNIT_EMITTER_OHM
        settle = settle_time_us(time, tail_a, RAMP_END_S, 5e-6, 0.02, DESIGN_TAIL_A[block], 0.25)
        figures[f"settle_{block}_us"] = settle
        figures[f"tail_{block}_ua"] = tail_a[-1] * 1e6
        worst = max(worst, settle)
    figures["settle_us"] = worst
    return figures


def follow_figures(path, vdd):
    """Signed error in % FS and mean of the last FOLLOW_CLOCKS codes of the record."""
    record = codes_from_run(path, FIRST_EDGE_S, PERIOD_S, RECORD_CLOCKS, vdd)
    codes = record[-FOLLOW_CLOCKS:]
    return mean_error(codes, INPUT_FS), codes.mean()


def main(argv):
    run = Path(os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else ""))
    if not run.name:
        sys.exit("no run folder: set SIGNOFF_DIR or give it as the argument")

    tails = tail_figures(run / "tails.txt")
    for block in ("int1", "int2"):
        print(f"settle_{block}_us = {tails[f'settle_{block}_us']:.3f}")
        print(f"tail_{block}_ua = {tails[f'tail_{block}_ua']:.2f}")
    print(f"settle_us = {tails['settle_us']:.3f}")

    vdd = read_figures((run / "run.log").read_text(), ["vdd_v"])["vdd_v"]
    error, mean = follow_figures(run / "codes.txt", vdd)
    print(f"follow_error_pct = {abs(error):.4f}")
    print(f"follow_error_signed_pct = {error:.4f}")
    print(f"follow_mean_code = {mean:.5f}")


if __name__ == "__main__":
    main(sys.argv)
