import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_run" / "sinter_pair"

spec = importlib.util.spec_from_file_location("collect", ROOT / "benches" / "datasheet" / "collect.py")
collect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(collect)


# LOG LINES
def test_meas_echo_and_print_lines():
    text = ("Circuit: deck\n"
            "vdd_v = 3.3000000000e+00\n"
            "x1_cm_v             =  1.543529e+00 from=  5.000000e-05 to=  4.500010e-04\n"
            "y1_peak_v           =  2.705237e-01 at=  1.640921e-04\n"
            "delay_s             =  8.976487e-09 targ=  1.100898e-06 trig=  1.091921e-06\n"
            "Model SNDR record: SNDR 66.49 dB\n")
    assert collect.parse_figures(text) == {"vdd_v": 3.3, "x1_cm_v": 1.543529, "y1_peak_v": 0.2705237,
                                           "delay_s": 8.976487e-09}


def test_noise_contributions_are_left_out():
    text = "inoise_total = 2.18e-05\ninoise_total_rsn = 5.4e-07\nonoise_total_r.xint.x9.r1_thermal = 0.0\n"
    assert collect.parse_figures(text) == {"inoise_total": 2.18e-05}


def test_repeated_figure_keeps_every_differing_value():
    assert collect.parse_figures("a = 1\na = 1\n") == {"a": 1.0}
    assert collect.parse_figures("a = 1\na = 2\na = 3\n") == {"a": [1.0, 2.0, 3.0]}


@pytest.mark.parametrize("line", ["beta1 = failed", "beta1 = nan", "beta1 = inf", "beta1 = 0.8 volts",
                                  "beta1 ="])
def test_garbled_figure_fails(line):
    with pytest.raises(collect.CollectError, match="beta1|unparsed"):
        collect.parse_figures(f"beta0 = 0.8\n{line}\n")


def test_decimated_noise_keeps_both_ends():
    frequency = [100.0 * 10 ** (i / 20) for i in range(51)]
    density = [1e-7 + i * 1e-9 for i in range(51)]
    kept = collect.decimate(frequency, density)
    assert len(kept["freq_hz"]) == 26
    assert kept["freq_hz"][0] == frequency[0] and kept["freq_hz"][-1] == frequency[-1]
    assert kept["input_v_rthz"][1] == pytest.approx(density[2])


# RUN FOLDER
def test_run_folder(tmp_path):
    record = collect.collect([CASE], "1353390")
    assert "collect.py" in record["generated"] and "1353390" in record["generated"]
    run = record["runs"]["sinter_pair"]
    assert run["views"] == {"schematic": ["sp_int2"], "extracted": ["sp_int1"]}
    converter = run["benches"]["converter"]
    assert converter["kind"] == "command" and "sp_int1" in converter["cells"]
    assert sorted(converter["figures"]) == ["slow_cold", "tt"]
    tt = converter["figures"]["tt"]
    assert (tt["mean_error_signed_pct"], tt["recover_clocks"], tt["vce_max_v"], tt["trim_code"]) == \
        (-0.1953, 18, 1.2637, 7)
    assert (tt["dc_agree_signed_pct"], tt["model_windows_spread_pct"]) == (0.1953, 0.0975)
    assert converter["figures"]["slow_cold"]["recover_clocks"] == 15
    assert run["samples"]["offset"]["tt"] == {"1": {"input_mv": 1.25, "gain_dc": 20.8},
                                            "2": {"input_mv": -0.75, "gain_dc": 20.9}}
    assert run["benches"]["noise"]["figures"]["tt"] == {"input_to_31k_uv": 21.834827274,
                                                        "inoise_total": 2.1834827274e-05, "input_uv": 16.642}
    assert run["benches"]["model"]["figures"]["tt"]["sndr_db"] == 66.49
    assert run["model_parameters"]["model"]["tt"]["int1"]["gain_a"] == 7.32
    assert len(run["noise_density"]["tt"]["freq_hz"]) == 26
    assert {"row": "dc", "where": "tt", "value": 0.1953, "unit": "% FS", "netlist": "schematic"} in run["values"]
    assert {"bench": "trim", "reason": "no folder spec/trim in the run"} in run["not_run"]
    assert any(row["name"] == "dc_typical" and row["max"] == 1.5 for row in run["spec"])
    assert {row["name"]: row["figure"] for row in run["spec"] if row["name"] in ("dc", "vce", "agreement")} == {
        "dc": "converter.mean_error_pct", "vce": "converter.vce_max_v", "agreement": "converter.dc_agree_pct"}
    assert not {"dc", "overload", "sndr"} & set(run["benches"])


def copy_case(tmp_path):
    target = tmp_path / "sinter_pair"
    shutil.copytree(CASE, target)
    return target


def test_missing_log_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "noise" / "tt" / "post.log").unlink()
    with pytest.raises(collect.CollectError, match="noise/tt/post.log: log missing"):
        collect.collect([run], "1353390")
    run = copy_case(tmp_path / "again")
    (run / "spec" / "converter" / "slow_cold" / "command.log").unlink()
    with pytest.raises(collect.CollectError, match="converter/slow_cold/command.log: log missing"):
        collect.collect([run], "1353390")


@pytest.mark.parametrize("name", ["recover_clocks", "model_windows_spread_pct", "mean_code"])
def test_missing_converter_figure_fails(tmp_path, name):
    run = copy_case(tmp_path)
    log = run / "spec" / "converter" / "tt" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(f"{name} =")))
    with pytest.raises(collect.CollectError, match=f"converter/tt: converter printed no {name}"):
        collect.collect([run], "1353390")


def test_missing_bench_is_listed_as_not_run(tmp_path):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "converter")
    record = collect.collect([run], "1353390")
    assert {"bench": "converter", "reason": "no folder spec/converter in the run"} in \
        record["runs"]["sinter_pair"]["not_run"]


def test_missing_noise_density_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "noise" / "tt" / "input_noise.txt").unlink()
    with pytest.raises(collect.CollectError, match="input_noise.txt"):
        collect.collect([run], "1353390")


def test_garbled_log_fails(tmp_path):
    run = copy_case(tmp_path)
    with (run / "spec" / "offset" / "tt_sample_2" / "run.log").open("a") as log:
        log.write("pair_offset_mv = failed\n")
    with pytest.raises(collect.CollectError, match="tt_sample_2/run.log:3"):
        collect.collect([run], "1353390")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(collect.CollectError, match="run folder missing"):
        collect.collect([tmp_path / "sinter_pair"], "1353390")


def test_other_configuration_fails(tmp_path):
    other = tmp_path / "elsewhere"
    shutil.copytree(CASE, other)
    with pytest.raises(collect.CollectError, match="not a run of"):
        collect.collect([other], "1353390")


def test_main_configuration_is_required(tmp_path):
    run = copy_case(tmp_path)
    int1 = tmp_path / "sinter_pair_int1"
    run.rename(int1)
    report = json.loads((int1 / "report.json").read_text())
    (int1 / "report.json").write_text(json.dumps({**report, "name": "sinter_pair_int1"}))
    with pytest.raises(collect.CollectError, match="no run of signoff/sinter_pair.toml"):
        collect.collect([int1], "1353390")


def test_command_line(tmp_path):
    out = tmp_path / "record.json"
    assert collect.main([str(CASE), "--commit", "1353390", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["commit"] == "1353390"
    assert collect.main([str(tmp_path / "none" / "sinter_pair"), "--commit", "1353390", "--out", str(out)]) == 1


def test_folder_of_runs_and_sibling(tmp_path):
    main = copy_case(tmp_path)
    int1 = tmp_path / "sinter_pair_int1"
    int1.mkdir()
    assert collect.run_folders([tmp_path]) == [main, int1]
    assert collect.run_folders([main]) == [main, int1]
    assert collect.run_folders([main, int1]) == [main, int1]


# SIGNOFF SIM FOLDERS
def test_sim_folder_is_a_run_without_verdict(tmp_path):
    run = tmp_path / "sinter_pair"
    shutil.copytree(CASE, run)
    (run / "report.json").unlink()
    (run / ".signoff").write_text("")
    record = collect.collect([run], "1353390")
    found = record["runs"]["sinter_pair"]
    assert found["command"] == "signoff sim"
    assert found["verdict"] == "none (not a sign-off)"


def test_folder_without_report_or_sim_mark_fails(tmp_path):
    run = tmp_path / "sinter_pair"
    shutil.copytree(CASE, run)
    (run / "report.json").unlink()
    with pytest.raises(collect.CollectError, match="report.json: missing"):
        collect.collect([run], "1353390")
