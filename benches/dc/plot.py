import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bitstream import sample_codes
from measure.spice_io import read_figures, read_wrdata

FIRST_EDGE_S = 11e-9
PERIOD_S = 781.25e-9

parser = argparse.ArgumentParser()
parser.add_argument("run", type=Path)
parser.add_argument("image", type=Path)
parser.add_argument("--clocks", type=int, default=576)
parser.add_argument("--settle", type=int, default=64, help="first clock of the mean in the title")
args = parser.parse_args()
run, image, clocks, settle = args.run, args.image, args.clocks, args.settle
if not 0 <= settle < clocks:
    sys.exit(f"settle {settle} outside the {clocks} clocks plotted")
vdd = read_figures((run / "run.log").read_text(), ["vdd_v"])["vdd_v"]
(time, up), (_, dn) = read_wrdata(run / "codes.txt", pairs=2)
codes = sample_codes(time, up, dn, FIRST_EDGE_S, PERIOD_S, clocks, vdd / 2)
(time_y, y1), (_, y2) = read_wrdata(run / "integrators.txt", pairs=2)

figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
clock_us = (FIRST_EDGE_S + np.arange(clocks) * PERIOD_S) * 1e6
axes[0].step(clock_us, codes, where="post", lw=0.8)
axes[0].set_ylabel("code")
axes[0].set_yticks([-1, 0, 1])
axes[1].plot(time_y * 1e6, y1 * 1e3, lw=0.6)
axes[1].set_ylabel("y1' (mV)")
axes[2].plot(time_y * 1e6, y2 * 1e3, lw=0.6)
axes[2].axhline(40, color="gray", lw=0.5, ls="--")
axes[2].axhline(-40, color="gray", lw=0.5, ls="--")
axes[2].set_ylabel("y2' (mV)")
axes[2].set_xlabel("time (us)")
for axis in axes:
    axis.axvline(clock_us[settle], color="gray", lw=0.5)
axes[0].set_title("Transistor modulator at tt, +0.25 FS, mean of clocks %d to %d = %.4f"
                  % (settle, clocks - 1, codes[settle:].mean()),
                  fontsize=9)
figure.tight_layout()
image.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(image, dpi=90)
print(f"wrote {image}")
