import importlib.util
import shutil
from pathlib import Path

import pytest

from measure.trim import REPLICA_DESIGN_COUNT

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_run" / "sinter_pair"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "datasheet" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


collect = load("collect")
tables = load("tables")


@pytest.fixture
def record():
    return collect.collect([CASE], "1353390")


def spec_row(run, name):
    return next(row for row in run["spec"] if row["name"] == name)


# VALUES
def test_signed_twin_of_a_judged_magnitude(record):
    run = record["runs"]["sinter_pair"]
    value, note = tables.row_value(run, spec_row(run, "dc"), "tt")
    assert tables.number(value) == "-0.1953" and note == ""
    run["benches"]["converter"]["figures"]["tt"]["mean_error_signed_pct"] = 0.1953
    assert tables.number(tables.row_value(run, spec_row(run, "dc"), "tt")[0]) == "+0.1953"


def test_twin_that_disagrees_is_ignored(record):
    run = record["runs"]["sinter_pair"]
    run["benches"]["converter"]["figures"]["tt"]["mean_error_signed_pct"] = 0.5
    assert tables.number(tables.row_value(run, spec_row(run, "dc"), "tt")[0]) == "0.1953"


def test_statistic_row_keeps_its_note(record):
    run = record["runs"]["sinter_pair"]
    assert tables.row_value(run, spec_row(run, "offset"), "tt") == (0.25, "sigma of 2 samples")


@pytest.mark.parametrize("bound, worst", [("max", 0.9), ("min", 0.7)])
def test_sample_rows_give_the_worst_sample(record, bound, worst):
    run = record["runs"]["sinter_pair"]
    run["values"] += [{"row": "beta", "where": f"tt sample {number}", "value": value, "unit": "", "netlist": ""}
                      for number, value in ((1, 0.8), (2, 0.9), (3, 0.7))]
    row = {"name": "beta", "figure": "stability.beta_max", bound: 0.85}
    assert tables.row_value(run, row, "tt") == (worst, "worst of 3 samples")


def test_missing_value_is_not_run(record):
    run = record["runs"]["sinter_pair"]
    assert tables.row_value(run, spec_row(run, "dc"), "fast_hot") == (None, "")
    lines = tables.results_lines(record, "fast_hot")
    dc = next(line for line in lines if line.startswith(f"| {tables.LABELS['dc']} |"))
    assert dc.count("not run") == 4


def test_agreement_is_in_the_model_column(record):
    line = next(line for line in tables.results_lines(record, "tt")
                if line.startswith(f"| {tables.LABELS['agreement']} |"))
    assert line.split(" | ")[2:] == ["not run", "not run", "+0.1953", "A |"]


# CONVERTER
def test_converter_table(record):
    lines = tables.converter_lines(record)
    assert lines[0].startswith("| Corner | Code | Overload mean code | Recovery (clocks) |")
    assert lines[2] == "| tt | 7 | -1.00000 | 18 | 0.24805 | -0.195 | 0.25000 | +0.195 | 0.098 | 1.264 | A |"
    assert lines[3] == "| slow_cold | 2 | -1.00000 | 15 | 0.25000 | 0.000 | 0.25000 | 0.000 | 0.111 | 1.168 | A |"
    assert lines[4] == "| fast_hot |" + " not run |" * 9 + " A |"


def test_recovery_that_never_comes(record):
    figures = record["runs"]["sinter_pair"]["benches"]["converter"]["figures"]
    figures["tt"]["recover_clocks"] = 1000
    assert tables.converter_lines(record)[2].split(" | ")[3] == "never"
    assert tables.recovery_text(999) == "999" and tables.recovery_text(None) == "not run"


def test_converter_not_run(record):
    del record["runs"]["sinter_pair"]["benches"]["converter"]
    assert tables.converter_lines(record) == ["The converter bench was not run."]


def test_readme_recovery_follows_the_overload_row(record):
    lines = tables.readme_lines(record)
    stability = next(number for number, line in enumerate(lines)
                     if line.startswith(f"| {tables.LABELS['stability']}"))
    assert lines[stability + 1] == ("| Clocks from the end of the overload until the code follows +0.25 FS | no limit "
                                    "| 18 | 15 | not run | extracted | `converter` | `sinter_pair` |")
    assert not any("first valid" in line or "`dc`" in line or "`sndr`" in line for line in lines)


@pytest.mark.parametrize("errors, low, high", [((0.1, -0.3, 0.2), "-0.3", "0.2"),
                                               ((0.1, 0.2, -0.3), "-0.3", "0.2")])
def test_key_parameters_take_min_and_max_over_corners(record, errors, low, high):
    figures = record["runs"]["sinter_pair"]["benches"]["converter"]["figures"]
    figures["fast_hot"] = dict(figures["slow_cold"])
    for corner, error in zip(("tt", "slow_cold", "fast_hot"), errors):
        figures[corner]["mean_error_signed_pct"] = error
    figures["fast_hot"]["recover_clocks"] = 1000
    rows = {line.split(" | ")[0][2:]: line.split(" | ")[1:] for line in tables.key_parameter_lines(record)[2:]}
    assert rows["512-clock mean error at +0.25 FS after the overload"][:3] == [low, "0.1", high]
    assert rows["Recovery from the overload"][:4] == ["15", "18", "never", "clocks"]


def test_datasheet_has_one_marker_pair_for_every_section(record):
    text = tables.DATASHEET.read_text()
    for name, lines in tables.sections(record).items():
        text = tables.replace_section(text, name, lines, tables.DATASHEET)
    assert "first_valid" not in text


# TABLES
def test_trim_without_a_bench_run(record):
    assert tables.trim_lines(record) == ["The trim bench was not run."]


def test_trim_prediction_is_derived_from_the_printed_figures(record):
    run = record["runs"]["sinter_pair"]
    run["benches"]["trim"] = {"kind": "command", "cells": [], "figures": {"tt": {
        "count": REPLICA_DESIGN_COUNT, "x1_wiring_pf": 0.0, "code": 7, "ugf_hz": 60000.0, "ugf_error_signed_pct": 0.0,
        "untrimmed_error_signed_pct": 0.0, "ugf_m40_error_pct": 1.0, "ugf_85_error_pct": -1.0}}}
    rows, derived = tables.trim_rows(record)
    assert derived
    tt = rows[0]
    assert tt[:4] == ["tt", f"{REPLICA_DESIGN_COUNT:g}", "0", "7"]
    assert tt[6] == "0.00"                     # the design count at code 7 predicts 60.0 kHz exactly
    assert [row[1] for row in rows[1:]] == ["not run", "not run"]


def test_markers(tmp_path):
    text = f"a\n{tables.begin_marker('x')}\nold\n{tables.end_marker('x')}\nb\n"
    assert tables.replace_section(text, "x", ["new"], "f") == \
        f"a\n{tables.begin_marker('x')}\nnew\n{tables.end_marker('x')}\nb\n"
    with pytest.raises(tables.TableError, match="one pair of markers for y"):
        tables.replace_section(text, "y", ["new"], "f")


def test_schematic_and_extracted_runs_share_a_line(tmp_path):
    schematic = tmp_path / "schematic" / "sinter_pair"
    shutil.copytree(CASE, schematic)
    (schematic / "netlists" / "sp_int1.spice").rename(schematic / "netlists" / "sp_int1.schematic.spice")
    values = schematic / "spec" / "values.csv"
    values.write_text(values.read_text().replace("dc,tt,0.1953", "dc,tt,0.3906"))
    both = collect.collect([CASE, schematic], "1353390")
    assert list(both["runs"]) == ["sinter_pair", "sinter_pair-schematic"]
    label = tables.LABELS["dc"]
    line = next(line for line in tables.results_lines(both, "tt") if line.startswith(f"| {label} |"))
    assert line == f"| {label} | at most 1.5 | 0.3906 | -0.1953 | not run | A, B |"
    again = tmp_path / "again" / "sinter_pair"
    shutil.copytree(schematic, again)
    with pytest.raises(collect.CollectError, match="schematic run of signoff/sinter_pair.toml is given twice"):
        collect.collect([CASE, schematic, again], "1353390")


# SUPPLY AND TEMPERATURE ENDS
def at_row(run, values):
    run["values"] += [{"row": "noise_crossings", "where": where, "value": value, "unit": "uV rms", "netlist": ""}
                      for where, value in values]
    return {"name": "noise_crossings", "figure": "noise.input_uv", "max": 20,
            "at": {"temp": [-40, 85], "vdd": [3.0, 3.6]}}


@pytest.mark.parametrize("low, high", [(11.3, 17.6), (17.6, 11.3)])
def test_at_row_gives_its_worst_point(record, low, high):
    run = record["runs"]["sinter_pair"]
    row = at_row(run, [("tt temp=-40 vdd=3.0", low), ("tt temp=85 vdd=3.0", high),
                       ("slow_cold temp=85 vdd=3.0", 30.0)])
    assert tables.row_value(run, row, "tt") == (17.6, "worst of 2 supply and temperature points")
    floor = {key: value for key, value in row.items() if key != "max"}
    assert tables.row_value(run, {**floor, "min": 1}, "tt")[0] == 11.3
    assert tables.row_value(run, row, "fast_hot") == (None, "")


def test_at_points_keep_their_order_and_corner(record):
    run = record["runs"]["sinter_pair"]
    row = at_row(run, [("tt temp=85 vdd=3.6", 2.0), ("tt_other temp=85 vdd=3.6", 9.0), ("tt temp=-40 vdd=3.0", 1.0),
                       ("tt sample 1", 5.0)])
    assert tables.at_points(run, row, "tt") == [("temp=85 vdd=3.6", 2.0), ("temp=-40 vdd=3.0", 1.0)]


def test_ends_table(record):
    run = record["runs"]["sinter_pair"]
    row = at_row(run, [("tt temp=-40 vdd=3.0", 11.3), ("tt temp=85 vdd=3.0", 15.2),
                       ("slow_cold temp=85 vdd=3.0", 17.6)])
    run["spec"] = [each for each in run["spec"] if not each.get("at")] + [row]
    lines = tables.ends_lines(record)
    header = lines.index("| Corner | -40 C, 3.0 V | 85 C, 3.0 V | Limit | Run |")
    assert lines[header + 2:header + 5] == ["| tt | 11.3 | 15.2 | at most 20 | A |",
                                            "| slow_cold | not run | 17.6 | at most 20 | A |",
                                            "| fast_hot | not run | not run | at most 20 | A |"]


def test_ends_table_without_values(record):
    run = record["runs"]["sinter_pair"]
    run["spec"] = [row for row in run["spec"] if not row.get("at")] + [at_row(run, [])]
    assert tables.ends_lines(record) == ["Run A has no value of `noise_crossings`."]
    run["spec"].pop()
    assert tables.ends_lines(record) == ["No row of the record is judged at several supply and temperature points."]


def test_setting_text():
    assert tables.setting_text("temp=-40 vdd=3.0") == "-40 C, 3.0 V"
    assert tables.setting_text("vdd=3.6 cload=4p") == "3.6 V, cload=4p"
