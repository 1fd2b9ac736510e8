#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.spice_io import read_figures, read_wrdata  # noqa: E402
from measure.trim import (  # noqa: E402
    COUNT_BITS, COUNT_LIMIT, REPLICA_DESIGN_COUNT, TCLK_HZ, averaged_count, count_from_levels,
    error_pct, pick_code, predicted_ugf_ratio, prediction_error_pct, worst_residual_pct, x1_wiring_pf)
from measure.ugf import unity_gain_hz  # noqa: E402
from model.loop import INT1_UGF_HZ, TRIM_DESIGN_CODE  # noqa: E402

HERE = Path(__file__).resolve().parent
FIXTURE = ROOT / "benches" / "int1" / "ac_fixture.sp"
TIMER_RTL = ROOT / "rtl" / "sp_trim_timer.sv"
TIMER_VVP = "sp_trim_timer.vvp"
TEMP_C = 27
DRIFT_TEMPS_C = (-40, 85)


class BenchError(Exception):
    pass


# RUN SET-UP
def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    return text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")


def hand_setup(corner, run_dir):
    """Header and netlist for a run outside signoff, as benches/hand_run makes them."""
    corner_file = ROOT / "benches" / "corners" / f"{corner}.inc"
    if not corner_file.is_file():
        raise BenchError(f"no corner file {corner_file}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    run_dir.mkdir(parents=True, exist_ok=True)

    header = run_dir / "header.inc"
    header.write_text(corner_file.read_text().replace("$PDK_ROOT", pdk_root)
                      + f".option seed={os.environ.get('SEED', '1')} method=gear rshunt=1e12\n")
    netlist = run_dir / "netlist.inc"
    netlist.write_text("".join(f".include {path}\n" for path in sorted((ROOT / "spice").glob("*.spice"))))
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    return header, netlist


def signoff_setup():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; outside signoff use --hand CORNER")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    # The kit's models are OSDI modules that ngspice loads from .spiceinit
    if not (run_dir / ".spiceinit").exists():
        (run_dir / ".spiceinit").write_text(spiceinit_text())
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), run_dir


# NGSPICE
def run_deck(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    hazards = ["timestep too small", "simulation(s) aborted", "singular matrix",
               "no such vector", "could not find",
               "unable to open input file", "mismatched xspice/co-simulator"]
    # The first Newton step of the operating point can meet a singular matrix at the
    # inner nodes of the extracted resistor chains and the npn13G2 substrate nodes, and
    # ngspice recovers by gmin stepping. Only a completed recovery is let pass.
    if "dynamic gmin stepping completed" in result.stdout.lower():
        hazards.remove("singular matrix")
    for hazard in hazards:
        if hazard in result.stdout.lower():
            raise BenchError(f"{deck.name}: '{hazard}' in {log}")
    return result.stdout


# TIMER LOGIC
def compile_timer(run_dir):
    """Compile the trim timer for d_cosim into the run folder."""
    if not TIMER_RTL.is_file():
        raise BenchError(f"{TIMER_RTL} is missing")
    # The RTL carries no `timescale, and Icarus would default to 1 s steps
    commands = run_dir / "sp_trim_timer.cf"
    commands.write_text(f"+timescale+1ns/1ps\n{TIMER_RTL}\n")
    vvp = run_dir / TIMER_VVP
    vvp.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-c", str(commands)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog not found") from None
    if result.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed on {TIMER_RTL}:\n{result.stdout}")


# REPLICA COUNT THROUGH THE TIMER
def logic_count(log):
    """COUNT as the timer holds it once DONE is high, from the count deck's log."""
    names = ["vddd_v", "done_v"] + [f"count_bit{bit}_v" for bit in range(COUNT_BITS)]
    figures = read_figures(log, names)
    vddd_v = figures["vddd_v"]
    if abs(figures["done_v"] - vddd_v) > 0.2 * vddd_v:
        raise ValueError(f"DONE at {figures['done_v']:.3f} V, not high, when COUNT was read")
    return count_from_levels([figures[f"count_bit{bit}_v"] for bit in range(COUNT_BITS)], vddd_v)


PAUSE_AT_DONE = re.compile(r"condition met: stop +when v\(done\) > 0\.5\n"
                           r"doanalyses: too many iterations without convergence\n")


def check_convergence(log):
    """Refuse a count run that failed to converge anywhere but at its pause.

    ngspice 45 reports the count deck's pause at DONE as a convergence failure.
    The same deck run through without the pause gives the same DONE time and
    count, so only the report that directly follows that pause is let pass.
    """
    if "without convergence" in PAUSE_AT_DONE.sub("", log.lower()):
        raise ValueError("count run did not converge")


REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
REVERSAL_LIMIT_S = 100e-12


def time_reversal_s(log):
    """Largest step back of the analog time behind Icarus in a d_cosim log, in s.

    ivlng reports it when the analog solver rejects a step after Icarus has
    advanced, and Icarus keeps its later time. An input edge inside that window
    reaches the timer late and can pass at most one clock edge, which moves the
    count by one, as a synchroniser can. Over 100 ps (0.8 % of a TCLK period) the
    run fails, so that such a slip stays rare.
    """
    worst = 0.0
    for line in log.splitlines():
        if "time reversal" not in line:
            continue
        match = REVERSAL.search(line)
        if not match:
            raise ValueError(f"time reversal line not understood: {line.strip()!r}")
        logic_s, analog_s = (float(value) for value in match.groups())
        if not (math.isfinite(logic_s) and math.isfinite(analog_s)):
            raise ValueError(f"time reversal line not understood: {line.strip()!r}")
        worst = max(worst, logic_s - analog_s)
    if worst > REVERSAL_LIMIT_S:
        raise ValueError(f"d_cosim time reversal of {worst * 1e12:.1f} ps, over {REVERSAL_LIMIT_S * 1e12:.0f} ps")
    return worst


def replica_count(run_dir, header, netlist, swap):
    """Trip time and the timer's count of one run with the given swap."""
    compile_timer(run_dir)
    text = (HERE / "count.sp").read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    text = text.replace("@SWAP@", str(swap))
    log = run_deck(run_dir, f"count_swap{swap}", text)

    read_figures(log, ["start_s"])
    try:
        trip_s = read_figures(log, ["trip_s"])["trip_s"]
    except ValueError:
        trip_s = math.inf                       # the replica never tripped
    check_convergence(log)
    time_reversal_s(log)
    return trip_s, logic_count(log)


# Both ends of the count pass the same shifter and synchroniser, so the timer's count
# lies within a period of the replica's trip time at the pins. More than two counts
# apart means that one end is delayed alone (a shifter or synchroniser fault).
COUNT_AGAINST_TRIP_LIMIT = 2.0


def count_against_trip(count, trip_s):
    """Timer count less the trip time in TCLK periods; refuses a gap over the limit."""
    if not math.isfinite(trip_s):
        if count != COUNT_LIMIT:
            raise ValueError(f"count {count} from a replica that never tripped")
        return 0.0
    gap = count - trip_s * TCLK_HZ
    if abs(gap) > COUNT_AGAINST_TRIP_LIMIT:
        raise ValueError(f"count {count} is {gap:+.2f} periods from the trip time {trip_s * 1e6:.4f} us")
    return gap


# INT1 UNITY-GAIN FREQUENCY
def ac_deck(fixture_text, header, netlist, code, table, temp_c=TEMP_C):
    lines = fixture_text.splitlines()
    body = "\n".join(lines[1:])
    netlist_part, separator, control = body.partition(".control")
    if not separator:
        raise BenchError(f"{FIXTURE}: no control block")

    # CODE PINS
    netlist_part = re.sub(r"(?m)^\* CODE \d+\s*$", f"* CODE {code}", netlist_part)
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        netlist_part, found = re.subn(rf"(?im)^(VT{bit}\s+t{bit}\s+0)\s+.*$",
                                      rf"\g<1> {level}", netlist_part)
        if found != 1:
            raise BenchError(f"{FIXTURE}: expected one source VT{bit} on t{bit}")

    transfer = re.search(r"(?m)^\s*let\s+h\s*=\s*(.+)$", control)
    if not transfer:
        raise BenchError(f"{FIXTURE}: no 'let h = ...' transfer in its control block")
    pair_gain = re.search(r"(?m)^\s*let\s+a\s*=\s*(.+)$", control)
    gain_lines = [f"let a = {pair_gain.group(1).strip()}", "let amag = mag(a)",
                  "meas ac gain_a_at_1k find amag at=1k", "let pair_gain = gain_a_at_1k",
                  "print pair_gain"] if pair_gain else []

    text = "\n".join([
        f"Int1 unity-gain frequency at code {code}, {temp_c} C",
        f".include {header}",
        f".include {netlist}",
        netlist_part.rstrip(),
        "",
        ".control",
        "set num_threads=1",
        f"option temp={temp_c}",
        "ac dec 50 1k 1meg",
        f"let h = {transfer.group(1).strip()}",
        "let hmag = mag(h)",
        f"wrdata {table} hmag",
        *gain_lines,
        ".endc",
        ".end",
        "",
    ])
    return text, bool(gain_lines)


def temp_label(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def int1_ugf_hz(run_dir, header, netlist, code, temp_c=TEMP_C):
    if not FIXTURE.is_file():
        raise BenchError(f"{FIXTURE} is missing, so the unity-gain frequency cannot be measured")
    name = f"int1_code{code}" if temp_c == TEMP_C else f"int1_code{code}_{temp_label(temp_c)}"
    table = run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    text, has_gain = ac_deck(FIXTURE.read_text(), header, netlist, code, table.name, temp_c)
    log = run_deck(run_dir, name, text)
    ((frequency, magnitude),) = read_wrdata(table, pairs=1)
    pair_gain = read_figures(log, ["pair_gain"])["pair_gain"] if has_gain else None
    return unity_gain_hz(frequency, magnitude), pair_gain


# PROCEDURE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the first integrator at one corner, at 27 C.")
    parser.add_argument("--hand", metavar="CORNER",
                        help="run outside signoff with benches/corners/CORNER.inc and spice/*.spice")
    parser.add_argument("--dir", type=Path, help="run folder for --hand (default /tmp/sinter_trim_CORNER)")
    args = parser.parse_args(argv)

    try:
        if args.hand:
            run_dir = (args.dir or Path(f"/tmp/sinter_trim_{args.hand}")).resolve()
            header, netlist = hand_setup(args.hand, run_dir)
        else:
            if args.dir:
                raise BenchError("--dir goes with --hand")
            header, netlist, run_dir = signoff_setup()

        trip_low_s, count_low = replica_count(run_dir, header, netlist, 0)
        trip_high_s, count_high = replica_count(run_dir, header, netlist, 1)
        for name, trip_s in (("trip_low_us", trip_low_s), ("trip_high_us", trip_high_s)):
            if math.isfinite(trip_s):
                print(f"{name} = {trip_s * 1e6:.4f}")
        print(f"count_low = {count_low}")
        print(f"count_high = {count_high}")
        for name, trip_s, logic in (("low", trip_low_s, count_low), ("high", trip_high_s, count_high)):
            print(f"count_{name}_against_trip = {count_against_trip(logic, trip_s):+.2f}")
        count = averaged_count(count_low, count_high)
        print(f"count = {count:g}")

        wiring_pf = x1_wiring_pf(netlist)
        print(f"x1_wiring_pf = {wiring_pf:.4f}")
        code = pick_code(count, wiring_pf=wiring_pf)
        print(f"code = {code}")
        print(f"predicted_error_signed_pct = {100 * (predicted_ugf_ratio(count, code, wiring_pf=wiring_pf) - 1):.3f}")

        ugf_hz, pair_gain = int1_ugf_hz(run_dir, header, netlist, code)
        untrimmed_hz, _ = int1_ugf_hz(run_dir, header, netlist, TRIM_DESIGN_CODE)
        signed = error_pct(ugf_hz, INT1_UGF_HZ)
        print(f"ugf_hz = {ugf_hz:.1f}")
        print(f"untrimmed_ugf_hz = {untrimmed_hz:.1f}")
        if pair_gain is not None:
            print(f"pair_gain = {pair_gain:.4f}")
        print(f"ugf_error_signed_pct = {signed:.3f}")
        print(f"ugf_error_pct = {abs(signed):.3f}")
        print(f"untrimmed_error_signed_pct = {error_pct(untrimmed_hz, INT1_UGF_HZ):.3f}")
        print(f"design_count = {REPLICA_DESIGN_COUNT:g}")

        # MARGIN AT THE PICKED CODE
        prediction = prediction_error_pct(ugf_hz, count, code, INT1_UGF_HZ, wiring_pf=wiring_pf)
        print(f"prediction_error_signed_pct = {prediction:.3f}")
        print(f"prediction_error_pct = {abs(prediction):.3f}")
        print(f"worst_residual_pct = {worst_residual_pct(code, prediction, wiring_pf):.3f}")

        # DRIFT WITH THE CODE PICKED AT 27 C
        for temp_c in DRIFT_TEMPS_C:
            drift_hz, _ = int1_ugf_hz(run_dir, header, netlist, code, temp_c)
            print(f"ugf_{temp_label(temp_c)}_hz = {drift_hz:.1f}")
            print(f"ugf_{temp_label(temp_c)}_error_pct = {error_pct(drift_hz, INT1_UGF_HZ):.3f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
