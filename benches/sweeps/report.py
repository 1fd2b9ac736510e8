import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import transistor  # noqa: E402
from common import BUILD, ROOT  # noqa: E402
from model.figures import TONE_HZ  # noqa: E402
from model.modulator import ERRORS  # noqa: E402
from model.spectrum import coherent_tone  # noqa: E402

SCRIPT = "benches/sweeps/sweeps.py"
NOTES = Path(__file__).resolve().parent / "notes.md"
SNDR_LIMIT_DB = 64.0
SNDR_GAP_DB = 2.0
HARMONIC_GAP_DB = 6.0


def number(value, digits=2):
    return f"{value:.{digits}f}"


def self_heating(folder):
    """selft=0 counts that a run wrote when it started, as 'schematics; extracted'."""
    path = Path(folder) / "self_heating.txt"
    if not path.is_file():
        return "not recorded"
    counts = re.findall(r"(\d+) of (\d+)", path.read_text())
    return "; ".join(f"{off}/{total}" for off, total in counts)


def recorded(commit):
    return f"record of commit {commit}"


def deck_settings(folder):
    """Cell, quantizer start, options and tran line of the deck a run was given, or None if it was not kept."""
    path = Path(folder) / "deck.sp"
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()

    def first(pattern):
        found = [line.strip() for line in lines if re.match(pattern, line, re.IGNORECASE)]
        return found[0] if found else "none"

    cell = first(r"^x\S*\s")
    run = Path(folder) / "run" / "run.sp"
    seed = re.search(r"(?im)^\.option seed=(\S+)", run.read_text()) if run.is_file() else None
    return {"cell": cell.split()[-1] if cell != "none" else "none", "ic": first(r"^\.ic\b"),
            "options": first(r"^\.options?\b"), "tran": first(r"^tran\b"),
            "seed": seed.group(1) if seed else "not recorded"}


def heating_sentence(subject, state):
    counts = re.match(r"(\d+)/(\d+)$", state)
    if not counts:
        return f"The self-heating of {subject} was not recorded."
    off, total = int(counts.group(1)), int(counts.group(2))
    if off == total:
        return f"In {subject} all {total} npn13G2 of the schematics set selft=0."
    if off == 0:
        return (f"In {subject} none of the {total} npn13G2 of the schematics set selft, so all keep "
                "the kit's default self-heating.")
    return f"In {subject} {off} of the {total} npn13G2 of the schematics set selft=0."


def parameter_self_heating(names, subject="every parameter run"):
    states = {name: self_heating(BUILD / "params" / name) for name in names}
    if len(set(states.values())) != 1:
        return "The parameter runs had these npn13G2 with selft=0: " + ", ".join(
            f"{name} {state}" for name, state in states.items()) + "."
    return heating_sentence(subject, next(iter(states.values())))


# PLOTS
def plot_model(results, path):
    part_a, part_c = results["a"], results["c"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    shown = [(level, sndr) for level, sndr, _ in part_a["amplitude"] if sndr is not None]
    levels, sndr = zip(*shown)
    left.plot(levels, sndr, "o-", ms=3, lw=0.8)
    left.axhline(SNDR_LIMIT_DB, color="gray", lw=0.5, ls="--")
    left.set_xlabel("input (dBFS)")
    left.set_ylabel("SNDR (dB)")
    left.set_title(f"Model at {part_a['worst']}, {part_a['tone_hz']:.1f} Hz, {part_a['points']} clocks", fontsize=8)
    left.grid(lw=0.3)

    inputs, means = zip(*part_a["transfer"])
    errors = [100 * (mean - level) for level, mean in part_a["transfer"]]
    right.plot(inputs, errors, "o-", ms=2, lw=0.8, label=f"model at {part_a['worst']}")
    done = [row for row in part_c if "transistor_mean" in row]
    if done:
        levels = [row["input_fs"] for row in done]
        right.plot(levels, [100 * (row["transistor_mean"] - row["input_fs"]) for row in done], "s", ms=4,
                   mfc="none", label="transistors at tt (extracted)")
        right.plot(levels, [100 * (row["model_mean"] - row["input_fs"]) for row in done], "x", ms=4,
                   label="model at tt, same start")
    right.set_xlabel("DC input (FS)")
    right.set_ylabel("mean code less input (% FS)")
    right.set_title("DC transfer error", fontsize=8)
    right.legend(fontsize=7)
    right.grid(lw=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_tone(row, path):
    figure, axis = plt.subplots(figsize=(8, 3.2))
    for name, style in (("transistor", "-"), ("model", "-")):
        codes = np.asarray(row["codes"][name], dtype=float)
        window = np.hanning(len(codes))
        spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
        full = (np.sum(window) / 2) ** 2                    # peak bin of a full-scale sine
        frequency = np.fft.rfftfreq(len(codes), transistor.PERIOD_S)
        label = "transistors" if name == "transistor" else "model"
        axis.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / full + 1e-20), style, lw=0.6,
                      label=f"{label}, SNDR {row[name]['sndr_db']:.1f} dB")
    axis.axvline(20e3, color="gray", lw=0.5, ls="--")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.set_title(f"{row['corner']}, -3 dBFS at {transistor.TONE_HZ:g} Hz, {transistor.TONE_CLOCKS} clocks, "
                   f"code {row['code']}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# TABLES
def part_a_lines(part_a):
    lines = ["| Corner | Trim code | Model SNDR (dB) |", "| --- | --- | --- |"]
    for corner, row in part_a["corners"].items():
        lines.append(f"| {corner} | {row['code']} | {number(row['sndr_db'])} |")
    lines += ["", f"The lowest is {part_a['worst']}, and the sweeps below are at that corner.", "",
              f"| Input (dBFS) | SNDR at {part_a['worst']} (dB) | Non-zero codes | SNDR, ideal blocks (dB) "
              "| Non-zero codes, ideal blocks |", "| --- | --- | --- | --- | --- |"]
    ideal_rows = part_a.get("amplitude_ideal") or [(level, "not run", "") for level, _, _ in part_a["amplitude"]]
    for (level, sndr, active), (_, ideal, ideal_active) in zip(part_a["amplitude"], ideal_rows):
        ideal_text = ideal if isinstance(ideal, str) else ("none" if ideal is None else number(ideal, 1))
        lines.append(f"| {level:g} | {'none' if sndr is None else number(sndr, 1)} | {active} "
                     f"| {ideal_text} | {ideal_active} |")
    lines += ["", "The ideal blocks are `model.parameters.ideal_parameters()`, the design loop with no error.", ""]
    shown = [row for row in part_a["amplitude"] if row[1] is not None]
    peak = max(shown, key=lambda row: row[1])
    lines.append(f"The peak is {number(part_a.get('peak_db', peak[1]))} dB at {peak[0]:g} dBFS.")
    silent = [row[0] for row in part_a["amplitude"] if row[1] is None]
    if silent:
        lines.append(f"At {', '.join(f'{level:g}' for level in silent)} dBFS every code of the record at "
                     f"{part_a['worst']} is zero, so the record holds no tone and no SNDR is given.")
    transfer = part_a["transfer"]
    lines += ["", "| DC input (FS) | Mean code | Error (% FS) |", "| --- | --- | --- |"]
    for level, mean, *typed in transfer:
        error = typed[0] if typed else 100 * (mean - level)
        if abs(round(level * 10) - level * 10) < 1e-9:
            lines.append(f"| {level:+.2f} | {mean:+.4f} | {error:+.3f} |")
    return lines


def part_b_lines(part_b):
    lines = ["| Crossing | Trim code | beta1 | beta2 | Leak pole int1 (Hz) | Leak pole int2 (Hz) | Model SNDR (dB) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, row in part_b.items():
        if "error" in row:
            lines.append(f"| {name} | | | | | | {row['error']} |")
            continue
        flag = "" if row["sndr_db"] >= SNDR_LIMIT_DB else " **missed**"
        lines.append(f"| {name} | {row['code']} | {row['beta1']:.4f} | {row['beta2']:.4f} | {row['leak1_hz']:.0f} "
                     f"| {row['leak2_hz']:.0f} | {number(row['sndr_db'])}{flag} |")
    misses = {name: row for name, row in part_b.items() if "without" in row}
    lines.append("")
    if not misses and all("error" not in row for row in part_b.values()):
        lines.append(f"Every crossing reaches {SNDR_LIMIT_DB:g} dB in the model.")
        return lines
    names = list(misses)
    lines += ["Each miss was rerun with one error at a time switched to its ideal value:", "",
              "| Error switched off | " + " | ".join(names) + " |",
              "| --- | " + " | ".join("---" for _ in names) + " |"]
    for error in ["none"] + list(ERRORS):
        cells = [number(misses[name]["without"][error]) for name in names]
        label = "none (all errors on)" if error == "none" else error
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    for name in names:
        without = misses[name]["without"]
        best = max(ERRORS, key=lambda error: without[error])
        lines.append(f"- {name} misses {SNDR_LIMIT_DB:g} dB at {number(misses[name]['sndr_db'])} dB. "
                     f"The largest single cost is {best} ({ERRORS[best]}), whose ideal value gives "
                     f"{number(without[best])} dB.")
    return lines


def part_c_lines(part_c):
    lines = ["| Input (FS) | Trim code | Transistors | Model | Model less transistors (% FS) | Run | selft=0 | CPU (s) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in part_c:
        if "commit" in row:
            lines.append(f"| {row['input_fs']:+.2f} | {row['code']} | {row['transistor_mean']:+.5f} "
                         f"| {row['model_mean']:+.5f} | {row['difference_pct']:+.3f} "
                         f"| `{row['folder']}`, {recorded(row['commit'])} | {row['self_heating']} | {row['cpu_s']:.0f} |")
            continue
        if "error" in row:
            lines.append(f"| {row['input_fs']:+.2f} | {row['code']} | {row['error']} | | | `{row['folder']}` "
                         f"| {self_heating(ROOT / row['folder'])} | |")
            continue
        lines.append(f"| {row['input_fs']:+.2f} | {row['code']} | {row['transistor_mean']:+.5f} | {row['model_mean']:+.5f} "
                     f"| {100 * (row['model_mean'] - row['transistor_mean']):+.3f} | `{row['folder']}` "
                     f"| {self_heating(ROOT / row['folder'])} | {row['cpu_s']:.0f} |")
    return lines


def tone_row(row, run):
    ours, model = row["transistor"], row["model"]
    if "commit" in row:
        heating, cpu_min = row["self_heating"], row["cpu_min"]
    else:
        heating, cpu_min = self_heating(ROOT / row["folder"]), row["cpu_s"] / 60
    return (f"| {row['corner']} | {row['code']} | {run} | {number(ours['sndr_db'])} | {number(model['sndr_db'])} "
            f"| {number(ours['hd2_dbc'], 1)} | {number(model['hd2_dbc'], 1)} | {number(ours['hd3_dbc'], 1)} "
            f"| {number(model['hd3_dbc'], 1)} | {heating} | {cpu_min:.0f} |")


TONE_HEADER = ["| Corner | Trim code | Run | SNDR transistors (dB) | SNDR model (dB) | HD2 transistors (dBc) "
               "| HD2 model (dBc) | HD3 transistors (dBc) | HD3 model (dBc) | selft=0 | CPU (min) |",
               "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]


def deck_lines(part_d):
    """Settings of the deck of each tone run made for this record."""
    lines = []
    for row in part_d:
        if "commit" in row:
            continue
        deck = deck_settings(ROOT / row["folder"])
        if deck is None:
            lines.append(f"- `{row['folder']}`: the deck was not kept.")
            continue
        lines.append(f"- `{row['folder']}/deck.sp` instantiates `{deck['cell']}` and has `{deck['ic']}`, "
                     f"`{deck['options']}` and `{deck['tran']}`. `benches/hand_run` set seed {deck['seed']}.")
    return lines


def replaced_lines(rows):
    if not rows:
        return []
    lines = ["These earlier runs are replaced by the runs of the same corner above and are kept here for "
             "comparison:", "", *TONE_HEADER]
    for row in rows:
        lines.append(tone_row(row, f"`{row['folder']}`, {recorded(row['commit'])}"))
    return lines + [""]


def part_d_lines(part_d):
    lines = list(TONE_HEADER)
    gaps, failures = [], []
    for row in part_d:
        run = f"`{row['folder']}`"
        if row.get("options"):
            run += f" (with {row['options']})"
        if "commit" in row:
            run += f", {recorded(row['commit'])}"
        if "error" in row:
            cpu = f"{row['cpu_s'] / 60:.0f}" if "cpu_s" in row else ""
            lines.append(f"| {row['corner']} | {row.get('code', '')} | {run} | {row['error']} | | | | | "
                         f"| {self_heating(ROOT / row['folder'])} | {cpu} |")
            if "stopped_s" in row:
                failures.append(f"- {row['corner']}, {run}: {row['error']}, last time point "
                                f"{row['stopped_s'] * 1e3:.3f} ms. Log: "
                                + "; ".join(f"\"{line}\"" for line in row["log"]) + ".")
            continue
        ours, model = row["transistor"], row["model"]
        lines.append(tone_row(row, run))
        if abs(ours["sndr_db"] - model["sndr_db"]) > SNDR_GAP_DB:
            gaps.append(f"- {row['corner']}: SNDR differs by {model['sndr_db'] - ours['sndr_db']:+.2f} dB "
                        "(model less transistors).")
        for order in (2, 3):
            key = f"hd{order}_dbc"
            if abs(ours[key] - model[key]) > HARMONIC_GAP_DB:
                gaps.append(f"- {row['corner']}: HD{order} differs by {model[key] - ours[key]:+.1f} dB "
                            "(model less transistors).")
    for row in part_d:
        if "model_without" not in row:
            continue
        gaps += ["", f"The model at {row['corner']} with one error at a time at its ideal value, on the same tone and record:",
                 "", "| Error switched off | SNDR (dB) | HD2 (dBc) | HD3 (dBc) |", "| --- | --- | --- | --- |",
                 f"| none (all errors on) | {number(row['model']['sndr_db'])} | {number(row['model']['hd2_dbc'], 1)} "
                 f"| {number(row['model']['hd3_dbc'], 1)} |"]
        for error, figures in row["model_without"].items():
            gaps.append(f"| {error} | {number(figures['sndr_db'])} | {number(figures['hd2_dbc'], 1)} "
                        f"| {number(figures['hd3_dbc'], 1)} |")
    return lines, gaps, failures


def parameter_failure_lines(rows):
    if not rows:
        return []
    lines = ["Block decks of the model bench that failed, and their second attempt:", ""]
    for row in rows:
        settings = f" with `.option {row['options']}` added" if row["options"] else " with the decks' own settings"
        source = f" ({recorded(row['commit'])})" if "commit" in row else ""
        if row["result"] == "passed":
            lines.append(f"- {row['corner']}: every deck ran{settings}, and its parameters are used above{source}.")
        else:
            reason = f" (\"{row['reason']}\")" if row["reason"] else ""
            lines.append(f"- {row['corner']}: `{row['deck']}` stopped{settings}{reason}{source}.")
    return lines + [""]


def record_note(part_a):
    current = coherent_tone(TONE_HZ, part_a["points"])
    if abs(current - part_a["tone_hz"]) < 1e-6:
        return "It is the record of `model/figures.py`, which the model bench prints."
    return (f"`model/figures.py` now puts its tone at {current:.1f} Hz, the odd bin nearest 2 kHz, and these "
            "sweeps were made before that change.")


# DOCUMENT
def write(results, params, out, plots, command=None):
    records = results.get("records", {})
    part_a = results["a"]
    plots.mkdir(parents=True, exist_ok=True)
    image = plots / "sweeps_model.png"
    if "a" not in records:
        plot_model(results, image)
    part_d_table, gaps, failures = part_d_lines(results["d"])
    finished = [row for row in results["d"] if "codes" in row]
    tone_image = plots / "sweeps_tone.png"
    if finished:
        plot_tone(finished[0], tone_image)

    if command:
        lines = ["# Sweeps", "",
                 f"This file is generated by `{command}`. Rerun the script rather than edit it. `make sweeps`",
                 "runs the same script without the option and makes every run."]
    else:
        lines = ["# Sweeps", "",
                 f"This file is generated by `make sweeps` (`{SCRIPT}`). Rerun the script rather than edit it."]
    lines += [
        "The section on model and transistor differences comes from `benches/sweeps/notes.md`.",
        "",
    ]
    fresh = [row["corner"] for row in results["d"] if "commit" not in row]
    if records:
        lines += [
            f"Only the tone run at {', '.join(fresh)} and its parameter run were made for this record. Every other",
            "figure is typed from an earlier record of the same script (`benches/sweeps/earlier.json`), each",
            "table names the commit of that record, and those runs were not repeated. Their run folders are",
            "not kept.",
            "",
        ]
    lines += [
        "Every model figure comes from the behavioural model in `model/` with the parameters of one corner.",
        "The parameters are made by the model bench's own block decks and functions (`benches/model/`),",
        "run by hand with every block as its schematic, as `model.py --hand` runs them. The transistor",
        "runs are variants of the `dc` deck (`benches/dc/dc.sp`) that the script writes into `build/sweeps/`,",
        "on the extracted first integrator (`build/extracted/sp_int1.spice`, made by `signoff extract`) and",
        "every other block as its schematic. They run at the trim code that the model bench's trim functions",
        "pick from the same replica count with the extracted integrator's x1 wiring capacitance, and the",
        "model beside each of them is moved to that code (`model.parameters.at_code`).",
        "",
    ]
    if records:
        earlier = records["parameters"]
        heating = (parameter_self_heating(list(params), f"the parameter run of this record ({', '.join(params)})")
                   + " " + heating_sentence(f"the parameter runs of the {recorded(earlier['commit'])}",
                                            earlier["self_heating"]))
    else:
        heating = parameter_self_heating(list(params))
    lines += [
        heating + " The column selft=0 of each transistor run gives the npn13G2 with",
        "selft=0 among the schematics' and among the extracted integrator's, as the run found them when it",
        "started. The project's choice is the kit's default self-heating in the first integrator and selft=0",
        "in int2 and the bias (`doc/failures/self_heating_schematic_and_layout.md`).",
        "",
        "## Model at the worst corner",
        "",
    ]
    if "a" in records:
        lines += [f"This section is the {recorded(records['a'])}, with the parameters of that record's own",
                  "parameter runs. It was not rerun.", ""]
    lines += [
        f"The SNDR record is a coherent tone of {part_a['tone_hz']:.1f} Hz at -3 dBFS, {part_a['settle']} clocks",
        f"of settle and {part_a['points']} clocks of record, Hann window, noise from bin 3 to 20 kHz.",
        record_note(part_a),
        "",
        *part_a_lines(part_a),
        "",
        f"The DC transfer is the mean code of {part_a['transfer_window']} clocks after a settle of "
        f"{part_a['transfer_settle']} clocks, from rest, at each input.",
    ]
    if "a" in records:
        lines.append(f"`doc/plots/{image.name}` shows both sweeps (model) with the transistor DC points, as drawn "
                     f"for the {recorded(records['model_plot'])}.")
    else:
        lines.append(f"`doc/plots/{image.name}` shows both sweeps (model).")
    lines += [
        "",
        f"![Model sweeps](plots/{image.name})",
        "",
        "## Model at the crossings",
        "",
        "The crossing corners are those of `benches/crossings/run.py` (`doc/crossings.md`). The record is",
        "the same as above.",
    ]
    if "b" in records:
        lines.append(f"The table is the {recorded(records['b'])} and was not rerun.")
    lines += [
        "",
        *part_b_lines(results["b"]),
        "",
        *parameter_failure_lines(results["param_failures"]),
        "## DC transfer on transistors at tt",
        "",
        "Each run is the `dc` deck with its DC input moved, 64 clocks of settle and a window of 512 clocks,",
        "on the extracted first integrator. The model runs the same window from the state (y1', y2') of",
        "the transistor run at the first clock edge.",
        "",
        *part_c_lines(results["c"]),
        "",
        "## Tone runs on transistors",
        "",
        f"Each run is the `dc` deck with a -3 dBFS tone of {transistor.TONE_HZ:g} Hz ({transistor.TONE_CYCLES} "
        f"cycles in {transistor.TONE_CLOCKS} clocks) in place of its DC input, behind the deck's 500 ohm a side,",
        f"for {transistor.SETTLE_CLOCKS} + {transistor.TONE_CLOCKS} clocks on the extracted first integrator. "
        "The model runs the same tone and record",
        "from the state of the transistor run at the first clock edge. SNDR is taken as above, and HD2 and",
        "HD3 are the power of three bins at each harmonic against the tone.",
        "",
        *part_d_table,
        "",
    ]
    decks = deck_lines(results["d"])
    if decks:
        lines += ["The tone runs made for this record had these deck settings:", "", *decks, ""]
    if records.get("deck") and any("commit" in row for row in results["d"] + results["c"]):
        lines += [records["deck"], ""]
    lines += replaced_lines(results.get("replaced", []))
    if finished:
        lines += [f"`doc/plots/{tone_image.name}` shows the spectra of the {finished[0]['corner']} run "
                  f"(`{finished[0]['folder']}`, extracted) and of the model beside it.", "",
                  f"![Tone spectra](plots/{tone_image.name})", ""]
    if failures:
        lines += ["Runs that stopped:", "", *failures, ""]
    if gaps:
        lines += ["Differences over 2 dB in SNDR or 6 dB in a harmonic:", "", *gaps, ""]
    elif any("transistor" in row for row in results["d"]):
        which = "tone run" if all("transistor" in row for row in results["d"]) else "finished tone run"
        lines += [f"Every {which} in the table agrees with the model within 2 dB in SNDR and 6 dB in HD2 and HD3.", ""]
    if NOTES.is_file():
        lines += [NOTES.read_text().strip(), ""]
    out.write_text("\n".join(lines))
