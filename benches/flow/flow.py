#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "flow"
DESIGN = "sp_trim_timer"
PLATFORM = "ihp-sg13g2"
CORES = 2
SOURCES = [HERE / "config.mk", HERE / f"{DESIGN}.sdc", HERE / "tracks.tcl", HERE / "fastroute.tcl",
           HERE / "post_cts.tcl", ROOT / "rtl" / f"{DESIGN}.sv"]
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", 0.89),
}


class FlowError(Exception):
    pass


# REPORT PARSERS
def route_violations(text):
    # The antenna keys appear twice, once for each check_antennas run. json keeps
    # the last, which is the check after the final routing pass.
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}")
    values = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        values.append(value)
    return tuple(values)


def is_density_rule(description):
    text = description.lower()
    return "density" in text or "coverage ratio" in text


def layout_violations(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report unreadable: {error}")
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowError("KLayout report has no categories or items")
    rules = {rule.findtext("name"): rule.findtext("description") or "" for rule in categories.iter("category")}
    shapes = density = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise FlowError(f"KLayout item of unknown rule {name!r}")
        try:
            count = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise FlowError(f"KLayout item of {name} has no count")
        if is_density_rule(rules[name]):
            density += count
        else:
            shapes += count
    return shapes, density


def worst_slack(text, check):
    found = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single worst {check} slack in the timing log")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst {check} slack is {found[0]!r}")
    if not math.isfinite(value):
        raise FlowError(f"worst {check} slack is {found[0]}: no path is timed")
    return value


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# RUN
def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}")


def flow(run_dir):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    design_dir = run_dir / "design"
    work = run_dir / "orfs"
    for folder in (design_dir, work):
        shutil.rmtree(folder, ignore_errors=True)
    design_dir.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, design_dir)

    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={design_dir / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish", "drc"], run_dir / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # VIOLATIONS
    # Summed: the detailed router's DRC count, the antenna nets of check_antennas
    # after routing, and the kit's KLayout deck (make drc) on the final GDS. The
    # deck's global density and 800 um coverage rules are left out, because the
    # block's metal and active fill is added with the chip's.
    route_drc, antenna = route_violations(read(logs / "5_2_route.json"))
    shapes, density = layout_violations(read(reports / "6_drc.lyrdb"))

    # SLACK
    slack = {}
    platform_dir = flow_home / "platforms" / PLATFORM
    for corner, (liberty, check, rc_factor) in CORNERS.items():
        env = dict(os.environ, TIMER_LIB=str(platform_dir / "lib" / liberty),
                   TIMER_ODB=str(results / "6_final.odb"), TIMER_SDC=str(design_dir / f"{DESIGN}.sdc"),
                   TIMER_RCX=str(platform_dir / "rcx_patterns.rules"), TIMER_RC=str(rc_factor),
                   TIMER_SPEF=str(run_dir / f"{DESIGN}_{corner}.spef"), TIMER_CHECK=check)
        for name in ("TIMER_LIB", "TIMER_ODB", "TIMER_RCX"):
            read(Path(env[name]))
        log = run_dir / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "slack.tcl")], log, env)
        slack[check] = worst_slack(read(log), check)

    print(f"violations = {route_drc + antenna + shapes}")
    print(f"setup_slack_ns = {slack['max']:.4f}")
    print(f"hold_slack_ns = {slack['min']:.4f}")
    print(f"route DRC {route_drc}, antenna nets {antenna}, KLayout shape rules {shapes}, "
          f"chip-level density items not summed {density}", file=sys.stderr)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    start = time.time()
    try:
        flow(run_dir)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow CPU {(usage.ru_utime + usage.ru_stime) / 60:.2f} min, "
              f"wall {(time.time() - start) / 60:.2f} min", file=sys.stderr)


if __name__ == "__main__":
    main()
