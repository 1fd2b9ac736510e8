import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_run" / "sinter_pair"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "datasheet" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


collect = load("collect")
plots = load("plots")


@pytest.fixture
def record():
    return collect.collect([CASE], "1353390")


def test_converter_points_of_the_main_run(record):
    assert plots.converter_points(record) == [("tt", 0.24805), ("slow_cold", 0.25)]


def test_converter_points_keep_the_corner_order(record):
    figures = record["runs"]["sinter_pair"]["benches"]["converter"]["figures"]
    figures["fast_hot"] = {"mean_code": 0.24609}
    figures["tt"]["mean_code"] = 0.25195
    assert plots.converter_points(record) == [("tt", 0.25195), ("slow_cold", 0.25), ("fast_hot", 0.24609)]


def test_missing_converter_bench_fails(record):
    del record["runs"]["sinter_pair"]["benches"]["converter"]
    with pytest.raises(plots.PlotError, match="no converter bench"):
        plots.converter_points(record)


def test_converter_bench_without_its_mean_fails(record):
    for figures in record["runs"]["sinter_pair"]["benches"]["converter"]["figures"].values():
        del figures["mean_code"]
    with pytest.raises(plots.PlotError, match="no converter bench"):
        plots.converter_points(record)


def test_transfer_plot_draws_the_converter_points(record, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "dc_transfer", lambda params, levels, settle, window: [(-0.5, -0.5), (0.25, 0.249)])
    path = tmp_path / "transfer.png"
    plots.plot_transfer({}, [(0.25, 0.24805)], plots.converter_points(record), "extracted", "1353390", path)
    assert path.stat().st_size > 10000


# NOISE AT THE SUPPLY AND TEMPERATURE ENDS
def with_places(record, totals):
    run = record["runs"]["sinter_pair"]
    figures = run["benches"]["noise"]["figures"]
    density = next(iter(run["noise_density"].values()))
    for place, total in totals.items():
        figures[place] = {"input_uv": total}
        run["noise_density"][place] = density
    return run


@pytest.mark.parametrize("first, second", [(17.6, 15.2), (15.2, 17.6)])
def test_worst_point_is_the_noisiest(record, first, second):
    run = with_places(record, {"slow_cold_temp_85_vdd_3.0": first, "tt_temp_85_vdd_3.6": second})
    expected = "slow_cold_temp_85_vdd_3.0" if first > second else "tt_temp_85_vdd_3.6"
    assert plots.worst_at_place(run) == expected


def test_corners_alone_have_no_worst_point(record):
    assert plots.worst_at_place(record["runs"]["sinter_pair"]) is None


def test_place_text():
    assert plots.place_text("slow_cold_temp_85_vdd_3.0") == "slow_cold process, 85 C, 3.0 V"
    assert plots.place_text("fast_hot_temp_-40_vdd_3.6") == "fast_hot process, -40 C, 3.6 V"


def test_noise_plot_with_a_worst_point(record, tmp_path):
    with_places(record, {"slow_cold_temp_85_vdd_3.0": 17.6})
    path = tmp_path / "noise.png"
    plots.plot_noise(record, path)
    assert path.stat().st_size > 10000
