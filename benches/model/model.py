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

from measure.noise import integrated_rms_uv  # noqa: E402
from measure.pair import pair_transfer  # noqa: E402
from measure.quantizer import crossing, half_time, hysteresis, ramp_trips, sample, transition_time  # noqa: E402
from measure.spice_io import read_figures, read_wrdata  # noqa: E402
from model.loop import FULL_SCALE_V, TRIM_DESIGN_CODE  # noqa: E402


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_module("trim_bench", ROOT / "benches" / "trim" / "trim.py")
BenchError = trim.BenchError

HERE = Path(__file__).resolve().parent
NOISE_DECK = ROOT / "benches" / "noise" / "noise.sp"

# QUANTIZER DECK STIMULUS, AS IN quantizer.sp
PERIOD_S = 781.25e-9
FIRST_EDGE_S = 200e-9
RAMP_EDGES = 18                          # each way
RAMP_STEP_V = 0.5e-3
RAMP_START_V = 35.25e-3
SEQUENCE = (0, 1, 0, -1, 0, 1, -1, 1, 0)  # codes of the edges after the ramps
LAG_STEP_EDGE = len(SEQUENCE) - 1         # 80 mV step at the upper preamp before this one

SNDR_LIMIT_DB = 64.0


# DECKS
def set_code(text, code, where):
    """Point the four trim pins of a deck at a code."""
    text = re.sub(r"(?m)^(\*.*\bCODE )\d+", rf"\g<1>{code}", text)
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        text, found = re.subn(rf"(?im)^(VT{bit}\s+t{bit}\s+0)\s+.*$", rf"\g<1> {level}", text)
        if found != 1:
            raise BenchError(f"{where}: expected one source VT{bit} on t{bit}")
    return text


def set_param(text, name, value, where):
    text, found = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value:.6g}", text)
    if found != 1:
        raise BenchError(f"{where}: expected one .param {name}")
    return text


def defined_cells(netlist):
    """Subcircuits that a netlist defines, itself or through its includes."""
    cells = set()
    for line in trim_lines(netlist):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            cells.add(fields[1].lower())
    return cells


def trim_lines(path, depth=0):
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if include and depth < 2:
            target = Path(include.group(1))
            lines += trim_lines(target if target.is_absolute() else path.parent / target, depth + 1)
        else:
            lines.append(line)
    return lines


def resolve_includes(body, netlist, where):
    """Give each .include of a project deck its full path, and drop those the netlist already holds."""
    held = defined_cells(netlist)
    out = []
    for line in body.splitlines():
        include = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line)
        if not include:
            out.append(line)
            continue
        target = Path(include.group(1).replace("$ROOT", str(ROOT)))
        target = target if target.is_absolute() else ROOT / target
        if not target.is_file():
            raise BenchError(f"{where}: include {target} not found")
        cells = {fields[1].lower() for fields in (l.split() for l in target.read_text().splitlines())
                 if len(fields) > 1 and fields[0].lower() == ".subckt"}
        if cells and cells <= held:
            continue
        out.append(f".include {target}")
    return "\n".join(out)


def deck_text(path, header, netlist, code=None, params=()):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    body = resolve_includes(body, netlist, path)
    if code is not None:
        body = set_code(body, code, path)
    for name, value in params:
        body = set_param(body, name, value, path)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


class Runs:
    """ngspice runs of one corner, with the CPU seconds of each."""

    def __init__(self, run_dir, header, netlist):
        self.run_dir, self.header, self.netlist = run_dir, header, netlist
        self.cpu_s = {}

    def timed(self, name, action, *args):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = action(*args)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return result

    def deck(self, name, path, code=None, params=(), operating_point=True):
        text = deck_text(path, self.header, self.netlist, code, params)
        log = self.timed(name, trim.run_deck, self.run_dir, name, text)
        if operating_point:
            check_operating_point(name, log)
        return log


def check_operating_point(name, log):
    """A block deck whose operating point fell back to a transient op is refused.

    ngspice gives no error for it, and an ac analysis at that point read beta 0.61
    in place of 0.85.
    """
    if "transient op started" in log.lower():
        raise BenchError(f"{name}.sp: no Newton operating point, ngspice fell back to a transient op")


# TRIM AT 27 C
def trim_code(runs):
    _, count_low = runs.timed("replica_swap0", trim.replica_count, runs.run_dir, runs.header, runs.netlist, 0)
    _, count_high = runs.timed("replica_swap1", trim.replica_count, runs.run_dir, runs.header, runs.netlist, 1)
    count = trim.averaged_count(count_low, count_high)
    wiring_pf = trim.x1_wiring_pf(runs.netlist)
    code = trim.pick_code(count, wiring_pf=wiring_pf)
    print(f"trim_count = {count:g}")
    print(f"trim_x1_wiring_pf = {wiring_pf:.4f}")
    return code


# INTEGRATORS
def integrator(runs, block, code, weight_names):
    names = ["x_cm_v", "y_cm_v", "gain_dc", "gain_open", "gain_a", "ugf_hz", "pole_hz", "beta", "leak_hz"]
    weights = [f"weight_{name}" for name in weight_names]
    sweep = runs.run_dir / "pair_sweep.txt"
    sweep.unlink(missing_ok=True)
    log = runs.deck(block, HERE / f"{block}.sp", code)
    figures = read_figures(log, names + weights)
    ((x, y),) = read_wrdata(sweep, pairs=1)
    sweep.rename(runs.run_dir / f"{block}_sweep.txt")
    pair = pair_transfer(x, y)
    values = {
        "gain_a": figures["gain_a"],
        "swing_v": pair["swing_v"],
        "offset_v": pair["offset_v"],
        "node_ratio": figures["gain_open"] / figures["gain_a"],
        "beta": figures["beta"],
        "ugf_hz": figures["ugf_hz"],
        "pole_hz": figures["pole_hz"],
    }
    extra = {"gain_dc": figures["gain_dc"], "leak_hz": figures["leak_hz"], "sweep_gain": pair["slope"],
             "x_cm_v": figures["x_cm_v"], "y_cm_v": figures["y_cm_v"]}
    return values, {name: figures[f"weight_{name}"] for name in weight_names}, extra


# QUANTIZER AND DAC
def quantizer(runs, y_cm_v):
    table = runs.run_dir / "quantizer.txt"
    table.unlink(missing_ok=True)
    runs.deck("quantizer", HERE / "quantizer.sp", params=[("cm", y_cm_v)])
    columns = read_wrdata(table, pairs=8)
    time = columns[0][0]
    clk, hi, lo, upb, dnb, zerob, far, preamp = (values for _, values in columns)
    vdd = float(np.max(clk))
    half = vdd / 2

    edges = FIRST_EDGE_S + np.arange(2 * RAMP_EDGES + len(SEQUENCE)) * PERIOD_S
    decided_hi = (sample(time, hi, edges + PERIOD_S / 2) > half).astype(int)
    decided_lo = (sample(time, lo, edges + PERIOD_S / 2) > half).astype(int)

    # TRIPS FROM THE RAMPS
    n = np.arange(2 * RAMP_EDGES)
    offset = np.where(n < RAMP_EDGES, n, 2 * RAMP_EDGES - 1 - n) * RAMP_STEP_V
    upper = hysteresis(*ramp_trips(RAMP_START_V + offset, decided_hi[:2 * RAMP_EDGES]))
    lower = hysteresis(*ramp_trips(-RAMP_START_V - offset, decided_lo[:2 * RAMP_EDGES]))

    # DECISIONS, DELAY AND DAC EDGES
    codes = decided_hi[2 * RAMP_EDGES:] + decided_lo[2 * RAMP_EDGES:] - 1
    if list(codes) != list(SEQUENCE):
        raise BenchError(f"quantizer gave codes {list(codes)}, expected {list(SEQUENCE)}")
    gates = {1: upb, -1: dnb, 0: zerob}
    delays, rises, falls = [], [], []
    for k in range(1, len(SEQUENCE)):
        edge = edges[2 * RAMP_EDGES + k]
        before, after = SEQUENCE[k - 1], SEQUENCE[k]
        if before == after:
            continue
        clock = crossing(time, clk, half, edge - 5e-9, edge + 5e-9, True)
        delays.append(crossing(time, gates[after], half, clock, edge + PERIOD_S / 2, False) - clock)
        if before == 0:
            rises.append(transition_time(time, far, edge, edge + PERIOD_S / 2))
        elif after == 0:
            falls.append(transition_time(time, far, edge, edge + PERIOD_S / 2))

    lag_edge = edges[2 * RAMP_EDGES + LAG_STEP_EDGE]
    lag = half_time(time, preamp, lag_edge - 0.25 * PERIOD_S, lag_edge - 1e-9)
    values = {
        "vth_pos_v": upper[0],
        "vth_neg_v": lower[0],
        # A ramp step either side of the trip reads as a width of one step of either
        # sign, so a width below zero is the step's resolution and is taken as zero
        "hysteresis_v": max(0.0, 0.5 * (upper[1] + lower[1])),
        "delay_s": float(np.mean(delays)),
        "preamp_lag_s": lag,
    }
    extra = {"hysteresis_upper_v": upper[1], "hysteresis_lower_v": lower[1], "delay_max_s": max(delays),
             "ramp_step_v": RAMP_STEP_V}
    return values, float(np.mean(rises)), float(np.mean(falls)), extra


def dac(runs):
    names = ["vref_v", "r_d1_ohm", "ron_up_p_ohm", "ron_up_n_ohm", "ron_dn_p_ohm", "ron_dn_n_ohm",
             "up_decoded", "dn_decoded"]
    figures = read_figures(runs.deck("dac", HERE / "dac.sp"), names)
    if figures["up_decoded"] != 1 or figures["dn_decoded"] != 1:
        raise BenchError("dac.sp: decode did not reach UP and DN")
    paths = [figures[name] for name in ("ron_up_p_ohm", "ron_up_n_ohm", "ron_dn_p_ohm", "ron_dn_n_ohm")]
    if min(paths) <= 0:
        raise BenchError("dac.sp: a switch path did not conduct")
    return {"vref_v": figures["vref_v"], "ron_ohm": float(np.mean(paths)), "r_d1_ohm": figures["r_d1_ohm"]}


# NOISE OF THE FIRST INTEGRATOR
def noise(runs, code):
    table = runs.run_dir / "input_noise.txt"
    table.unlink(missing_ok=True)
    runs.deck("noise", NOISE_DECK, code)
    ((frequency, density),) = read_wrdata(table, pairs=1)
    return {"freq_hz": [float(f) for f in frequency], "input_v_rthz": [float(d) for d in density]}


# PARAMETER FILE
def print_parameters(params):
    for block in ("int1", "int2"):
        for key, value in params[block].items():
            if key == "weights":
                for name, weight in value.items():
                    print(f"{block}_weight_{name} = {weight:.6g}")
            else:
                print(f"{block}_{key} = {value:.6g}")
    for block in ("quantizer", "dac", "trim", "input"):
        for key, value in params[block].items():
            print(f"{block}_{key} = {value:.6g}")
    frequency, density = params["noise"]["freq_hz"], params["noise"]["input_v_rthz"]
    print(f"noise_points = {len(frequency)}")
    print(f"noise_density_1k_nv_rthz = {1e9 * float(np.interp(1e3, frequency, density)):.4g}")
    print(f"noise_input_uv = {integrated_rms_uv(frequency, density):.3f}")


def block_parameters(runs, corner):
    code = trim_code(runs)
    int1, weights1, extra1 = integrator(runs, "int1", code, ("dac", "feedback"))
    int2, weights2, extra2 = integrator(runs, "int2", code, ("input", "dac"))
    int1["weights"] = {"input": 1.0, "dac": weights1["dac"], "feedback": weights1["feedback"]}
    int2["weights"] = {"input": weights2["input"], "dac": weights2["dac"], "feedback": 0.0}
    comparators, rise, fall, extra_q = quantizer(runs, extra2["y_cm_v"])
    switches = dac(runs)
    switches.update(rise_s=rise, fall_s=fall)
    params = {
        "corner": corner,
        "int1": int1,
        "int2": int2,
        "quantizer": comparators,
        "dac": switches,
        "trim": {"code": code, "design_code": TRIM_DESIGN_CODE},
        "noise": noise(runs, code),
        "input": {"full_scale_v": FULL_SCALE_V, "source_ohm": 500.0},
    }
    for block, extra in (("int1", extra1), ("int2", extra2), ("quantizer", extra_q)):
        for key, value in extra.items():
            print(f"{block}_{key} = {value:.6g}")
    return params


# MODEL
def model_figures(path):
    from model.figures import sndr_by_error, tone_figure
    from model.modulator import Modulator
    from model.parameters import load_parameters

    params = load_parameters(path)
    modulator = Modulator(params, seed=1)
    tone = tone_figure(modulator)
    print(f"sndr_db = {tone.sndr_db:.2f}")
    print(f"sndr_record_clocks = {tone.points}")
    print(f"sndr_tone_hz = {tone.tone_hz:.3f}")
    print(f"sndr_tone_fs = {tone.amplitude:.4f}")
    print(f"Model SNDR record: {tone.describe()}.")
    if tone.sndr_db < SNDR_LIMIT_DB:
        for name, value in sndr_by_error(params, seed=1).items():
            print(f"sndr_without_{name}_db = {value:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from block decks at one corner, and the model's figures.")
    parser.add_argument("--hand", metavar="CORNER",
                        help="run outside signoff with benches/corners/CORNER.inc and spice/*.spice")
    parser.add_argument("--dir", type=Path, help="run folder for --hand (default /tmp/sinter_model_CORNER)")
    args = parser.parse_args(argv)

    try:
        if args.hand:
            run_dir = (args.dir or Path(f"/tmp/sinter_model_{args.hand}")).resolve()
            header, netlist = trim.hand_setup(args.hand, run_dir)
            corner = args.hand
        else:
            if args.dir:
                raise BenchError("--dir goes with --hand")
            header, netlist, run_dir = trim.signoff_setup()
            corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        runs = Runs(run_dir, header, netlist)
        params = block_parameters(runs, corner)
        path = run_dir / "model_parameters.json"
        path.write_text(json.dumps(params, indent=1) + "\n")
        print_parameters(params)
        print(f"Model parameters of corner {corner} written to {path}.")

        python_before = resource.getrusage(resource.RUSAGE_SELF)
        model_figures(path)
        python_after = resource.getrusage(resource.RUSAGE_SELF)

        # CPU
        for name, seconds in runs.cpu_s.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_block_decks_s = {sum(runs.cpu_s.values()):.1f}")
        print(f"cpu_model_s = {(python_after.ru_utime - python_before.ru_utime):.1f}")
        print(f"cpu_python_s = {python_after.ru_utime + python_after.ru_stime:.1f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
