import math
import re

# Lines of ngspice's 'rusage all' that the cost figures need
STATISTICS = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
}

LINE = re.compile(r"^\s*([A-Za-z ]+?)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


def read_statistics(text):
    """Transient statistics from an ngspice log with 'rusage all'.

    Each needed line must appear exactly once. A second transient in the same
    log would make the figures ambiguous.
    """
    wanted = {label: key for key, label in STATISTICS.items()}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        key = wanted[match.group(1)]
        if key in found:
            raise ValueError(f"'{match.group(1)}' printed more than once")
        found[key] = float(match.group(2))
    missing = [STATISTICS[key] for key in STATISTICS if key not in found]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    return found


def cost(cpu_s, simulated_s, accepted, iterations, period_s):
    """CPU seconds per simulated microsecond, time points per clock and iterations per point."""
    values = (cpu_s, simulated_s, accepted, iterations, period_s)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"bad input {values!r}")
    if simulated_s <= 0 or period_s <= 0 or accepted <= 0 or cpu_s <= 0 or iterations < accepted:
        raise ValueError(f"impossible run: {values!r}")
    clocks = simulated_s / period_s
    return {
        "cpu_s_per_us": cpu_s / (simulated_s * 1e6),
        "points_per_clock": accepted / clocks,
        "iterations_per_clock": iterations / clocks,
        "iterations_per_point": iterations / accepted,
    }
