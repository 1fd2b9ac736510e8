import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.trim import prediction_error_pct, worst_residual_pct
from model.loop import INT1_UGF_HZ

RECORD = ROOT / "doc" / "data" / "ci_record.json"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
SCRIPT = "benches/datasheet/tables.py"

CORNERS = ("tt", "slow_cold", "fast_hot")
MAIN = "sinter_pair"
MODEL_BENCHES = ("model",)
MODEL_FIGURES = ("converter.dc_agree_pct",)
CONVERTER = "converter"
NEVER_CLOCKS = 1000           # recover_clocks when the code never follows
LOGIC_BENCHES = ("logic", "flow")
NOT_RUN = "not run"

LABELS = {
    "dc_typical": "512-clock mean error at +0.25 FS after the overload, tt alone (% FS)",
    "dc": "512-clock mean error at +0.25 FS after the overload (% FS)",
    "stability": "Mean error at +0.25 FS after 128 clocks at -1.25 FS (% FS)",
    "vce": "Largest npn13G2 Vce over the converter run, overload included (V)",
    "vce_bias_absent": "Largest npn13G2 Vce with IBIAS absent, late, removed (V)",
    "startup": "Bias start-up after the ramp (us)",
    "loop_follow": "Error of the mean of the last 32 start-up codes at +0.25 FS (% FS)",
    "power": "Supply power including IBIAS and VREF (mW)",
    "noise": "Input-referred noise, 100 Hz to 20 kHz, estimate from .noise (uV rms)",
    "noise_stretch": "Input-referred noise, stretch row (uV rms)",
    "noise_crossings": "Input-referred noise at both ends of the supply and temperature ranges (uV rms)",
    "offset": "First integrator input offset before trim (mV)",
    "trim": "f_u error after trim at 27 C, against 60.0 kHz (%)",
    "trim_margin": "Worst f_u residual after trim at 27 C, half a step and the prediction error (%)",
    "trim_margin_mismatch": "Worst f_u residual after trim over the mismatch samples (%)",
    "leak_beta": "Largest leak-compensation loop gain beta",
    "leak_beta_low": "Smallest leak-compensation loop gain beta",
    "leak_beta_mismatch": "Largest beta over the mismatch samples",
    "sndr": "SNDR, 1953 Hz at -3 dBFS after trim, 16,384 clocks (dB)",
    "sndr_stretch": "SNDR, stretch row (dB)",
    "agreement": "Model against transistors, 512-clock mean at +0.25 FS after the overload (% FS)",
    "logic_bench": "Trim timer bench failures against its model",
    "logic_reset": "Trim timer outputs unknown after reset",
    "flow_clean": "Routing and DRC violations of the trim timer flow",
    "flow_setup": "Worst setup slack at the slow corner (ns)",
    "flow_hold": "Worst hold slack at the fast corner (ns)",
}
CONFIG_LABELS = {"sinter_pair_int1": "Input-referred noise of the extracted first integrator alone (uV rms)"}

# Key parameters: label, bench, figure, scale, unit, view where it is not the run's own
KEY_PARAMETERS = (
    ("Supply power at 3.3 V, with IBIAS and VREF", "power", "total_mw", 1, "mW", None),
    ("First integrator tail current", "startup", "tail_int1_ua", 1, "uA", None),
    ("Second integrator tail current", "startup", "tail_int2_ua", 1, "uA", None),
    ("First integrator DC gain", "stability", "gain1_dc", 1, "V/V", None),
    ("First integrator leak pole", "stability", "leak1_hz", 1, "Hz", None),
    ("Second integrator leak pole", "stability", "leak2_hz", 1, "Hz", None),
    ("Input-referred noise, 100 Hz to 20 kHz", "noise", "input_uv", 1, "uV rms", None),
    ("First integrator f_u at code 7, against 60.0 kHz", "trim", "untrimmed_error_signed_pct", 1, "%", None),
    ("First integrator f_u after trim, against 60.0 kHz", "trim", "ugf_error_signed_pct", 1, "%", None),
    ("Quantizer decision delay", "model", "quantizer_delay_s", 1e9, "ns", "schematic block deck"),
    ("DAC reference, differential", "model", "dac_vref_v", 1, "V", "schematic block deck"),
    ("SNDR, 1953 Hz at -3 dBFS", "model", "sndr_db", 1, "dB", "model"),
    ("512-clock mean error at +0.25 FS after the overload", CONVERTER, "mean_error_signed_pct", 1, "% FS", None),
    ("Recovery from the overload", CONVERTER, "recover_clocks", 1, "clocks", None),
    ("Spread of the model's 512-clock means", CONVERTER, "model_windows_spread_pct", 1, "% FS", "model"),
)
NOISE_SPOT_HZ = 1e3


LAYOUT_PLOTS = (("sp_int1_layout.png", "First integrator layout"), ("timer_layout.png", "Trim timer layout"))


class TableError(Exception):
    pass


# NUMBERS
def number(value, digits=4):
    if value is None:
        return NOT_RUN
    if isinstance(value, SignedValue):
        return "0" if value == 0 else f"{value:+.{digits}g}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def signed(value, digits=2):
    if value is None:
        return NOT_RUN
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def limit_text(row):
    parts = []
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


# RECORD
def run_view(run):
    return "extracted" if run["views"]["extracted"] else "schematic"


def run_key(record, name):
    return "ABCDEFGH"[list(record["runs"]).index(name)]


def view_text(run):
    if not run["views"]["extracted"]:
        return "every block as its schematic"
    rest = " with the other blocks as schematics" if run["views"]["schematic"] else ""
    return f"extracted {', '.join(run['views']['extracted'])}{rest}"


def column_of(run, row):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES or row["figure"] in MODEL_FIGURES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    return run_view(run)


def signed_twin(run, row, corner, value):
    """The signed figure that a bench prints beside a judged magnitude (x_pct and x_signed_pct)."""
    bench, name = row["figure"].split(".", 1)
    if not name.endswith("_pct"):
        return value
    twin = figure(run, bench, name[:-len("_pct")] + "_signed_pct", corner)
    if twin is None or abs(abs(twin) - value) > 1e-9 * max(1.0, value):
        return value
    return SignedValue(twin)


class SignedValue(float):
    pass


def row_value(run, row, corner):
    """The run's value of a row at a corner, and a note on how it was taken, or (None, "")."""
    found = [entry for entry in run["values"] if entry["row"] == row["name"]]
    for entry in found:
        if entry["where"] == corner:
            return signed_twin(run, row, corner, entry["value"]), ""
    for entry in found:
        if entry["where"].startswith(corner + ", "):
            return entry["value"], entry["where"][len(corner) + 2:]
    samples = [entry["value"] for entry in found if entry["where"].startswith(corner + " sample ")]
    if samples:
        return worst_of(row, samples), f"worst of {len(samples)} samples"
    ends = [value for _, value in at_points(run, row, corner)]
    if ends:
        return worst_of(row, ends), f"worst of {len(ends)} supply and temperature points"
    return None, ""


def worst_of(row, values):
    return min(values) if "min" in row and "max" not in row else max(values)


# A row with `at` is judged at every combination of its settings, written as
# "CORNER temp=-40 vdd=3.0" in values.csv
AT_WHERE = re.compile(r"^(\w+) ((?:\w+=\S+ ?)+)$")


def at_points(run, row, corner):
    """The settings and values of a row with `at` at one corner, in the order of values.csv."""
    points = []
    for entry in run["values"]:
        match = AT_WHERE.match(entry["where"])
        if entry["row"] == row["name"] and match and match.group(1) == corner:
            points.append((match.group(2).strip(), entry["value"]))
    return points


def figure(run, bench, name, corner):
    return run["benches"].get(bench, {}).get("figures", {}).get(corner, {}).get(name)


def rows_of(record):
    for name, run in record["runs"].items():
        for row in run["spec"]:
            yield name, run, row


def label_of(run, row):
    name = Path(run["config"]).stem
    if name in CONFIG_LABELS:
        return CONFIG_LABELS[name]
    label = LABELS.get(row["name"], row.get("about", row["name"]).split(". ")[0])
    return label + (" (project's row)" if row.get("file") == run["config"] else "")


# TABLES
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def sources_lines(record):
    commit = record["commit"]
    lines = [f"Every figure below comes from the signoff runs of commit {commit} recorded in "
             f"`doc/data/ci_record.json`:", ""]
    for name, run in record["runs"].items():
        command = run.get("command", "signoff run")
        lines.append(f"- Run {run_key(record, name)}: `{command} {run['config']}`, {view_text(run)}, "
                     f"verdict {run['verdict']}.")
    lines += ["", "The model column holds the behavioural model with its parameters from block decks that the "
              "same run simulated at the corner."]
    return lines


def results_lines(record, corner):
    """One line per row of each configuration, with a column for each view that a run made it on."""
    merged, logic = {}, []
    for key, run, row in rows_of(record):
        value, note = row_value(run, row, corner)
        cell = NOT_RUN if value is None else number(value) + (f" ({note})" if note else "")
        column = column_of(run, row)
        if column == "logic":
            # A run that did not run the timer's benches (a schematic run) adds no line
            if corner == "tt" and value is not None:
                logic.append([label_of(run, row), limit_text(row), cell,
                              run_key(record, key) if value is not None else NOT_RUN])
            continue
        line = merged.setdefault((run["config"], row["name"]), {
            "label": label_of(run, row), "limit": limit_text(row), "runs": [],
            "schematic": NOT_RUN, "extracted": NOT_RUN, "model": NOT_RUN})
        if value is not None:
            line[column] = cell if line[column] == NOT_RUN else f"{line[column]}; {cell}"
            line["runs"].append(run_key(record, key))
    body = [[line["label"], line["limit"], line["schematic"], line["extracted"], line["model"],
             ", ".join(line["runs"]) or NOT_RUN] for line in merged.values()]
    lines = table(("Row", "Limit", "Schematic", "Extracted", "Model", "Run"), body)
    alone = []
    for key, run, row in rows_of(record):
        text = f"`{row['name']}` ({', '.join(row.get('corners', CORNERS))})"
        if corner not in row.get("corners", CORNERS) and column_of(run, row) != "logic" and text not in alone:
            alone.append(text)
    if alone:
        lines += ["", f"These rows are judged at the corners named and are not run at {corner}: "
                  f"{', '.join(alone)}."]
    if logic:
        lines += ["", "The trim timer's rows come from its RTL bench in Icarus and its layout flow, which run once "
                  "with no analog corner.", ""]
        lines += table(("Row", "Limit", "RTL", "Run"), logic)
    return lines


def trim_rows(record):
    """One row per run and corner of the trim bench, with the derived prediction error and residual."""
    rows = []
    derived = False
    for config, run in record["runs"].items():
        if "trim" not in run["benches"]:
            continue
        for corner in CORNERS:
            values = run["benches"]["trim"]["figures"].get(corner)
            if not values:
                rows.append([corner] + [NOT_RUN] * 10)
                continue
            count, code = values.get("count"), values.get("code")
            prediction = values.get("prediction_error_signed_pct")
            residual = values.get("worst_residual_pct")
            if prediction is None and None not in (count, code, values.get("ugf_hz")):
                prediction = prediction_error_pct(values["ugf_hz"], count, int(code), INT1_UGF_HZ,
                                                  wiring_pf=values.get("x1_wiring_pf", 0.0))
                derived = True
            if residual is None and prediction is not None and code is not None:
                residual = worst_residual_pct(int(code), prediction, values.get("x1_wiring_pf", 0.0))
                derived = True
            rows.append([corner, number(count), number(values.get("x1_wiring_pf")),
                         NOT_RUN if code is None else f"{code:g}",
                         signed(values.get("untrimmed_error_signed_pct")),
                         signed(values.get("ugf_error_signed_pct")), signed(prediction),
                         number(residual, 3), signed(values.get("ugf_m40_error_pct")),
                         signed(values.get("ugf_85_error_pct")), run_key(record, config)])
    return rows, derived


def trim_lines(record):
    rows, derived = trim_rows(record)
    if not rows:
        return ["The trim bench was not run."]
    lines = table(("Corner", "Count", "x1 wiring (pF)", "Code", "Untrimmed (%)", "Trimmed (%)", "Prediction error (%)",
                   "Worst residual (%)", "At -40 C (%)", "At 85 C (%)", "Run"), rows)
    if derived:
        lines += ["", "The bench prints the count, the code and each f_u. Where it prints no prediction error "
                  "or worst residual, both are computed here from its figures by `prediction_error_pct` and "
                  "`worst_residual_pct` of `measure/trim.py`, as the trim margin bench computes them."]
    margin = [(config, run) for config, run in record["runs"].items() if "trim_margin" in run["samples"]]
    for config, run in margin:
        for corner, samples in run["samples"]["trim_margin"].items():
            residuals = [values["worst_residual_pct"] for values in samples.values() if "worst_residual_pct" in values]
            predictions = [values["prediction_error_signed_pct"] for values in samples.values()
                           if "prediction_error_signed_pct" in values]
            codes = sorted({int(values["code"]) for values in samples.values() if "code" in values})
            if residuals:
                lines += ["", f"Over {len(residuals)} mismatch samples at {corner} (trim margin bench, "
                          f"{run_key(record, config)}) the worst residual is "
                          f"{max(residuals):.3f} %, the prediction error lies between {min(predictions):+.3f} "
                          f"and {max(predictions):+.3f} %, and the codes picked are "
                          f"{', '.join(str(code) for code in codes)}."]
    if not margin:
        lines += ["", "The trim margin bench over mismatch samples was not run."]
    return lines


def recovery_text(value):
    if value is None:
        return NOT_RUN
    return "never" if value >= NEVER_CLOCKS else f"{value:g}"


def converter_lines(record):
    """One row per run and corner of the converter bench: the overload, the recovery and the window."""
    rows = []
    for config, run in record["runs"].items():
        if CONVERTER not in run["benches"]:
            continue
        for corner in CORNERS:
            def value(name):
                return figure(run, CONVERTER, name, corner)

            def fixed(name, digits):
                return NOT_RUN if value(name) is None else f"{value(name):.{digits}f}"

            code = value("trim_code")
            rows.append([corner, NOT_RUN if code is None else f"{code:g}", fixed("overload_mean_code", 5),
                         recovery_text(value("recover_clocks")), fixed("transistor_mean", 5),
                         signed(value("mean_error_signed_pct"), 3), fixed("model_mean", 5),
                         signed(value("dc_agree_signed_pct"), 3), fixed("model_windows_spread_pct", 3),
                         fixed("vce_max_v", 3), run_key(record, config)])
    if not rows:
        return ["The converter bench was not run."]
    return table(("Corner", "Code", "Overload mean code", "Recovery (clocks)", "Window mean code",
                  "Mean error (% FS)", "Model mean code", "Model less transistors (% FS)",
                  "Model window spread (% FS)", "Largest Vce (V)", "Run"), rows)


def setting_text(setting):
    """Column head of one `at` point, such as "-40 C, 3.0 V" for "temp=-40 vdd=3.0"."""
    units = {"temp": " C", "vdd": " V"}
    parts = []
    for pair in setting.split():
        name, _, value = pair.partition("=")
        parts.append(value + units[name] if name in units else pair)
    return ", ".join(parts)


def ends_lines(record):
    """One table per row with `at`: a line per run and corner, a column per setting."""
    lines = []
    for key, run, row in rows_of(record):
        if not row.get("at"):
            continue
        points = {corner: at_points(run, row, corner) for corner in CORNERS}
        settings = []
        for found in points.values():
            settings += [setting for setting, _ in found if setting not in settings]
        if not settings:
            lines += [f"Run {run_key(record, key)} has no value of `{row['name']}`.", ""]
            continue
        body = []
        for corner, found in points.items():
            values = dict(found)
            body.append([corner] + [number(values.get(setting)) for setting in settings] +
                        [limit_text(row), run_key(record, key)])
        header = ["Corner"] + [setting_text(setting) for setting in settings]
        lines += [f"`{row['name']}`, {label_of(run, row)}, {column_of(run, row)}:", ""]
        lines += table(header + ["Limit", "Run"], body) + [""]
    return lines[:-1] or ["No row of the record is judged at several supply and temperature points."]


def density_at(run, corner, frequency_hz):
    density = run["noise_density"].get(corner)
    if not density:
        return None
    logs = [math.log(value) for value in density["freq_hz"]]
    if not logs[0] <= math.log(frequency_hz) <= logs[-1]:
        return None
    return 1e9 * float(np.interp(math.log(frequency_hz), logs, density["input_v_rthz"]))


def key_parameter_lines(record):
    run = record["runs"][MAIN]
    rows = []
    def add(label, values, unit, source, text=number):
        present = [value for value in values.values() if value is not None]
        spread = len(present) == len(CORNERS)
        rows.append([label, text(min(present)) if spread else NOT_RUN, text(values["tt"]),
                     text(max(present)) if spread else NOT_RUN, unit, source])

    for label, bench, name, scale, unit, view in KEY_PARAMETERS:
        values = {corner: figure(run, bench, name, corner) for corner in CORNERS}
        values = {corner: None if value is None else value * scale for corner, value in values.items()}
        add(label, values, unit, f"`{bench}`, {view or run_view(run)}",
            recovery_text if name == "recover_clocks" else number)
        if name == "input_uv":
            add(f"Input-referred noise density at {NOISE_SPOT_HZ / 1e3:g} kHz",
                {corner: density_at(run, corner, NOISE_SPOT_HZ) for corner in CORNERS}, "nV/rtHz",
                f"`noise`, {run_view(run)}")
    sigma = next((entry["value"] for entry in run["values"] if entry["row"] == "offset"
                  and entry["where"].startswith("tt, sigma")), None)
    samples = run["samples"].get("offset", {}).get("tt", {})
    if samples and sigma is None:
        sigma = statistics.pstdev(values["input_mv"] for values in samples.values())
    rows.append(["First integrator input offset, sigma at tt", NOT_RUN, number(sigma), NOT_RUN, "mV",
                 f"`offset`, {run_view(run)}, {len(samples) or 'no'} samples"])
    return table(("Parameter", "Min", "Typ", "Max", "Unit", "Source"), rows)


def not_run_lines(record):
    lines = []
    for config, run in record["runs"].items():
        for missing in run["not_run"]:
            lines.append(f"- Run {run_key(record, config)}, bench `{missing['bench']}` of `{run['config']}`: "
                         f"{missing['reason']}.")
        for row in run["spec"]:
            wanted = row.get("corners", CORNERS)
            absent = [corner for corner in wanted if row_value(run, row, corner)[0] is None]
            if absent:
                lines.append(f"- Run {run_key(record, config)}, row `{row['name']}` of `{run['config']}` has no value "
                             f"at {', '.join(absent)}.")
    return lines or ["Every bench and row of the configurations ran."]


def layout_plot_lines(plots):
    lines = []
    for name, caption in LAYOUT_PLOTS:
        if (plots / name).is_file():
            lines += [f"![{caption}](plots/{name})", ""]
        else:
            lines += [f"The {caption[0].lower()}{caption[1:]} plot (`doc/plots/{name}`) is not in this tree.", ""]
    return lines[:-1]


def readme_lines(record):
    commit = record["commit"]
    chosen = {}
    for key, run in record["runs"].items():
        if run["config"] not in chosen or (run_view(run) == "extracted"
                                           and run_view(chosen[run["config"]][1]) != "extracted"):
            chosen[run["config"]] = (key, run)
    body = []
    for config, run, row in ((key, run, row) for key, run in chosen.values() for row in run["spec"]):
        if row.get("stretch"):
            continue
        cells = []
        for corner in CORNERS:
            value, note = row_value(run, row, corner)
            cells.append(NOT_RUN if value is None else number(value) + (f" ({note})" if note else ""))
        column = column_of(run, row)
        bench = row["figure"].split(".")[0]
        source = {"logic": "RTL", "flow": "trim timer layout flow"}.get(bench, column)
        if row["name"] == "agreement":
            source = "model and " + run_view(run)
        body.append([label_of(run, row), limit_text(row)] + cells + [source, f"`{bench}`", f"`{config}`"])
        if row["name"] == "stability":
            values = [recovery_text(figure(run, CONVERTER, "recover_clocks", corner)) for corner in CORNERS]
            body.append(["Clocks from the end of the overload until the code follows +0.25 FS", "no limit"] +
                        values + [run_view(run), f"`{CONVERTER}`", f"`{config}`"])
    lines = [f"From the signoff runs of commit {commit} (`doc/data/ci_record.json`). \"not run\" marks a value "
             "that the run did not make, such as a row judged at tt alone. The per-corner tables with the "
             "schematic, extracted and model columns, the trim and the plots are in `doc/datasheet.md`.", ""]
    return lines + table(("Row", "Limit", "tt", "slow_cold", "fast_hot", "Source", "Bench", "Configuration"), body)


# MARKERS
MARKER_SOURCES = {"layout_plots": "the files in doc/plots"}


def begin_marker(name):
    return f"<!-- generated by {SCRIPT} from {MARKER_SOURCES.get(name, 'doc/data/ci_record.json')}: {name} -->"


def end_marker(name):
    return f"<!-- end of generated {name} -->"


def replace_section(text, name, lines, path):
    pattern = re.compile(re.escape(begin_marker(name)) + r"\n.*?" + re.escape(end_marker(name)), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{path}: expected one pair of markers for {name}")
    block = begin_marker(name) + "\n" + "\n".join(lines) + "\n" + end_marker(name)
    return pattern.sub(lambda _: block, text)


def sections(record):
    result = {"sources": sources_lines(record), "key_parameters": key_parameter_lines(record)}
    for corner in CORNERS:
        result[f"results_{corner}"] = results_lines(record, corner)
    result["trim"] = trim_lines(record)
    result["converter"] = converter_lines(record)
    result["ends"] = ends_lines(record)
    result["not_run"] = not_run_lines(record)
    result["layout_plots"] = layout_plot_lines(DATASHEET.parent / "plots")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and README tables from the CI record.")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--readme", type=Path, default=README)
    args = parser.parse_args(argv)
    try:
        record = json.loads(args.record.read_text())
        datasheet = args.datasheet.read_text()
        for name, lines in sections(record).items():
            datasheet = replace_section(datasheet, name, lines, args.datasheet)
        readme = replace_section(args.readme.read_text(), "results", readme_lines(record), args.readme)
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(datasheet)
    args.readme.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
