#!/usr/bin/env python3
import argparse
import importlib.util
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.agreement import agreement_pct, state_at  # noqa: E402
from measure.bitstream import codes_from_run, first_valid_clock, mean_error  # noqa: E402
from measure.hierarchy import collector_emitter_pairs, netlist_lines  # noqa: E402
from measure.spice_io import read_figures  # noqa: E402


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load_module("model_bench", ROOT / "benches" / "model" / "model.py")
trim = model_bench.trim
BenchError = trim.BenchError

HERE = Path(__file__).resolve().parent
DECK = HERE / "converter.sp"

# RUN, AS IN converter.sp
FIRST_EDGE_S = 11e-9          # CLK source: 10 ns delay plus half of the 2 ns edge
PERIOD_S = 781.25e-9
OVERLOAD_CLOCKS = 128
RECOVER_CLOCKS = 128
WINDOW_CLOCKS = 512
INPUT_FS = 0.25
WINDOW_FROM = OVERLOAD_CLOCKS + RECOVER_CLOCKS
CLOCKS = WINDOW_FROM + WINDOW_CLOCKS
SPREAD_WINDOWS = 32

OPERATING_POINT = ("x1_cm_v", "x2_cm_v", "y1_cm_v", "y2_cm_v", "y1_peak_v", "y2_peak_v",
                   "y1_overload_low_v", "y2_overload_low_v")

SAVE_MARK = "* SAVE EVERY NPN13G2"
VCE_MARK = "* VCE OF EVERY NPN13G2"
START_LINE = re.compile(r"(?m)^\.ic v\(xmod\.hib\)=0 v\(xmod\.lob\)=0$")


# DECK
def probe(net):
    return "0" if net == "0" else f"v({net})"


def vce_blocks(pairs):
    """save lines for the nets, and meas lines for the largest and mean Vce of each pair."""
    nets = sorted({net for _, collector, emitter, _ in pairs for net in (collector, emitter) if net != "0"})
    save = [f"save {' '.join(probe(net) for net in nets[k:k + 8])}" for k in range(0, len(nets), 8)]
    measure = []
    for label, collector, emitter, _ in pairs:
        wave = f"vce_{label}_w"
        measure.append(f"let {wave} = {probe(collector)} - {probe(emitter)}")
        measure.append(f"meas tran vce_{label}_max max {wave}")
        measure.append(f"meas tran vce_{label}_avg avg {wave} from=200u to=600u")
        measure.append(f"let vce_{label}_max_v = vce_{label}_max")
        measure.append(f"let vce_{label}_avg_v = vce_{label}_avg")
        measure.append(f"print vce_{label}_max_v vce_{label}_avg_v")
    return "\n".join(save), "\n".join(measure)


def converter_deck(header, netlist, code, start="up", macro=False):
    """The converter deck at a trim code, with a Vce probe on every npn13G2 that it holds."""
    text = model_bench.deck_text(DECK, header, netlist, code)
    if start == "dn":
        text, found = START_LINE.subn(".ic v(xmod.hi)=0 v(xmod.lo)=0", text)
        if found != 1:
            raise BenchError("converter.sp: expected one .ic line for the quantizer start")
    if macro:
        text = with_macro(text, netlist)
    lines = netlist_lines_of(text, netlist)
    pairs = collector_emitter_pairs(lines)
    save, measure = vce_blocks(pairs)
    for mark, block in ((SAVE_MARK, save), (VCE_MARK, measure)):
        if text.count(mark) != 1:
            raise BenchError(f"converter.sp: expected one line '{mark}'")
        text = text.replace(mark, block)
    return text, pairs


def netlist_lines_of(text, netlist):
    """The deck's lines with the netlist's and the deck's own includes in place."""
    scratch = Path(netlist).parent / "converter_flat.sp"
    scratch.write_text(text)
    try:
        return netlist_lines(scratch)
    finally:
        scratch.unlink()


def with_macro(text, netlist):
    """The deck on sp_macro with the trim replica disabled, for the replica comparison."""
    loop = re.compile(r"(?m)^XMOD inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn vdda 0 sp_modulator$")
    macro = ("XTOP inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn ten ten ten trip start_d trip_d vdda 0 vddd 0 sp_macro\n"
             "VTEN ten 0 0\nCSTD start_d 0 5f\nCTRD trip_d 0 5f")
    text, found = loop.subn(macro, text)
    if found != 1:
        raise BenchError("converter.sp: expected one XMOD line on sp_modulator")
    if "sp_macro" not in model_bench.defined_cells(netlist):
        text = text.replace("\n* SUPPLIES", f"\n.include {ROOT / 'spice' / 'sp_macro.spice'}\n* SUPPLIES", 1)
    return re.sub(r"\bxmod\.", "xtop.xmod.", text)


# FIGURES
def converter_figures(run_dir, log, pairs):
    """Mean error, recovery and Vce of the converter run, and the state at the window's first clock."""
    vce_names = [f"vce_{label}_{kind}_v" for label, *_ in pairs for kind in ("max", "avg")]
    figures = read_figures(log, ["vdd_v", "hi_start_v", "lo_start_v"] + vce_names)
    deck = read_figures(log, OPERATING_POINT, measures=True)
    vdd = figures["vdd_v"]
    record = codes_from_run(run_dir / "codes.txt", FIRST_EDGE_S, PERIOD_S, CLOCKS, vdd)
    window = record[WINDOW_FROM:]
    error = mean_error(window, INPUT_FS)

    start_code = int(figures["hi_start_v"] > vdd / 2) + int(figures["lo_start_v"] > vdd / 2) - 1
    overload = record[:OVERLOAD_CLOCKS]
    recovery = first_valid_clock(record[OVERLOAD_CLOCKS:], INPUT_FS)

    worst = max(pairs, key=lambda pair: figures[f"vce_{pair[0]}_max_v"])

    instant = FIRST_EDGE_S + WINDOW_FROM * PERIOD_S
    y1, y2 = state_at(run_dir / "integrators.txt", instant)
    return {
        "error": error,
        "window": window,
        "start_code": start_code,
        "overload_mean": float(overload.mean()),
        "recovery": recovery,
        "vce_max_v": figures[f"vce_{worst[0]}_max_v"],
        "vce_worst": worst,
        "state": (y1, y2, int(record[WINDOW_FROM - 1])),
        "deck": {**deck, **{name: figures[name] for name in vce_names}},
    }


def print_converter(result, pairs):
    print(f"mean_error_pct = {abs(result['error']):.4f}")
    print(f"mean_error_signed_pct = {result['error']:.4f}")
    print(f"mean_code = {result['window'].mean():.5f}")
    print(f"start_code = {result['start_code']}")
    print(f"overload_mean_code = {result['overload_mean']:.5f}")
    if result["recovery"] is None:
        print("the code does not follow the input within the record")
        print("recover_clocks = 1000")
    else:
        print(f"recover_clocks = {result['recovery']}")
    label, collector, emitter, count = result["vce_worst"]
    print(f"vce_max_v = {result['vce_max_v']:.4f}")
    print(f"Largest Vce on {label} ({count} npn13G2, {collector} to {emitter}).")
    print(f"vce_devices = {sum(pair[3] for pair in pairs)}")
    for name, value in result["deck"].items():
        print(f"{name} = {value:.6g}")
    y1, y2, code = result["state"]
    print(f"start_y1_v = {y1:.6g}")
    print(f"start_y2_v = {y2:.6g}")
    print(f"start_previous_code = {code}")


# MODEL FROM THE TRANSISTORS' STATE
def agreement(path, result):
    from model.modulator import Modulator
    from model.parameters import load_parameters
    from model.spectrum import window_statistics

    params = load_parameters(path)
    u = INPUT_FS * params["input"]["full_scale_v"]
    codes, _ = Modulator(params, seed=1).run(u, WINDOW_CLOCKS, start=result["state"])
    signed = agreement_pct(codes, result["window"])
    print(f"transistor_mean = {np.mean(result['window']):.5f}")
    print(f"model_mean = {np.mean(codes):.5f}")
    print(f"dc_agree_pct = {abs(signed):.4f}")
    print(f"dc_agree_signed_pct = {signed:.4f}")

    record, _ = Modulator(params, seed=1).run(u, SPREAD_WINDOWS * WINDOW_CLOCKS, start=result["state"])
    windows = window_statistics(record, u, params["input"]["full_scale_v"], 0, WINDOW_CLOCKS, SPREAD_WINDOWS)
    print(f"model_windows_mean_error_pct = {windows['mean_pct']:.4f}")
    print(f"model_windows_spread_pct = {windows['spread_pct']:.4f}")
    print(f"model_windows_min_error_pct = {windows['min_pct']:.4f}")
    print(f"model_windows_max_error_pct = {windows['max_pct']:.4f}")


# OUTSIDE SIGNOFF
def hand_setup(corner, run_dir, extracted):
    """trim's hand set-up, with extracted netlists in place of their cells' schematics."""
    header, netlist = trim.hand_setup(corner, run_dir)
    replaced = {}
    for path in extracted:
        path = Path(path).resolve()
        for line in netlist_lines(path):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                replaced[fields[1].lower()] = path
    lines = []
    for line in netlist.read_text().splitlines():
        cell = Path(line.split()[-1]).stem.lower()
        if cell not in replaced:
            lines.append(line)
    lines += [f".include {path}" for path in sorted(set(replaced.values()))]
    netlist.write_text("\n".join(lines) + "\n")
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole converter run at one corner, with the model from its state.")
    parser.add_argument("--hand", metavar="CORNER",
                        help="run outside signoff with benches/corners/CORNER.inc and spice/*.spice")
    parser.add_argument("--dir", type=Path, help="run folder for --hand (default /tmp/sinter_converter_CORNER)")
    parser.add_argument("--extracted", action="append", default=[], metavar="FILE",
                        help="with --hand, an extracted netlist in place of its cell's schematic")
    parser.add_argument("--start", choices=("up", "dn"), default="up",
                        help="with --hand, the state in which both comparator latches start")
    parser.add_argument("--macro", action="store_true",
                        help="with --hand, run the loop inside sp_macro with the trim replica disabled")
    args = parser.parse_args(argv)

    try:
        if args.hand:
            run_dir = (args.dir or Path(f"/tmp/sinter_converter_{args.hand}")).resolve()
            header, netlist = hand_setup(args.hand, run_dir, args.extracted)
            corner = args.hand
        else:
            if args.dir or args.extracted or args.start != "up" or args.macro:
                raise BenchError("--dir, --extracted, --start and --macro go with --hand")
            header, netlist, run_dir = trim.signoff_setup()
            corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        # BLOCK DECKS AND MODEL PARAMETERS
        runs = model_bench.Runs(run_dir, header, netlist)
        params = model_bench.block_parameters(runs, corner)
        path = run_dir / "model_parameters.json"
        path.write_text(json.dumps(params, indent=1) + "\n")
        model_bench.print_parameters(params)
        code = params["trim"]["code"]

        # CONVERTER RUN
        text, pairs = converter_deck(header, netlist, code, args.start, args.macro)
        for name in ("codes.txt", "integrators.txt"):
            (run_dir / name).unlink(missing_ok=True)
        log = runs.timed("converter", trim.run_deck, run_dir, "converter", text)
        model_bench.check_operating_point("converter", log)
        result = converter_figures(run_dir, log, pairs)
        print_converter(result, pairs)

        python_before = resource.getrusage(resource.RUSAGE_SELF)
        agreement(path, result)
        python_after = resource.getrusage(resource.RUSAGE_SELF)

        # CPU
        for name, seconds in runs.cpu_s.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        blocks = sum(seconds for name, seconds in runs.cpu_s.items() if name != "converter")
        print(f"cpu_block_decks_s = {blocks:.1f}")
        print(f"cpu_model_s = {(python_after.ru_utime - python_before.ru_utime):.1f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
