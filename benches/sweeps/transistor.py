#!/usr/bin/env python3
import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from common import BUILD, EXTRACTED, ROOT, model_bench, write_self_heating

from measure.agreement import state_at
from measure.bitstream import codes_from_run
from measure.spice_io import read_figures

DC_DECK = ROOT / "benches" / "dc" / "dc.sp"
FIRST_EDGE_S = 11e-9
PERIOD_S = 781.25e-9
COMMON_MODE_V = 1.5

# RUNS OF THE dc DECK
SETTLE_CLOCKS = 64
DC_WINDOW_CLOCKS = 512
TONE_CLOCKS = 4096
TONE_CYCLES = 7
TONE_HZ = TONE_CYCLES / (TONE_CLOCKS * PERIOD_S)        # 2187.5 Hz
TONE_DBFS = -3.0
FULL_SCALE_V = 1.0


class DeckError(Exception):
    pass


def replace_one(text, pattern, replacement, what):
    text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if found != 1:
        raise DeckError(f"dc.sp: expected one {what}, found {found}")
    return text


def variant(text, inputs, clocks, code=None, options=None):
    """dc.sp with other input sources, run length, trim code and solver options."""
    label, input_lines = inputs
    text = replace_one(text, r"^\* INPUT, .*(\nVINP .*\nVINN .*)$",
                       "* INPUT, " + label + ", 500 OHM A SIDE\n" + "\n".join(input_lines), "VINP/VINN pair")
    stop_us = (FIRST_EDGE_S + clocks * PERIOD_S) * 1e6
    text = replace_one(text, r"^tran 20n \S+", f"tran 20n {stop_us:.3f}u", "tran line")
    if code is not None:
        text = model_bench.set_code(text, code, "dc.sp")
    if options:
        text = replace_one(text, r"^(\.options .*)$", rf"\1 {options}", ".options line")
    return text


def dc_inputs(input_fs):
    half = input_fs * FULL_SCALE_V / 2
    return (f"{input_fs:+g} FS DIFFERENTIAL ABOUT {COMMON_MODE_V:g} V",
            [f"VINP inp_s 0 {COMMON_MODE_V + half:.6g}", f"VINN inn_s 0 {COMMON_MODE_V - half:.6g}"])


def tone_inputs(dbfs=TONE_DBFS, tone_hz=TONE_HZ):
    # The sine starts at the first clock edge, as the model's tone does
    half = FULL_SCALE_V * 10 ** (dbfs / 20) / 2
    delay = f"{FIRST_EDGE_S * 1e9:g}n"
    return (f"{dbfs:g} dBFS TONE OF {tone_hz:g} Hz FROM THE FIRST CLOCK EDGE",
            [f"VINP inp_s 0 sin({COMMON_MODE_V} {half:.6g} {tone_hz:.6g} {delay})",
             f"VINN inn_s 0 sin({COMMON_MODE_V} {-half:.6g} {tone_hz:.6g} {delay})"])


def run(deck_text, corner, run_dir, netlist=EXTRACTED):
    """hand_run of one variant deck; the exit status and CPU seconds of ngspice."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    write_self_heating(run_dir, netlist)
    extra = [str(netlist)] if netlist else []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([str(ROOT / "benches" / "hand_run"), str(deck), corner, str(run_dir / "run")] + extra,
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (run_dir / "hand_run.log").write_text(done.stdout)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (run_dir / "status.txt").write_text(f"exit = {done.returncode}\ncpu_s = {cpu_s:.1f}\n")
    return done.returncode, cpu_s


def status(run_dir):
    path = Path(run_dir) / "status.txt"
    if not path.is_file():
        return None
    return read_figures(path.read_text(), ["exit", "cpu_s"])


def codes(run_dir, clocks):
    """Codes of every clock of a finished run, and (y1', y2') at the first edge."""
    run = Path(run_dir) / "run"
    vdd = read_figures((run / "run.log").read_text(), ["vdd_v"])["vdd_v"]
    values = codes_from_run(run / "codes.txt", FIRST_EDGE_S, PERIOD_S, clocks, vdd)
    return values, state_at(run / "integrators.txt", FIRST_EDGE_S)


def last_time_s(run_dir):
    """Last time point written, from the log of a run that stopped."""
    text = (Path(run_dir) / "run" / "run.log").read_text(errors="replace")
    times = re.findall(r"(?i)\btime\s*=\s*([-+0-9.eE]+)", text)
    if not times:
        times = re.findall(r"Reference value :\s*([-+0-9.eE]+)", text)
    return float(times[-1]) if times else math.nan


def main():
    parser = argparse.ArgumentParser(description="Variant runs of the dc deck on the extracted first integrator.")
    parser.add_argument("kind", choices=["tone", "dc"])
    parser.add_argument("corner")
    parser.add_argument("dir", type=Path)
    parser.add_argument("--code", type=int, help="trim code (default: the deck's)")
    parser.add_argument("--input", type=float, help="DC input in FS, for kind dc")
    parser.add_argument("--options", help="added to the deck's .options line")
    parser.add_argument("--schematic", action="store_true", help="schematic first integrator")
    args = parser.parse_args()

    text = DC_DECK.read_text()
    if args.kind == "tone":
        deck = variant(text, tone_inputs(), SETTLE_CLOCKS + TONE_CLOCKS, args.code, args.options)
    else:
        if args.input is None:
            parser.error("kind dc needs --input")
        deck = variant(text, dc_inputs(args.input), SETTLE_CLOCKS + DC_WINDOW_CLOCKS, args.code, args.options)
    code, cpu_s = run(deck, args.corner, args.dir, None if args.schematic else EXTRACTED)
    print(f"{args.kind} {args.corner}: exit {code}, {cpu_s:.0f} CPU s")
    return code


if __name__ == "__main__":
    sys.exit(main())
