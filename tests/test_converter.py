import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter" / "converter.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 3.3
PAIRS = [("int1_cp_ep", "xmod.xint1.cp", "xmod.xint1.ep", 56), ("bias_ibias_vssa", "ibias", "0", 1)]


def netlist(tmp_path):
    path = tmp_path / "netlist.inc"
    path.write_text("".join(f".include {cell}\n" for cell in sorted((ROOT / "spice").glob("sp_*.spice"))
                            if cell.stem not in ("sp_modulator", "sp_macro")))
    header = tmp_path / "header.inc"
    header.write_text(".param vdd=3.3\n")
    return header, path


# DECK
def test_deck_probes_every_npn13g2_of_the_loop(tmp_path):
    header, path = netlist(tmp_path)
    text, pairs = bench.converter_deck(header, path, 13)
    # 120 in sp_int1, 20 in sp_int2 and 12 in sp_bias
    assert sum(count for *_, count in pairs) == 152
    assert bench.SAVE_MARK not in text and bench.VCE_MARK not in text
    for label, collector, emitter, _ in pairs:
        assert f"let vce_{label}_w = {bench.probe(collector)} - {bench.probe(emitter)}" in text
    assert "v(xmod.xint1.cp) - v(xmod.xint1.ep)" in text
    assert "let vce_bias_ibias_vssa_w = v(ibias) - 0" in text
    assert ".ic v(xmod.hib)=0 v(xmod.lob)=0" in text
    assert "VT0 t0 0 {vdd}" in text and "VT3 t3 0 {vdd}" in text and "VT1 t1 0 0" in text


def test_deck_other_start_and_macro(tmp_path):
    header, path = netlist(tmp_path)
    text, pairs = bench.converter_deck(header, path, 7, start="dn", macro=True)
    assert ".ic v(xtop.xmod.hi)=0 v(xtop.xmod.lo)=0" in text
    assert "sp_macro" in text and "\nXMOD " not in text
    assert "v(xtop.xmod.xint1.cp) - v(xtop.xmod.xint1.ep)" in text
    assert sum(count for *_, count in pairs) == 152


def test_deck_without_its_start_line_fails(tmp_path, monkeypatch):
    header, path = netlist(tmp_path)
    deck = tmp_path / "converter.sp"
    deck.write_text(bench.DECK.read_text().replace(".ic v(xmod.hib)=0 v(xmod.lob)=0", ""))
    monkeypatch.setattr(bench, "DECK", deck)
    with pytest.raises(bench.BenchError, match="quantizer start"):
        bench.converter_deck(header, path, 7, start="dn")


# FIGURES
def write_run(run_dir, codes, y_at_window=(0.1, -0.2)):
    """codes.txt and integrators.txt of a run whose codes are given clock by clock."""
    run_dir.mkdir(parents=True, exist_ok=True)
    edges = bench.FIRST_EDGE_S + np.arange(len(codes)) * bench.PERIOD_S
    time = np.concatenate([[0.0], np.ravel(np.column_stack([edges + 0.1 * bench.PERIOD_S,
                                                            edges + 0.9 * bench.PERIOD_S]))])
    up = np.concatenate([[0.0], np.repeat(np.where(np.array(codes) > 0, VDD, 0.0), 2)])
    dn = np.concatenate([[0.0], np.repeat(np.where(np.array(codes) < 0, VDD, 0.0), 2)])
    (run_dir / "codes.txt").write_text("".join(f"{t:.9e} {u:.4f} {t:.9e} {d:.4f}\n" for t, u, d in zip(time, up, dn)))
    instant = bench.FIRST_EDGE_S + bench.WINDOW_FROM * bench.PERIOD_S
    samples = np.array([0.0, instant - 1e-9, instant + 1e-9, edges[-1] + bench.PERIOD_S])
    y1 = [0.0, y_at_window[0], y_at_window[0], 0.0]
    y2 = [0.0, y_at_window[1], y_at_window[1], 0.0]
    (run_dir / "integrators.txt").write_text("".join(f"{t:.9e} {a:.6f} {t:.9e} {b:.6f}\n"
                                                     for t, a, b in zip(samples, y1, y2)))


def log_text(vce, hi=0.0, lo=0.0):
    lines = [f"vdd_v = {VDD}", f"hi_start_v = {hi}", f"lo_start_v = {lo}"]
    lines += [f"vce_{label}_max_v = {value}" for (label, *_), value in zip(PAIRS, vce)]
    lines += [f"vce_{label}_avg_v = {value - 0.2}" for (label, *_), value in zip(PAIRS, vce)]
    lines += [f"{name}            =  1.5e+00 from=  2.000000e-04 to=  6.000010e-04" for name in bench.OPERATING_POINT]
    return "\n".join(lines) + "\n"


def quarter(count):
    return [1, 0, 0, 0] * (count // 4)


def test_figures_of_a_known_record(tmp_path):
    # 128 overload codes of -1, 20 held clocks of -1 after it, then a quarter of full scale
    codes = [-1] * 128 + [-1] * 20 + quarter(108) + [1, 1, 0, 0] + quarter(508)
    write_run(tmp_path, codes)
    result = bench.converter_figures(tmp_path, log_text([1.2, 0.9]), PAIRS)
    assert result["error"] == pytest.approx(100 * (129 / 512 - 0.25))
    assert result["overload_mean"] == -1.0
    assert 5 < result["recovery"] < 30
    assert result["vce_max_v"] == 1.2 and result["vce_worst"][0] == "int1_cp_ep"
    assert result["start_code"] == -1
    assert result["state"] == pytest.approx((0.1, -0.2, 0))
    assert result["deck"]["x1_cm_v"] == 1.5 and result["deck"]["vce_int1_cp_ep_avg_v"] == pytest.approx(1.0)


def test_a_negative_record_gives_a_negative_error(tmp_path):
    codes = [-1] * 256 + [-1, 0, 0, 0] * 128
    write_run(tmp_path, codes)
    result = bench.converter_figures(tmp_path, log_text([1.0, 1.1], hi=VDD, lo=VDD), PAIRS)
    assert result["error"] == pytest.approx(-50.0)
    assert result["recovery"] is None
    assert result["vce_worst"][0] == "bias_ibias_vssa"
    assert result["start_code"] == 1


def test_a_missing_vce_line_fails(tmp_path):
    write_run(tmp_path, [0] * bench.CLOCKS)
    with pytest.raises(ValueError, match="missing"):
        bench.converter_figures(tmp_path, log_text([1.0]), PAIRS)


def test_a_short_record_fails(tmp_path):
    write_run(tmp_path, [0] * (bench.CLOCKS - 10))
    with pytest.raises(ValueError, match="samples span"):
        bench.converter_figures(tmp_path, log_text([1.0, 1.1]), PAIRS)


def test_a_garbled_record_fails(tmp_path):
    write_run(tmp_path, [0] * bench.CLOCKS)
    (tmp_path / "codes.txt").write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        bench.converter_figures(tmp_path, log_text([1.0, 1.1]), PAIRS)


def test_signoff_arguments_are_refused_without_hand(monkeypatch, capsys):
    assert bench.main(["--start", "dn"]) == 1
    assert "go with --hand" in capsys.readouterr().err
