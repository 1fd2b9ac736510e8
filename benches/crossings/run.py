#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.spice_io import read_figures  # noqa: E402

SCRIPT = "benches/crossings/run.py"
TCLK_PERIOD_US = 1e6 / 81.92e6
COUNT_LIMIT = 1023


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    temp_c: int
    vdd: float


CROSSINGS = [
    Crossing("slow_cold_3v6", "ss", "wcs", "wcs", "wcs", -40, 3.6),
    Crossing("fast_hot_3v0", "ff", "bcs", "bcs", "bcs", 85, 3.0),
    Crossing("slow_bcs_rc", "ss", "wcs", "bcs", "bcs", 27, 3.3),
    Crossing("fast_wcs_rc", "ff", "bcs", "wcs", "wcs", 27, 3.3),
]
REFERENCE = "tt"


# BENCHES
@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    figures: tuple
    post: str = None
    reference: bool = False               # also run at tt, for checks against tt


BENCHES = [
    Bench("int1", "benches/int1/ac_fixture.sp", ("gain_a", "gain_dc", "ugf_hz", "beta", "leak_hz"),
          reference=True),
    Bench("int2", "benches/int2/ac_fixture.sp", ("gain_a", "gain_dc", "ugf_hz", "beta", "leak_hz"),
          reference=True),
    Bench("stability", "benches/stability/stability.sp",
          ("beta1", "beta2", "beta_max", "leak1_hz", "leak2_hz", "leak_mean_hz")),
    Bench("comp_trip", "benches/comp/comp_trip.sp",
          ("trip_pos_cm140_mv", "trip_neg_cm140_mv", "trip_pos_cm215_mv", "trip_neg_cm215_mv",
           "trip_error_pct")),
    Bench("comp_delay", "benches/comp/comp_delay.sp",
          ("comp_delay_ns", "logic_delay_ns", "kick_fc", "kick_diff_fc", "supply_ua", "preamp_lag_ns")),
    Bench("comp_offset", "benches/comp/comp_offset.sp", ("trip_pos_mv", "trip_neg_mv")),
    Bench("dac_ron", "benches/dac/dac_ron.sp", ("ron_max_ohm", "leak_open_na", "leak_through_na")),
    Bench("dac_switch", "benches/dac/dac_switch.sp", ("shoot_ns", "spike_ns", "spike_peak_ua")),
    Bench("replica", "benches/replica/replica.sp",
          ("trip_low_us", "trip_high_us", "overdrive_low_mv", "overdrive_high_mv", "idd_off_na",
           "idd_on_ua", "glitch_v")),
    Bench("noise", "benches/noise/noise.sp", ("input_uv",), post="benches/noise/integrate.py"),
    Bench("offset", "benches/offset/offset.sp", ("input_mv", "pair_offset_mv", "gain_dc")),
]
STARTUP = Bench("startup", "benches/startup/startup.sp", ("settle_us", "tail_int1_ua", "tail_int2_ua"),
                post="benches/startup/settle.py")


# CHECKS
@dataclass(frozen=True)
class Check:
    bench: str
    figures: tuple                        # summed when there are several
    source: str
    low: float = None
    high: float = None
    tt_pct: float = None                  # bound on the deviation from tt, in %

    @property
    def label(self):
        return f"{self.bench}: {' + '.join(self.figures)}"

    @property
    def bound(self):
        if self.tt_pct is not None:
            return f"within {self.tt_pct:g}% of tt"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at most {self.high:g}" if self.high is not None else f"at least {self.low:g}"


CHECKS = [
    Check("stability", ("beta_max",), "row leak_beta", high=0.92),
    Check("stability", ("leak_mean_hz",), "budget, leak pole mean", high=3200),
    Check("int1", ("gain_a",), "budget, pair gain A", tt_pct=1.0),
    Check("int2", ("gain_a",), "budget, pair gain A", tt_pct=1.0),
    Check("comp_trip", ("trip_pos_cm140_mv",), "budget, quantizer threshold", low=30, high=50),
    Check("comp_trip", ("trip_pos_cm215_mv",), "budget, quantizer threshold", low=30, high=50),
    Check("comp_trip", ("trip_neg_cm140_mv",), "budget, quantizer threshold", low=-50, high=-30),
    Check("comp_trip", ("trip_neg_cm215_mv",), "budget, quantizer threshold", low=-50, high=-30),
    Check("comp_delay", ("comp_delay_ns", "logic_delay_ns"),
          "budget, excess loop delay (comparator and decode only)", high=20),
    Check("dac_ron", ("ron_max_ohm",), "budget, 0.3% of Rd1 (100 kohm)", high=300),
    Check("replica", ("trip_low_us",), "count below the 10-bit limit",
          high=COUNT_LIMIT * TCLK_PERIOD_US),
    Check("replica", ("trip_high_us",), "count below the 10-bit limit",
          high=COUNT_LIMIT * TCLK_PERIOD_US),
    Check("noise", ("input_uv",), "row noise", high=20),
    Check("startup", ("settle_us",), "row startup", high=20),
]


def check_value(check, figures, reference=None):
    """Value of a check and whether it meets its bound.

    figures and reference map figure names to numbers. A missing figure or a
    missing tt reference raises KeyError, so that the check reads as not run.
    """
    value = sum(figures[name] for name in check.figures)
    if check.tt_pct is not None:
        if reference is None:
            raise KeyError(f"{check.label} has no tt reference")
        base = sum(reference[name] for name in check.figures)
        if base == 0:
            raise ValueError(f"{check.label} has a zero tt reference")
        value = 100.0 * (value - base) / abs(base)
        return value, abs(value) <= check.tt_pct
    met = True
    if check.low is not None:
        met = met and value >= check.low
    if check.high is not None:
        met = met and value <= check.high
    return value, met


# RUNS
HAZARD = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def log_errors(text):
    return [line.strip() for line in text.splitlines() if HAZARD.search(line)]


@dataclass
class Result:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    seconds: float = 0.0


def run_one(bench, corner, run_root):
    run_dir = run_root / f"{bench.name}-{corner}"
    result = Result(bench.name, corner)
    start = time.monotonic()
    done = subprocess.run([str(ROOT / "benches" / "hand_run"), str(ROOT / bench.deck), corner, str(run_dir)],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    result.seconds = time.monotonic() - start
    log = run_dir / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        result.errors.append(f"ngspice failed (exit {done.returncode})")
    result.errors.extend(log_errors(text))

    if bench.post and done.returncode == 0:
        post = subprocess.run([sys.executable, str(ROOT / bench.post), str(run_dir)], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if post.returncode != 0:
            result.errors.append(f"{bench.post} failed: {post.stdout.strip().splitlines()[-1:]}")
        text += "\n" + post.stdout

    for name in bench.figures:
        try:
            result.figures.update(read_figures(text, [name]))
        except ValueError as error:
            result.errors.append(str(error))
    return result


# REPORT
def number(value):
    return f"{value:.4g}"


def corner_table(crossings):
    lines = ["| Corner | MOS | HBT | rppd | cap_cmim | Temperature (C) | VDDA (V) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for cross in crossings:
        lines.append(f"| {cross.name} | {cross.mos} | {cross.hbt} | {cross.res} | {cross.cap} "
                     f"| {cross.temp_c} | {cross.vdd:.1f} |")
    return lines


def report(results, benches, crossings, startup_note):
    corners = [cross.name for cross in crossings]
    found = {(result.bench, result.corner): result for result in results}
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `make crossings` (`{SCRIPT}`) from one hand run of each block deck.",
        "Every figure is from a schematic simulation of the blocks in `spice/`, one run of each block",
        "deck at each crossing corner with one ngspice thread. Rerun the script rather than edit it.",
        "",
        "## Corners",
        "",
        *corner_table(crossings),
        "",
        "The slow crossing at 3.6 V keeps rppd and cap_cmim at wcs, as slow_cold does, and the fast",
        "crossing at 3.0 V keeps them at bcs, as fast_hot does. The two crossings at 27 C set the",
        "passives against the transistors.",
        "",
        "## Checks",
        "",
        "| Check | Bound | Source | " + " | ".join(corners) + " |",
        "| --- | --- | --- | " + " | ".join("---" for _ in corners) + " |",
    ]

    misses = []
    bench_names = {bench.name for bench in benches}
    for check in CHECKS:
        if check.bench not in bench_names:
            continue
        cells = []
        for corner in corners:
            result = found.get((check.bench, corner))
            reference = found.get((check.bench, REFERENCE))
            try:
                value, met = check_value(check, result.figures,
                                         reference.figures if reference else None)
            except (KeyError, ValueError, TypeError, AttributeError):
                cells.append("not measured")
                misses.append(f"{check.label} at {corner} was not measured.")
                continue
            unit = "%" if check.tt_pct is not None else ""
            cells.append(f"{number(value)}{unit}" + ("" if met else " **missed**"))
            if not met:
                misses.append(f"{check.label} at {corner} is {number(value)}{unit}, "
                              f"against {check.bound} ({check.source}).")
        lines.append(f"| {check.label} | {check.bound} | {check.source} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses and failures", ""]
    failures = [f"`{result.bench}` at {result.corner}: {'; '.join(result.errors)}"
                for result in results if result.errors]
    if misses or failures:
        lines += [f"- {item}" for item in misses + failures]
    else:
        lines.append("Every check above is met and every run finished without an error.")

    lines += ["", "## Figures", ""]
    for bench in benches:
        columns = ([REFERENCE] if bench.reference else []) + corners
        lines += [f"### {bench.name} (`{bench.deck}`)", "",
                  "| Figure | " + " | ".join(columns) + " |",
                  "| --- | " + " | ".join("---" for _ in columns) + " |"]
        for name in bench.figures:
            cells = []
            for corner in columns:
                result = found.get((bench.name, corner))
                cells.append(number(result.figures[name]) if result and name in result.figures else "none")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        times = [f"{found[(bench.name, corner)].seconds:.0f}" if (bench.name, corner) in found else "none"
                 for corner in columns]
        lines += ["| run time (s) | " + " | ".join(times) + " |", ""]

    lines += [
        "## Not run",
        "",
        "- `dc` and `overload` are whole-modulator transients of 576 and 768 clocks and are not run here.",
        f"- {startup_note}",
        "- `trim` is a procedure on the int1 fixture and the replica, and both of those run here.",
        "- `offset` and `comp_offset` run without mismatch, so they give the systematic part only.",
        "  Their rows are sigmas over fixed-seed samples at tt.",
        "",
    ]
    return "\n".join(lines)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's short decks at the crossing corners.")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "hand" / "crossings",
                        help="run folder, one subfolder a run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--startup", action="store_true",
                        help="also run the 60 us start-up transient at each crossing")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")

    for cross in CROSSINGS:
        if not (ROOT / "benches" / "corners" / f"{cross.name}.inc").is_file():
            print(f"crossings: no corner file for {cross.name}", file=sys.stderr)
            return 1
    benches = BENCHES + ([STARTUP] if args.startup else [])
    jobs = [(bench, cross.name) for bench in benches for cross in CROSSINGS]
    jobs += [(bench, REFERENCE) for bench in benches if bench.reference]

    run_root = args.dir.resolve()
    run_root.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], run_root), jobs))

    if args.startup:
        startup_note = "`startup` runs at each crossing, as listed above."
    else:
        startup_note = ("`startup` is a 60 us whole-modulator transient that takes over 5 minutes "
                        "a run at the cold corners, so it is not run here.")
    text = report(results, benches, CROSSINGS, startup_note)
    args.out.write_text(text)
    print(f"crossings: wrote {args.out}")

    failed = [result for result in results if result.errors]
    missed = "**missed**" in text or "not measured" in text
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
