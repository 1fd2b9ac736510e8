#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "sp_trim_timer.sv"
BENCHES = {"timer_tb": HERE / "timer_tb.sv", "timer_reset_tb": HERE / "timer_reset_tb.sv"}
OUTPUT_BITS = 11                                  # count[9:0] and done
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")


class BenchError(Exception):
    pass


# LOG PARSING
def read_count(text, name):
    values = [match.group(2).strip() for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if not values:
        raise BenchError(f"no '{name} = ' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = ' lines")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulator_errors(text):
    return [line for line in text.splitlines() if line.startswith(("ERROR:", "FATAL:"))]


def parse_bench(text):
    errors = simulator_errors(text)
    if errors:
        raise BenchError(f"simulator error: {errors[0]}")
    cases = read_count(text, "cases")
    failures = read_count(text, "failures")
    listed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if cases == 0:
        raise BenchError("no case was run")
    if failures > cases:
        raise BenchError(f"{failures} failures in {cases} cases")
    if listed != failures:
        raise BenchError(f"failures = {failures}, but {listed} FAIL lines")
    return {"cases": cases, "failures": failures}


def parse_reset(text):
    errors = simulator_errors(text)
    if errors:
        raise BenchError(f"simulator error: {errors[0]}")
    unknown = read_count(text, "unknown_outputs")
    listed = sum(line.startswith("unknown after reset:") for line in text.splitlines())
    if unknown > OUTPUT_BITS:
        raise BenchError(f"{unknown} unknown outputs of {OUTPUT_BITS}")
    if listed != unknown:
        raise BenchError(f"unknown_outputs = {unknown}, but {listed} bits listed")
    return {"unknown_outputs": unknown}


# RUN FOLDER
def run_folder(given):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(given) if given else ROOT / "build" / "logic"
    folder = folder.resolve()
    # Keep compiled benches and logs out of the sources
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise BenchError(f"run folder {folder} lies in the source tree; use build/ or /tmp")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ICARUS
def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)}: exit {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(top, source, folder):
    for path in (RTL, source):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    compiled = f"{top}.vvp"
    text = run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", compiled,
                     str(RTL), str(source)],
                    folder, f"{top}.compile.log")
    # Icarus compiles some unsupported constructs to something else and says only "sorry"
    unsupported = [line for line in text.splitlines() if "sorry:" in line]
    if unsupported:
        raise BenchError(f"iverilog: {unsupported[0]}")
    return run_tool(["vvp", "-n", compiled], folder, f"{top}.log")


def main():
    parser = argparse.ArgumentParser(description="Trim timer testbench and reset test in Icarus")
    parser.add_argument("--dir", help="run folder outside signoff (default build/logic)")
    args = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        folder = run_folder(args.dir)
        bench_log = simulate("timer_tb", BENCHES["timer_tb"], folder)
        figures = parse_bench(bench_log)
        reset_log = simulate("timer_reset_tb", BENCHES["timer_reset_tb"], folder)
        figures.update(parse_reset(reset_log))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in bench_log.splitlines() + reset_log.splitlines():
        if line.startswith(("FAIL ", "unknown after reset:")):
            print(line)
    for name in ("cases", "failures", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
