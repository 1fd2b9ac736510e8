import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bitstream import codes_from_run
from measure.spice_io import read_figures, read_wrdata

FIRST_EDGE_S = 11e-9
PERIOD_S = 781.25e-9
OVERLOAD_CLOCKS = 128
WINDOW_FROM = 256
CLOCKS = 768

parser = argparse.ArgumentParser(description="Codes and integrator outputs of a converter run.")
parser.add_argument("run", type=Path, help="run folder with converter.log, codes.txt and integrators.txt")
parser.add_argument("image", type=Path)
parser.add_argument("--corner", default="tt")
args = parser.parse_args()

log = args.run / "converter.log"
if not log.is_file():
    sys.exit(f"{log}: no converter log")
vdd = read_figures(log.read_text(), ["vdd_v"])["vdd_v"]
codes = codes_from_run(args.run / "codes.txt", FIRST_EDGE_S, PERIOD_S, CLOCKS, vdd)
(time_y, y1), (_, y2) = read_wrdata(args.run / "integrators.txt", pairs=2)

figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
clock_us = (FIRST_EDGE_S + np.arange(CLOCKS) * PERIOD_S) * 1e6
axes[0].step(clock_us, codes, where="post", lw=0.6)
axes[0].set_ylabel("code")
axes[0].set_yticks([-1, 0, 1])
axes[1].plot(time_y * 1e6, y1 * 1e3, lw=0.5)
axes[1].set_ylabel("y1' (mV)")
axes[2].plot(time_y * 1e6, y2 * 1e3, lw=0.5)
axes[2].axhline(40, color="gray", lw=0.5, ls="--")
axes[2].axhline(-40, color="gray", lw=0.5, ls="--")
axes[2].set_ylabel("y2' (mV)")
axes[2].set_xlabel("time (us)")
for axis in axes:
    axis.axvline(clock_us[OVERLOAD_CLOCKS], color="gray", lw=0.5)
    axis.axvline(clock_us[WINDOW_FROM], color="gray", lw=0.5)
axes[0].set_title("Converter at %s, extracted first integrator: -1.25 FS, then +0.25 FS, mean of clocks %d to %d = %.4f"
                  % (args.corner, WINDOW_FROM, CLOCKS - 1, codes[WINDOW_FROM:].mean()), fontsize=8)
figure.tight_layout()
args.image.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(args.image, dpi=90)
print(f"wrote {args.image}")
