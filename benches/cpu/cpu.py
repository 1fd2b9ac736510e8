#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.cpu import cost, read_statistics  # noqa: E402

DECK = ROOT / "benches" / "dc" / "dc.sp"
PERIOD_S = 781.25e-9
HAZARDS = ("timestep too small", "simulation(s) aborted")


def short_deck(stop_us):
    """The dc deck cut to stop_us, with ngspice's statistics at the end."""
    text = DECK.read_text()
    text, count = re.subn(r"^tran (\S+) (\S+)", rf"tran \1 {stop_us}u", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{DECK}: expected one tran line, found {count}")
    text, count = re.subn(r"^rusage \w+$", "rusage all", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{DECK}: expected one rusage line, found {count}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--us", type=float, default=40.0)
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--netlist", type=Path, action="append", default=[],
                        help="netlist that replaces the schematic of the cell it defines")
    args = parser.parse_args()
    run = (args.dir or ROOT / "build" / "cpu" / args.corner).resolve()
    run.mkdir(parents=True, exist_ok=True)

    deck = run / "cpu.sp"
    deck.write_text(short_deck(f"{args.us:g}"))

    # CPU of the finished ngspice child, from rusage
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    netlists = [str(path.resolve()) for path in args.netlist]
    result = subprocess.run([str(ROOT / "benches" / "hand_run"), str(deck), args.corner, str(run / "sim")] + netlists,
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = (run / "sim" / "run.log").read_text(errors="replace") if (run / "sim" / "run.log").exists() else ""
    hazard = [h for h in HAZARDS if h in log.lower()]
    if result.returncode != 0 or hazard:
        sys.exit(f"{args.corner}: ngspice failed ({', '.join(hazard) or 'exit ' + str(result.returncode)}), see {run}/sim/run.log")

    stats = read_statistics(log)
    figures = cost(cpu_s, args.us * 1e-6, stats["accepted"], stats["iterations"], PERIOD_S)
    print(f"corner = {args.corner}")
    print(f"netlist = {' '.join(path.name for path in args.netlist) or 'schematic'}")
    print(f"simulated_us = {args.us:g}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"cpu_s_per_us = {figures['cpu_s_per_us']:.3f}")
    print(f"points_per_clock = {figures['points_per_clock']:.1f}")
    print(f"iterations_per_clock = {figures['iterations_per_clock']:.1f}")
    print(f"iterations_per_point = {figures['iterations_per_point']:.2f}")
    print(f"rejected_points = {stats['rejected']:.0f}")
    print(f"load_share = {stats['load_s'] / cpu_s:.2f}")


if __name__ == "__main__":
    main()
