#!/usr/bin/env python3
import argparse
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import BUILD, ROOT, extracted_code, load_module, parameter_path  # noqa: E402
import analysis  # noqa: E402
import transistor  # noqa: E402

from model.figures import TONE_DBFS, TONE_HZ, TONE_POINTS, TONE_SETTLE, tone_figure  # noqa: E402
from model.modulator import ERRORS, Modulator  # noqa: E402
from model.parameters import at_code, ideal_parameters, load_parameters  # noqa: E402
from model.spectrum import coherent_tone  # noqa: E402

crossings = load_module("crossings_run", ROOT / "benches" / "crossings" / "run.py")

CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS = tuple(cross.name for cross in crossings.CROSSINGS)
SNDR_LIMIT_DB = 64.0
SNDR_GAP_DB = 2.0
HARMONIC_GAP_DB = 6.0

# PART A
AMPLITUDES_DBFS = tuple(range(-80, 1, 5))
TRANSFER_FS = tuple(np.round(np.linspace(-1, 1, 41), 3))
TRANSFER_SETTLE = 256
TRANSFER_WINDOW = 4096

# PART C
DC_INPUTS_FS = (-0.5, -0.25, 0.25, 0.5)

# PART D
TONE_ORDER = ("tt", "fast_hot", "slow_cold")
RETRY_OPTIONS = "reltol=1e-4"

# EARLIER RECORDS
EARLIER = Path(__file__).resolve().parent / "earlier.json"


def log(text):
    print(text, flush=True)


# PARAMETERS
# A corner whose block decks fail runs once more with this option added, and both
# attempts are reported.
PARAMETER_RETRY_OPTIONS = "itl2=500"


def parameter_attempts(name):
    """Logs of the parameter runs of one corner, first attempt first."""
    folder = BUILD / "params"
    return [path for path in (folder / f"{name}-first.log", folder / f"{name}.log") if path.is_file()]


def parameters(names, jobs, fresh):
    missing = [name for name in names
               if fresh or not (parameter_path(name).is_file() or len(parameter_attempts(name)) == 2)]

    def attempt(name, options=None):
        (BUILD / "params" / name).mkdir(parents=True, exist_ok=True)
        command = [sys.executable, str(Path(__file__).parent / "common.py"), name]
        if options:
            command += ["--options", options]
        with open(BUILD / "params" / f"{name}.log", "w") as out:
            return subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode

    def one(name):
        code = attempt(name)
        if code != 0:
            (BUILD / "params" / f"{name}.log").rename(BUILD / "params" / f"{name}-first.log")
            code = attempt(name, PARAMETER_RETRY_OPTIONS)
        return name, code

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, code in pool.map(one, missing):
            log(f"parameters {name}: exit {code}")
    return {name: load_parameters(parameter_path(name)) for name in names if parameter_path(name).is_file()}


def parameter_failures(names):
    """Each failed parameter run: corner, options, the deck that failed and ngspice's reason."""
    rows = []
    for name in names:
        for path in parameter_attempts(name):
            text = path.read_text(errors="replace")
            if path.name == f"{name}.log" and parameter_path(name).is_file():
                if path.with_name(f"{name}-first.log").is_file():
                    rows.append({"corner": name, "options": PARAMETER_RETRY_OPTIONS, "result": "passed"})
                continue
            deck = re.search(r"BenchError: (\S+\.sp): ngspice exit", text)
            reason = ""
            if deck:
                deck_log = BUILD / "params" / name / deck.group(1).replace(".sp", ".log")
                if deck_log.is_file():
                    found = [line.strip() for line in deck_log.read_text(errors="replace").splitlines()
                             if "too small" in line.lower() or "singular" in line.lower()]
                    reason = found[0] if found else ""
            rows.append({"corner": name, "options": PARAMETER_RETRY_OPTIONS if path.name == f"{name}.log" and
                         path.with_name(f"{name}-first.log").is_file() else "", "result": "failed",
                         "deck": deck.group(1) if deck else "unknown", "reason": reason})
    return rows


# TRANSISTOR RUNS
def tone_folder(corner, retry=False):
    return BUILD / ("tone-%s%s" % (corner, "-retry" if retry else ""))


def dc_folder(level):
    return BUILD / ("dc-tt-%+.2f" % level)


def transistor_jobs(params):
    """Runs of the dc deck still to be made, tone runs first."""
    jobs = []
    for corner in TONE_ORDER:
        if corner in params and transistor.status(tone_folder(corner)) is None:
            deck = transistor.variant(transistor.DC_DECK.read_text(), transistor.tone_inputs(),
                                      transistor.SETTLE_CLOCKS + transistor.TONE_CLOCKS,
                                      extracted_code(corner))
            jobs.append((deck, corner, tone_folder(corner)))
    if "tt" in params:
        for level in DC_INPUTS_FS:
            if transistor.status(dc_folder(level)) is None:
                deck = transistor.variant(transistor.DC_DECK.read_text(), transistor.dc_inputs(level),
                                          transistor.SETTLE_CLOCKS + transistor.DC_WINDOW_CLOCKS,
                                          extracted_code("tt"))
                jobs.append((deck, "tt", dc_folder(level)))
    return jobs


def retry_job(params):
    first = transistor.status(tone_folder("slow_cold"))
    if "slow_cold" not in params or first is None or first["exit"] == 0:
        return []
    if transistor.status(tone_folder("slow_cold", True)) is not None:
        return []
    deck = transistor.variant(transistor.DC_DECK.read_text(), transistor.tone_inputs(),
                              transistor.SETTLE_CLOCKS + transistor.TONE_CLOCKS,
                              extracted_code("slow_cold"), RETRY_OPTIONS)
    return [(deck, "slow_cold", tone_folder("slow_cold", True))]


def run_transistors(jobs, count):
    def one(job):
        deck, corner, folder = job
        log(f"transistor run {folder.name} started")
        code, cpu_s = transistor.run(deck, corner, folder)
        log(f"transistor run {folder.name}: exit {code}, {cpu_s:.0f} CPU s")

    with ThreadPoolExecutor(max_workers=count) as pool:
        list(pool.map(one, jobs))


# MODEL FIGURES
def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def model_part_a(params):
    result = {"corners": {}}
    for corner in CORNERS:
        record = tone_figure(Modulator(params[corner], seed=1))
        result["corners"][corner] = {"sndr_db": float(record.sndr_db), "code": params[corner]["trim"]["code"]}
    worst = min(result["corners"], key=lambda name: result["corners"][name]["sndr_db"])
    tone = coherent_tone(TONE_HZ, TONE_POINTS)
    result.update(worst=worst, tone_hz=tone, points=TONE_POINTS, settle=TONE_SETTLE,
                  transfer_settle=TRANSFER_SETTLE, transfer_window=TRANSFER_WINDOW)
    result["amplitude"] = analysis.sndr_against_amplitude(params[worst], AMPLITUDES_DBFS, TONE_POINTS, TONE_HZ,
                                                          TONE_SETTLE)
    result["amplitude_ideal"] = analysis.sndr_against_amplitude(ideal_parameters(), AMPLITUDES_DBFS, TONE_POINTS,
                                                                TONE_HZ, TONE_SETTLE)
    result["transfer"] = analysis.dc_transfer(params[worst], TRANSFER_FS, TRANSFER_SETTLE, TRANSFER_WINDOW)
    return result


def model_part_b(params):
    result = {}
    for name in CROSSINGS:
        if name not in params:
            result[name] = {"error": "no parameters, the block decks failed"}
            continue
        record = tone_figure(Modulator(params[name], seed=1))
        row = {"sndr_db": float(record.sndr_db), "code": params[name]["trim"]["code"],
               "beta1": params[name]["int1"]["beta"], "beta2": params[name]["int2"]["beta"],
               "leak1_hz": Modulator(params[name]).int1.leak_pole_hz,
               "leak2_hz": Modulator(params[name]).int2.leak_pole_hz}
        if record.sndr_db < SNDR_LIMIT_DB:
            row["without"] = analysis.sndr_without_each(params[name], TONE_POINTS)
        result[name] = row
    return result


def model_part_c(params):
    rows = []
    for level in DC_INPUTS_FS:
        folder = dc_folder(level)
        state = transistor.status(folder)
        row = {"input_fs": level, "folder": str(folder.relative_to(ROOT)), "code": extracted_code("tt")}
        if state is None or state["exit"] != 0:
            if state is not None:
                row["error"] = f"ngspice exit {state['exit']:g}"
            else:
                row["error"] = "still running" if (folder / "run" / "run.log").is_file() else "not run"
            rows.append(row)
            continue
        clocks = transistor.SETTLE_CLOCKS + transistor.DC_WINDOW_CLOCKS
        codes, start = transistor.codes(folder, clocks)
        window = codes[transistor.SETTLE_CLOCKS:]
        model = analysis.model_dc(at_code(params["tt"], extracted_code("tt")), level, start,
                                  transistor.SETTLE_CLOCKS, transistor.DC_WINDOW_CLOCKS)
        row.update(transistor_mean=float(window.mean()), model_mean=float(model.mean()), start=list(start),
                   cpu_s=state["cpu_s"])
        rows.append(row)
    return rows


def model_part_d(params, corners=TONE_ORDER):
    rows = []
    for corner in corners:
        for retry in (False, True):
            folder = tone_folder(corner, retry)
            state = transistor.status(folder)
            if state is None:
                if not retry or folder.is_dir():
                    rows.append({"corner": corner, "folder": str(folder.relative_to(ROOT)),
                                 "code": extracted_code(corner) if corner in params else "",
                                 "error": "still running" if (folder / "run" / "run.log").is_file() else "not run"})
                continue
            row = {"corner": corner, "folder": str(folder.relative_to(ROOT)), "retry": retry,
                   "code": extracted_code(corner),
                   "options": RETRY_OPTIONS if retry else "", "cpu_s": state["cpu_s"]}
            if state["exit"] != 0:
                row["error"] = f"ngspice exit {state['exit']:g}"
                row["stopped_s"] = transistor.last_time_s(folder)
                row["log"] = stop_lines(folder)
                rows.append(row)
                continue
            clocks = transistor.SETTLE_CLOCKS + transistor.TONE_CLOCKS
            codes, start = transistor.codes(folder, clocks)
            record = codes[transistor.SETTLE_CLOCKS:]
            row["transistor"] = analysis.tone_figures(record, transistor.TONE_HZ)
            model = analysis.model_tone(at_code(params[corner], extracted_code(corner)), transistor.TONE_DBFS, transistor.TONE_HZ, start,
                                        transistor.SETTLE_CLOCKS, transistor.TONE_CLOCKS)
            row["model"] = analysis.tone_figures(model, transistor.TONE_HZ)
            row["codes"] = {"transistor": [int(code) for code in record], "model": [int(code) for code in model]}
            if gap(row["transistor"], row["model"]):
                row["model_without"] = {}
                for error in ERRORS:
                    codes = analysis.model_tone(at_code(params[corner], extracted_code(corner)), transistor.TONE_DBFS,
                                                transistor.TONE_HZ, start, transistor.SETTLE_CLOCKS,
                                                transistor.TONE_CLOCKS, ideal={error})
                    row["model_without"][error] = analysis.tone_figures(codes, transistor.TONE_HZ)
            row["start"] = list(start)
            rows.append(row)
    return rows


def gap(ours, model):
    """Whether the model and the transistors differ by more than 2 dB in SNDR or 6 dB in a harmonic."""
    return (abs(ours["sndr_db"] - model["sndr_db"]) > SNDR_GAP_DB
            or any(abs(ours[key] - model[key]) > HARMONIC_GAP_DB for key in ("hd2_dbc", "hd3_dbc")))


# EARLIER RECORDS
def earlier_results(path=EARLIER):
    """Figures of the runs that a tone-only record does not repeat, each part with the commit that recorded it."""
    earlier = json.loads(Path(path).read_text())
    for key in ("source", "deck", "parameters", "a", "b", "c", "d", "replaced"):
        if key not in earlier:
            raise ValueError(f"{path}: no '{key}'")
    part_a = dict(earlier["a"])
    part_a["amplitude"] = [tuple(row) for row in part_a["amplitude"]]
    part_a["amplitude_ideal"] = [tuple(row) for row in part_a["amplitude_ideal"]]
    part_a["transfer"] = [tuple(row) for row in part_a["transfer"]]
    records = {"source": earlier["source"], "a": part_a.pop("commit"), "model_plot": part_a.pop("plot_commit"),
               "b": earlier["b"]["commit"], "parameters": earlier["parameters"], "deck": earlier["deck"]}
    for row in earlier["c"] + earlier["d"] + earlier["replaced"]:
        if "commit" not in row:
            raise ValueError(f"{path}: a row of {row.get('corner', row.get('input_fs'))} names no commit")
    failures = [dict(row, commit=records["b"]) for row in earlier["b"]["param_failures"]]
    return {"a": part_a, "b": dict(earlier["b"]["crossings"]), "param_failures": failures,
            "c": list(earlier["c"]), "d": list(earlier["d"]), "replaced": list(earlier["replaced"]),
            "records": records}


def tone_only(corner, params, earlier):
    """Results of one fresh tone run, with every other part from the earlier records."""
    fresh = model_part_d(params, (corner,))
    rows = []
    for name in TONE_ORDER:
        rows += fresh if name == corner else [row for row in earlier["d"] if row["corner"] == name]
    replaced = [row for row in earlier["replaced"] if row["corner"] == corner]
    results = dict(earlier, d=rows, replaced=replaced)
    results["param_failures"] = earlier["param_failures"] + parameter_failures((corner,))
    return results


def stop_lines(folder):
    text = (folder / "run" / "run.log").read_text(errors="replace").splitlines()
    keep = [line.strip() for line in text
            if any(word in line.lower() for word in ("timestep too small", "trouble", "aborted", "error"))]
    return keep[:6]


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and transistor sweeps, written to doc/sweeps.md.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--fresh", action="store_true", help="rerun the block decks even when their parameters exist")
    parser.add_argument("--no-transistors", action="store_true", help="use only the transistor runs already made")
    parser.add_argument("--cached-model", action="store_true",
                        help="take the model's sweeps from the last run even when a newer part of them is missing")
    parser.add_argument("--tone-only", choices=CORNERS, metavar="CORNER",
                        help="make only the block decks and the tone run of CORNER, and take every other figure "
                             "from the earlier records in benches/sweeps/earlier.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sweeps.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    BUILD.mkdir(parents=True, exist_ok=True)
    if args.tone_only:
        return main_tone_only(args)

    params = parameters(CORNERS + CROSSINGS, args.jobs, args.fresh)
    missing = [name for name in CORNERS + CROSSINGS if name not in params]
    if any(name in missing for name in CORNERS):
        log(f"sweeps: no parameters for {', '.join(missing)}")
        return 1

    # The model's sweeps are kept until their parameter files change
    cache = BUILD / "model_sweeps.json"
    stamp = {name: parameter_path(name).stat().st_mtime for name in params}
    results = json.loads(cache.read_text()) if cache.is_file() else {}
    complete = "amplitude_ideal" in results.get("a", {})
    if args.fresh or results.get("stamp") != stamp or not (complete or args.cached_model):
        start = cpu_s()
        results = {"a": model_part_a(params), "b": model_part_b(params), "stamp": stamp}
        results["model_cpu_s"] = cpu_s() - start
        cache.write_text(json.dumps(results, indent=1, default=float) + "\n")
        log(f"model sweeps: {results['model_cpu_s']:.0f} CPU s")

    if not args.no_transistors:
        run_transistors(transistor_jobs(params), args.jobs)
        run_transistors(retry_job(params), 1)
    results["c"] = model_part_c(params)
    results["d"] = model_part_d(params)
    results["params"] = {name: {"code": params[name]["trim"]["code"]} for name in params}
    results["missing_params"] = missing
    results["param_failures"] = parameter_failures(CORNERS + CROSSINGS)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")

    import report
    report.write(results, params, args.out, args.plots)
    log(f"sweeps: wrote {args.out}")
    return 0


def main_tone_only(args):
    corner = args.tone_only
    earlier = earlier_results()
    params = parameters((corner,), 1, args.fresh)
    if corner not in params:
        log(f"sweeps: no parameters for {corner}")
        return 1
    if not args.no_transistors:
        folder = tone_folder(corner)
        jobs = [job for job in transistor_jobs(params) if job[2] == folder]
        run_transistors(jobs, 1)
        run_transistors(retry_job(params), 1)
    results = tone_only(corner, params, earlier)
    results["params"] = {corner: {"code": params[corner]["trim"]["code"]}}
    (BUILD / f"results-{corner}.json").write_text(json.dumps(results, indent=1, default=float) + "\n")

    import report
    report.write(results, params, args.out, args.plots, command=f"{report.SCRIPT} --tone-only {corner}")
    log(f"sweeps: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
