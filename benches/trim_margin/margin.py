#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "trim"))

from measure.spice_io import read_figures, read_wrdata  # noqa: E402
from measure.trim import (  # noqa: E402
    TCLK_HZ, averaged_count, error_pct, pick_code, prediction_error_pct, worst_residual_pct,
    x1_wiring_pf)
from measure.ugf import unity_gain_hz  # noqa: E402
from model.loop import INT1_UGF_HZ  # noqa: E402
from trim import FIXTURE, BenchError, hand_setup, run_deck, signoff_setup  # noqa: E402

HERE = Path(__file__).resolve().parent
FIXTURE_END = "* SAME INTEGRATOR WITH THE LEAK COMPENSATION OPEN"


# DECK
def fixture_part():
    """The int1 fixture's circuit up to its second, open-loop integrator."""
    if not FIXTURE.is_file():
        raise BenchError(f"{FIXTURE} is missing")
    lines = FIXTURE.read_text().splitlines()[1:]
    text = "\n".join(lines)
    circuit, found, _ = text.partition(FIXTURE_END)
    if not found:
        raise BenchError(f"{FIXTURE}: no line '{FIXTURE_END}'")
    if ".control" in circuit:
        raise BenchError(f"{FIXTURE}: control block before '{FIXTURE_END}'")
    for source in ("VT0 t0 0", "VT1 t1 0", "VT2 t2 0", "VT3 t3 0", "XINT "):
        if source not in circuit:
            raise BenchError(f"{FIXTURE}: no '{source}'")
    return circuit.rstrip()


REPLICA_ANALYSIS = """save v(trip) v(start)

* REPLICA, SWAP LOW AND HIGH
tran 2n 13.5u 0 20n
meas tran start_low when v(start)=1.5 rise=1
meas tran trip_low when v(trip)=1.5 rise=1 td=2u
let trip_low_s = trip_low - start_low
print trip_low_s
alter vrep_swap dc = {vdd}
tran 2n 13.5u 0 20n
meas tran start_high when v(start)=1.5 rise=1
meas tran trip_high when v(trip)=1.5 rise=1 td=2u
let trip_high_s = trip_high - start_high
print trip_high_s"""


def code_analysis(code, vdd):
    lines = ["save v(y1p) v(y1n)", "", f"* FIRST INTEGRATOR AT CODE {code}"]
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"alter vt{bit} dc = {level}")
    lines += ["ac dec 20 30k 150k",
              "let hmag = mag(v(y1p) - v(y1n))",
              f"wrdata margin_code{code}.txt hmag"]
    return "\n".join(lines)


def margin_deck(header, netlist, analysis):
    """Both runs of a sample simulate this same circuit, so they draw the same mismatch."""
    text = (HERE / "margin.sp").read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist),
                       ("@FIXTURE@", fixture_part()), ("@ANALYSIS@", analysis)):
        text = text.replace(key, str(value))
    return text


def corner_vdd(corner_file):
    """VDDA of a hand-run corner, from its '.param vdd=' line."""
    if not corner_file.is_file():
        raise BenchError(f"no corner file {corner_file}")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", corner_file.read_text())
    if len(found) != 1:
        raise BenchError(f"{corner_file}: expected one '.param vdd=' line")
    return float(found[0])


# COUNT
def phase_averaged_count(trip_s):
    """Count of the trim timer for a trip time, nearest whole period.

    The timer's count, averaged over the phase of TCLK at START, is the trip
    time in periods. The deck has no TCLK, so it takes the nearest whole count.
    """
    if not (isinstance(trip_s, float) and math.isfinite(trip_s) and trip_s > 0):
        raise ValueError(f"bad trip time {trip_s!r}")
    return int(math.floor(trip_s * TCLK_HZ + 0.5))


# PROCEDURE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim margin at 27 C with the replica and int1 in one draw.")
    parser.add_argument("--hand", metavar="CORNER", help="run outside signoff")
    parser.add_argument("--dir", type=Path, help="run folder for --hand")
    args = parser.parse_args(argv)

    try:
        if args.hand:
            run_dir = (args.dir or Path(f"/tmp/sinter_margin_{args.hand}")).resolve()
            header, netlist = hand_setup(args.hand, run_dir)
            vdd = corner_vdd(ROOT / "benches" / "corners" / f"{args.hand}.inc")
        else:
            if args.dir:
                raise BenchError("--dir goes with --hand")
            header, netlist, run_dir = signoff_setup()
            vdd = float(os.environ["SIGNOFF_VDD"])

        log = run_deck(run_dir, "margin_replica", margin_deck(header, netlist, REPLICA_ANALYSIS.format(vdd=vdd)))
        trips = read_figures(log, ["trip_low_s", "trip_high_s"])
        counts = [phase_averaged_count(trips[name]) for name in ("trip_low_s", "trip_high_s")]
        print(f"count_low = {counts[0]}")
        print(f"count_high = {counts[1]}")
        count = averaged_count(*counts)
        print(f"count = {count:g}")

        wiring_pf = x1_wiring_pf(netlist)
        code = pick_code(count, wiring_pf=wiring_pf)
        print(f"code = {code}")

        table = run_dir / f"margin_code{code}.txt"
        table.unlink(missing_ok=True)
        run_deck(run_dir, "margin_int1", margin_deck(header, netlist, code_analysis(code, vdd)))
        ((frequency, magnitude),) = read_wrdata(table, pairs=1)
        ugf_hz = unity_gain_hz(frequency, magnitude)
        signed = error_pct(ugf_hz, INT1_UGF_HZ)
        print(f"ugf_hz = {ugf_hz:.1f}")
        print(f"ugf_error_signed_pct = {signed:.3f}")
        print(f"ugf_error_pct = {abs(signed):.3f}")

        prediction = prediction_error_pct(ugf_hz, count, code, INT1_UGF_HZ, wiring_pf=wiring_pf)
        print(f"prediction_error_signed_pct = {prediction:.3f}")
        print(f"prediction_error_pct = {abs(prediction):.3f}")
        print(f"worst_residual_pct = {worst_residual_pct(code, prediction, wiring_pf):.3f}")
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"trim_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
