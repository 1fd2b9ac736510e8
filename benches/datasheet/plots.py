import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))

from analysis import dc_transfer, sndr_against_amplitude
from model.figures import TONE_DBFS, TONE_HZ, TONE_POINTS, TONE_SETTLE, tone_input
from model.loop import BAND_HZ, FS_HZ
from model.modulator import Modulator
from model.parameters import validate
from model.spectrum import coherent_tone, tone_record

RECORD = ROOT / "doc" / "data" / "ci_record.json"
SWEEPS = ROOT / "doc" / "sweeps.md"
PLOTS = ROOT / "doc" / "plots"
SCRIPT = "benches/datasheet/plots.py"

# This script makes these files
SPECTRUM_PNG = "datasheet_spectrum.png"
AMPLITUDE_PNG = "datasheet_sndr_amplitude.png"
TRANSFER_PNG = "datasheet_dc_transfer.png"
TRIM_PNG = "datasheet_trim.png"
NOISE_PNG = "datasheet_noise.png"

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
AMPLITUDES_DBFS = tuple(range(-80, 1, 5))
TRANSFER_FS = tuple(np.round(np.linspace(-1, 1, 41), 3))
TRANSFER_SETTLE = 256
TRANSFER_WINDOW = 4096
SNDR_LIMIT_DB = 64.0
TRIM_LIMIT_PCT = 3.0
SNDR_MATCH_DB = 0.01
CONVERTER_INPUT_FS = 0.25     # as in converter.sp
CONVERTER_OFFSETS_FS = {"tt": 0.0, "slow_cold": -0.02, "fast_hot": 0.02}


class PlotError(Exception):
    pass


# RECORD
def main_run(record):
    return record["runs"]["sinter_pair"]


def run_view(run):
    return "extracted" if run["views"]["extracted"] else "schematic"


def run_label(name, run):
    if not run["views"]["extracted"]:
        return f"schematic ({name})"
    cells = ", ".join(run["views"]["extracted"])
    rest = ", other blocks schematic" if run["views"]["schematic"] else ""
    return f"extracted {cells}{rest} ({name})"


def worst_corner(record):
    """Corner of the lowest model SNDR, with its parameters and printed SNDR."""
    run = main_run(record)
    figures = run["benches"].get("model", {}).get("figures", {})
    parameters = run["model_parameters"].get("model", {})
    found = [(values["sndr_db"], corner) for corner, values in figures.items()
             if "sndr_db" in values and corner in parameters]
    if not found:
        raise PlotError("the record holds no model bench with its SNDR and parameters")
    sndr, corner = min(found)
    return corner, validate(parameters[corner]), sndr


def transistor_dc_points(text):
    """(input, transistor mean) of the DC transfer table on transistors in the sweeps record."""
    section = re.search(r"^## DC transfer on transistors at tt\n(.*?)(?=^## )", text, re.M | re.S)
    if not section:
        raise PlotError(f"{SWEEPS}: no section on the DC transfer on transistors")
    points = []
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 4 or not re.fullmatch(r"[-+]\d\.\d+", cells[0]):
            continue
        points.append((float(cells[0]), float(cells[2])))
    if not points:
        raise PlotError(f"{SWEEPS}: the DC transfer table on transistors has no rows")
    return points


def converter_points(record):
    """(corner, 512-clock mean code) of the converter bench of the main run."""
    figures = main_run(record)["benches"].get("converter", {}).get("figures", {})
    points = [(corner, figures[corner]["mean_code"]) for corner in CORNERS
              if "mean_code" in figures.get(corner, {})]
    if not points:
        raise PlotError("the record holds no converter bench with its mean code")
    return points


# FIGURES
def footer(figure, commit, source):
    figure.text(0.995, 0.005, f"{SCRIPT}, signoff run of commit {commit}, {source}", fontsize=6,
                ha="right", va="bottom", color="gray")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_spectrum(params, corner, printed_sndr, commit, path):
    modulator = Modulator(params, seed=1)
    tone = coherent_tone(TONE_HZ, TONE_POINTS)
    codes, _ = modulator.run(tone_input(modulator.full_scale, tone, TONE_DBFS), TONE_SETTLE + TONE_POINTS)
    codes = codes[TONE_SETTLE:]
    record = tone_record(codes, tone)
    if abs(record.sndr_db - printed_sndr) > SNDR_MATCH_DB:
        raise PlotError(f"model at {corner} gives {record.sndr_db:.2f} dB, the run printed {printed_sndr:.2f} dB")

    window = np.hanning(len(codes))
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    full = (np.sum(window) / 2) ** 2
    frequency = np.fft.rfftfreq(len(codes), 1 / FS_HZ)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / full + 1e-20), lw=0.5)
    axis.axvline(BAND_HZ, color="gray", lw=0.5, ls="--")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.set_title(f"Model at {corner}, {tone:.1f} Hz at {TONE_DBFS:g} dBFS, {TONE_POINTS} clocks, "
                   f"code {params['trim']['code']}, SNDR {record.sndr_db:.2f} dB", fontsize=8)
    axis.grid(lw=0.3)
    footer(figure, commit, f"model parameters of {corner}")
    save(figure, path)


def plot_amplitude(params, corner, commit, path):
    rows = sndr_against_amplitude(params, AMPLITUDES_DBFS, TONE_POINTS, TONE_HZ, TONE_SETTLE)
    shown = [(level, sndr) for level, sndr, _ in rows if sndr is not None]
    if not shown:
        raise PlotError(f"model at {corner}: no level gave a tone")
    silent = [level for level, sndr, _ in rows if sndr is None]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(*zip(*shown), "o-", ms=3, lw=0.8)
    axis.axhline(SNDR_LIMIT_DB, color="gray", lw=0.5, ls="--")
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    title = f"Model at {corner}, {coherent_tone(TONE_HZ, TONE_POINTS):.1f} Hz, {TONE_POINTS} clocks"
    if silent:
        title += f"\nevery code zero at and below {max(silent):g} dBFS"
    axis.set_title(title, fontsize=8)
    axis.grid(lw=0.3)
    footer(figure, commit, f"model parameters of {corner}")
    save(figure, path)
    return rows


def plot_transfer(params, points, converter, view, commit, path):
    rows = dc_transfer(params, TRANSFER_FS, TRANSFER_SETTLE, TRANSFER_WINDOW)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot([level for level, _ in rows], [100 * (mean - level) for level, mean in rows], "o-", ms=2, lw=0.8,
              label=f"model at tt, {TRANSFER_WINDOW} clocks")
    axis.plot([level for level, _ in points], [100 * (mean - level) for level, mean in points], "s", ms=4,
              mfc="none", label="transistors at tt, extracted sp_int1, 512 clocks (doc/sweeps.md)")
    for corner, mean in converter:
        axis.plot(CONVERTER_INPUT_FS + CONVERTER_OFFSETS_FS[corner], 100 * (mean - CONVERTER_INPUT_FS), "D", ms=4,
                  color=COLOURS[corner], label=f"converter bench at {corner}, {view}, after the overload")
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("mean code less input (% FS)")
    axis.set_title("DC transfer error (converter points drawn 0.02 FS apart at +0.25 FS)", fontsize=8)
    axis.legend(fontsize=6)
    axis.grid(lw=0.3)
    footer(figure, commit, "model at tt; transistors from make sweeps and the converter bench")
    save(figure, path)


def plot_trim(record, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    runs = [(name, run) for name, run in record["runs"].items() if "trim" in run["benches"]]
    if not runs:
        raise PlotError("the record holds no trim bench")
    series = (("untrimmed_error_signed_pct", "untrimmed, code 7, 27 C", "o"),
              ("ugf_error_signed_pct", "trimmed, 27 C", "s"),
              ("ugf_m40_error_pct", "27 C code at -40 C", "v"),
              ("ugf_85_error_pct", "27 C code at 85 C", "^"))
    width = 0.6 / len(runs)
    for number, (name, run) in enumerate(runs):
        figures = run["benches"]["trim"]["figures"]
        for index, corner in enumerate(CORNERS):
            if corner not in figures:
                continue
            x = index + (number - (len(runs) - 1) / 2) * width
            for colour, (key, label, marker) in enumerate(series):
                if key in figures[corner]:
                    axis.plot(x, figures[corner][key], marker, ms=5, color=f"C{colour}",
                              mfc="none" if run_view(run) == "schematic" else None,
                              label=f"{label}, {run_label(name, run)}" if index == 0 else None)
    axis.axhspan(-TRIM_LIMIT_PCT, TRIM_LIMIT_PCT, color="gray", alpha=0.15, lw=0)
    axis.axhline(0, color="gray", lw=0.5)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("f_u against 60.0 kHz (%)")
    axis.set_title("First integrator unity-gain frequency (shaded: +-3 % after trim at 27 C)", fontsize=8)
    axis.legend(fontsize=6, loc="upper left")
    axis.grid(lw=0.3)
    footer(figure, record["commit"], "trim bench")
    save(figure, path)


# A run at one point of a row's `at` settings, such as slow_cold_temp_85_vdd_3.0
AT_PLACE = re.compile(r"^(" + "|".join(CORNERS) + r")_((?:[a-z]+_[-+0-9.eE]+_?)+)$")


def worst_at_place(run):
    """The run folder of the noisiest point away from the corners' own settings, or None."""
    figures = run["benches"].get("noise", {}).get("figures", {})
    places = [(values["input_uv"], place) for place, values in figures.items()
              if AT_PLACE.match(place) and "input_uv" in values and place in run["noise_density"]]
    return max(places)[1] if places else None


def place_text(place):
    corner, settings = AT_PLACE.match(place).groups()
    words = re.findall(r"([a-z]+)_([-+0-9.eE]+)", settings)
    units = {"temp": " C", "vdd": " V"}
    return f"{corner} process, " + ", ".join(value + units.get(name, f" {name}") for name, value in words)


def plot_noise(record, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    styles = ("-", "--", ":")
    drawn = False
    for number, (name, run) in enumerate(record["runs"].items()):
        for corner in CORNERS:
            density = run["noise_density"].get(corner)
            if not density:
                continue
            total = run["benches"]["noise"]["figures"][corner].get("input_uv")
            label = f"{corner}, {run_label(name, run)}" + (f", {total:.1f} uV rms" if total is not None else "")
            axis.loglog(density["freq_hz"], 1e9 * np.asarray(density["input_v_rthz"]), styles[number % 3],
                        color=COLOURS[corner], lw=0.9, label=label)
            drawn = True
    if not drawn:
        raise PlotError("the record holds no noise density")
    run = main_run(record)
    worst = worst_at_place(run)
    if worst is not None:
        density = run["noise_density"][worst]
        total = run["benches"]["noise"]["figures"][worst]["input_uv"]
        axis.loglog(density["freq_hz"], 1e9 * np.asarray(density["input_v_rthz"]), "-.", color="black", lw=0.9,
                    label=f"{place_text(worst)}, worst supply and temperature point, {total:.1f} uV rms")
    axis.axvspan(100, BAND_HZ, color="gray", alpha=0.1, lw=0)
    axis.set_xlabel("frequency (Hz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("First integrator with its input and DAC resistors, .noise (shaded: 100 Hz to 20 kHz)",
                   fontsize=8)
    axis.legend(fontsize=5.5)
    axis.grid(lw=0.3, which="both")
    footer(figure, record["commit"], "noise bench")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the CI record.")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    args = parser.parse_args(argv)
    try:
        record = json.loads(args.record.read_text())
        corner, params, sndr = worst_corner(record)
        plot_spectrum(params, corner, sndr, record["commit"], args.plots / SPECTRUM_PNG)
        plot_amplitude(params, corner, record["commit"], args.plots / AMPLITUDE_PNG)
        tt = main_run(record)["model_parameters"].get("model", {}).get("tt")
        if tt is None:
            raise PlotError("the record holds no model parameters at tt")
        plot_transfer(validate(tt), transistor_dc_points(SWEEPS.read_text()), converter_points(record),
                      run_view(main_run(record)), record["commit"], args.plots / TRANSFER_PNG)
        plot_trim(record, args.plots / TRIM_PNG)
        plot_noise(record, args.plots / NOISE_PNG)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
