import math
import re
from pathlib import Path

import numpy as np


def read_wrdata(path, pairs=None):
    """Read an ngspice wrdata file as a list of (scale, value) array pairs.

    Every row must hold the same even number of finite numbers. A complex
    vector (three columns) is refused, so write mag() or real() instead.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric row") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: empty wrdata file")
    columns = len(rows[0])
    if columns % 2:
        raise ValueError(f"{path}: {columns} columns, not scale and value pairs")
    if pairs is not None and columns != 2 * pairs:
        raise ValueError(f"{path}: {columns // 2} vectors, expected {pairs}")

    table = np.array(rows)
    return [(table[:, 2 * k], table[:, 2 * k + 1]) for k in range(columns // 2)]


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                     r"(?:\s+(?:at|from|to|targ|trig)\s*=\s*\S+)*\s*$")


def read_figures(text, names, measures=False):
    """Pick the 'name = value' lines for the given names out of an ngspice log.

    Each name must appear exactly once, since a failed meas leaves no line
    and a repeated one is ambiguous. With measures, a meas line's at=, from=
    and to= fields may follow the value.
    """
    pattern = MEASURE if measures else FIGURE
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ValueError(f"{name} printed more than once")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    return found
