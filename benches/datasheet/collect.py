import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.spice_io import read_wrdata

RECORD = ROOT / "doc" / "data" / "ci_record.json"
CONFIGS = {"sinter_pair": "signoff/sinter_pair.toml", "sinter_pair_int1": "signoff/sinter_pair_int1.toml"}
MAIN_CONFIG = "sinter_pair"
NOISE_POINTS = 26
SPEC_KEYS = ("file", "figure", "min", "max", "unit", "about", "corners", "reason", "samples", "statistic", "stretch",
             "cell", "at")

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+[A-Za-z_]\w*=.*)?$")
LOOKS_LIKE_FIGURE = re.compile(r"^[A-Za-z_][\w.]*\s*=")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")

# The .noise summary lists every device's share under these prefixes, over 9000 lines
# a run. Only the totals are kept, so that the record stays small.
CONTRIBUTION_PREFIXES = ("inoise_total_", "onoise_total_")

# Figures that the datasheet's tables and plots read beside the judged rows
REQUIRED_FIGURES = {"converter": ("trim_code", "mean_code", "mean_error_pct", "mean_error_signed_pct",
                                  "overload_mean_code", "recover_clocks", "vce_max_v", "transistor_mean",
                                  "model_mean", "dc_agree_pct", "dc_agree_signed_pct",
                                  "model_windows_spread_pct")}


class CollectError(Exception):
    pass


# LOG FIGURES
def parse_figures(text, source="log"):
    """Every `name = number` line of a bench log, in print order.

    A line that starts as a figure but whose value is not a finite number is an
    error, because signoff would have judged it.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not LOOKS_LIKE_FIGURE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise CollectError(f"{source}:{number}: unparsed figure line: {line!r}")
        name, value = match.groups()
        if name.startswith(CONTRIBUTION_PREFIXES):
            continue
        try:
            value = float(value)
        except ValueError:
            raise CollectError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise CollectError(f"{source}:{number}: {name} is not finite: {value!r}")
        if name in figures and figures[name] != value:
            earlier = figures[name] if isinstance(figures[name], list) else [figures[name]]
            figures[name] = earlier + [value]
        else:
            figures[name] = value
    return figures


def read_log(path):
    if not path.is_file():
        raise CollectError(f"{path}: log missing")
    return parse_figures(path.read_text(errors="replace"), str(path))


# CONFIGURATION
def load_config(path):
    """Benches and [[spec]] rows of a configuration and its included limits."""
    if not path.is_file():
        raise CollectError(f"{path}: configuration missing")
    data = tomllib.loads(path.read_text())
    for row in data.get("spec", []):
        row["file"] = str(path.relative_to(ROOT))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        extra = load_config(ROOT / name)
        for key in ("spec", "corner", "bench"):
            data[key] = extra[key] + data.get(key, [])
    for key in ("spec", "corner", "bench"):
        data.setdefault(key, [])
    return data


def bench_logs(bench):
    if "command" in bench:
        return ["command.log"]
    return ["run.log"] + (["post.log"] if "post" in bench else [])


def required_figures(bench, place, values):
    missing = [name for name in REQUIRED_FIGURES.get(bench, ()) if name not in values]
    if missing:
        raise CollectError(f"{place}: {bench} printed no {', '.join(missing)}")


def spec_rows(config):
    return [{"name": row["name"], **{key: row[key] for key in SPEC_KEYS if key in row}} for row in config["spec"]]


# RUN FOLDER
def netlist_views(run_dir):
    folder = run_dir / "netlists"
    if not folder.is_dir():
        raise CollectError(f"{folder}: folder missing")
    views = {"schematic": [], "extracted": []}
    for path in sorted(folder.glob("*.spice")):
        parts = path.name.split(".")
        views["schematic" if parts[1:2] == ["schematic"] else "extracted"].append(parts[0])
    if not any(views.values()):
        raise CollectError(f"{folder}: no netlists")
    return views


def read_values(run_dir):
    path = run_dir / "spec" / "values.csv"
    if not path.is_file():
        raise CollectError(f"{path}: missing")
    rows = []
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                rows.append({"row": row["row"], "where": row["where"], "value": float(row["value"]),
                             "unit": row["unit"], "netlist": row["netlist"]})
            except (KeyError, TypeError, ValueError):
                raise CollectError(f"{path}:{number}: unparsed row {row!r}") from None
    return rows


def decimate(frequency, density, points=NOISE_POINTS):
    step = max(1, math.ceil((len(frequency) - 1) / (points - 1)))
    keep = list(range(0, len(frequency), step))
    if keep[-1] != len(frequency) - 1:
        keep.append(len(frequency) - 1)
    return {"freq_hz": [float(frequency[i]) for i in keep],
            "input_v_rthz": [float("%.5g" % density[i]) for i in keep]}


def read_noise(path):
    try:
        ((frequency, density),) = read_wrdata(path, pairs=1)
    except (FileNotFoundError, ValueError) as error:
        raise CollectError(str(error)) from None
    return decimate(frequency, density)


def read_parameters(path):
    if not path.is_file():
        raise CollectError(f"{path}: model parameters missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CollectError(f"{path}: not JSON: {error}") from None


def collect_run(run_dir, config):
    # A `signoff sim` folder has no report.json. It counts as a run of its bench
    # figures only, with no verdict, and only when its values.csv is there.
    report_path = run_dir / "report.json"
    if report_path.is_file():
        report = json.loads(report_path.read_text())
        command = "signoff run"
    elif (run_dir / ".signoff").exists() and (run_dir / "spec" / "values.csv").is_file():
        report = {"name": run_dir.name, "verdict": "none (not a sign-off)"}
        command = "signoff sim"
    else:
        raise CollectError(f"{report_path}: missing")
    spec_dir = run_dir / "spec"
    if not spec_dir.is_dir():
        raise CollectError(f"{spec_dir}: folder missing")

    run = {"verdict": report.get("verdict"), "command": command, "views": netlist_views(run_dir),
           "corners": [{key: corner[key] for key in ("name", "process", "vdd", "temp") if key in corner}
                       for corner in config["corner"]],
           "spec": spec_rows(config), "values": read_values(run_dir),
           "items": [{key: item[key] for key in ("name", "status", "text", "pending") if key in item}
                     for item in report.get("checks", {}).get("spec", {}).get("items", [])],
           "benches": {}, "samples": {}, "model_parameters": {}, "noise_density": {}, "not_run": []}

    for bench in config["bench"]:
        name = bench["name"]
        kind = "command" if "command" in bench else "deck"
        folder = spec_dir / name
        if not folder.is_dir():
            run["not_run"].append({"bench": name, "reason": f"no folder spec/{name} in the run"})
            continue
        places = sorted(path for path in folder.iterdir() if path.is_dir())
        if not places:
            raise CollectError(f"{folder}: no run folders")
        figures, samples = {}, {}
        for place in places:
            values = {}
            for log in bench_logs(bench):
                values.update(read_log(place / log))
            sample = SAMPLE.match(place.name)
            required_figures(name, place, values)
            if sample:
                samples.setdefault(sample.group(1), {})[sample.group(2)] = values
            else:
                figures[place.name] = values
        run["benches"][name] = {"kind": kind, "cells": bench.get("cell", []), "figures": figures}
        if samples:
            run["samples"][name] = {corner: dict(sorted(found.items(), key=lambda item: int(item[0])))
                                   for corner, found in samples.items()}

        for place in places:
            if name == "noise" and not SAMPLE.match(place.name):
                run["noise_density"][place.name] = read_noise(place / "input_noise.txt")
            if kind == "command" and (place / "model_parameters.json").exists():
                run["model_parameters"].setdefault(name, {})[place.name] = read_parameters(
                    place / "model_parameters.json")
    return report.get("name"), run


def run_folders(paths):
    """The configuration run folders to read, from the folders given.

    A folder that holds the runs (build/signoff) stands for every configuration run in it,
    and a run of the main configuration brings the drawn block's run beside it.
    """
    folders = []
    for path in map(Path, paths):
        if path.name not in CONFIGS and (path / MAIN_CONFIG).is_dir():
            folders += [path / name for name in CONFIGS if (path / name).is_dir()]
        else:
            folders.append(path)
            if path.name == MAIN_CONFIG:
                folders += [path.parent / name for name in CONFIGS
                            if name != MAIN_CONFIG and (path.parent / name).is_dir()]
    unique = []
    for folder in folders:
        if folder.resolve() not in [each.resolve() for each in unique]:
            unique.append(folder)
    return unique


def collect(run_dirs, commit):
    runs = {}
    for run_dir in run_folders(run_dirs):
        if not run_dir.is_dir():
            raise CollectError(f"{run_dir}: run folder missing")
        name = run_dir.name
        if name not in CONFIGS:
            raise CollectError(f"{run_dir}: not a run of {' or '.join(CONFIGS.values())}")
        config = load_config(ROOT / CONFIGS[name])
        reported, run = collect_run(run_dir, config)
        if reported != name:
            raise CollectError(f"{run_dir}: report.json names {reported!r}, not {name!r}")
        run["config"] = CONFIGS[name]
        view = "extracted" if run["views"]["extracted"] else "schematic"
        key = name if name not in runs else f"{name}-{view}"
        if key in runs:
            raise CollectError(f"{run_dir}: a {view} run of {CONFIGS[name]} is given twice")
        runs[key] = run
    if MAIN_CONFIG not in runs:
        raise CollectError(f"no run of {CONFIGS[MAIN_CONFIG]} given")
    return {
        "generated": (f"Generated by benches/datasheet/collect.py from the signoff runs of commit {commit}. "
                      "Remake it with `make datasheet`, never by hand."),
        "commit": commit,
        "left_out": "the per-device noise contributions that .noise prints (inoise_total_*, onoise_total_*)",
        "runs": runs,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the figures of a signoff run for the datasheet.")
    parser.add_argument("runs", nargs="+", type=Path, metavar="RUN_DIR",
                        help="build/signoff, or build/signoff/sinter_pair (with sinter_pair_int1 beside it if present)")
    parser.add_argument("--commit", required=True, help="commit whose CI made the run")
    parser.add_argument("--out", type=Path, default=RECORD)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"not a commit hash: {args.commit}")

    try:
        record = collect(args.runs, args.commit)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    for run in record["runs"].values():
        for missing in run["not_run"]:
            print(f"collect: {run['config']}: {missing['bench']} not run ({missing['reason']})", file=sys.stderr)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
