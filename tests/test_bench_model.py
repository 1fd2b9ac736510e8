import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", DECKS / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def device(path, name):
    """Model and size of one device line, without its nodes."""
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == name.lower():
            return " ".join(field for field in fields if "=" in field or field in ("rppd",))
    raise AssertionError(f"{name} not in {path}")


# DECKS AGAINST THE SCHEMATICS
@pytest.mark.parametrize("deck", ["quantizer.sp", "dac.sp"])
def test_dac_resistors_match_the_integrators(deck):
    rd1 = device(ROOT / "spice" / "sp_int1.spice", "XRDP")
    rd2 = device(ROOT / "spice" / "sp_int2.spice", "XRDP")
    assert device(DECKS / deck, "XRd1p") == rd1
    assert device(DECKS / deck, "XRd1n") == rd1
    assert device(DECKS / deck, "XRd2p") == rd2
    assert device(DECKS / deck, "XRd2n") == rd2


def test_quantizer_stimulus_matches_the_script():
    text = (DECKS / "quantizer.sp").read_text()
    params = dict(re.findall(r"(\w+)=([-\w.]+)", " ".join(l for l in text.splitlines() if l.startswith(".param"))))
    assert float(params["step"].rstrip("m")) * 1e-3 == pytest.approx(bench.RAMP_STEP_V)
    assert float(params["ha"].rstrip("m")) * 1e-3 == pytest.approx(bench.RAMP_START_V)
    assert float(params["td"].rstrip("n")) * 1e-9 == pytest.approx(bench.FIRST_EDGE_S)
    assert float(params["per"].rstrip("n")) * 1e-9 == pytest.approx(bench.PERIOD_S)
    assert f"{{td+{bench.RAMP_EDGES - 1}*per}} {{hb}}" in text


# DECK EDITS
def test_code_pins():
    text = "* TRIM CODE 7\nVT0 t0 0 {vdd}\nVT1 t1 0 {vdd}\nVT2 t2 0 {vdd}\nVT3 t3 0 0\n"
    out = bench.set_code(text, 10, "deck")
    assert "* TRIM CODE 10" in out
    assert re.search(r"(?m)^VT0 t0 0 0$", out)
    assert re.search(r"(?m)^VT1 t1 0 \{vdd\}$", out)
    assert re.search(r"(?m)^VT2 t2 0 0$", out)
    assert re.search(r"(?m)^VT3 t3 0 \{vdd\}$", out)


def test_code_pins_missing_fail():
    with pytest.raises(bench.BenchError):
        bench.set_code("VT0 t0 0 {vdd}\nVT1 t1 0 {vdd}\nVT2 t2 0 {vdd}\n", 3, "deck")


def test_param_edit():
    out = bench.set_param(".param cm=1.74 per=781.25n\n", "cm", 1.8123456, "deck")
    assert out.startswith(".param cm=1.81235 per=781.25n")
    with pytest.raises(bench.BenchError):
        bench.set_param(".param per=781.25n\n", "cm", 1.8, "deck")


def test_includes_held_by_the_netlist_are_dropped(tmp_path):
    netlist = tmp_path / "netlist.inc"
    netlist.write_text(f".include {ROOT / 'spice' / 'sp_modulator.spice'}\n")
    body = "* top\n.include spice/sp_modulator.spice\nR1 a 0 1k\n"
    assert ".include" not in bench.resolve_includes(body, netlist, "deck")


def test_includes_made_absolute(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sp_int1 a b\n.ends\n")
    out = bench.resolve_includes(".include spice/sp_modulator.spice\n", netlist, "deck")
    assert out == f".include {ROOT / 'spice' / 'sp_modulator.spice'}"


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(bench.BenchError):
        bench.resolve_includes(".include spice/no_such_block.spice\n", netlist, "deck")


# OPERATING POINT
def test_transient_op_fallback_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(bench.BenchError):
        bench.check_operating_point("int1", log)
    bench.check_operating_point("int1", "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("deck", ["int1.sp", "int2.sp"])
def test_sweep_copy_has_its_own_bias(deck):
    nodes = {}
    for line in (DECKS / deck).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XINT", "XSW"):
            nodes[fields[0]] = fields[-6:-3]                 # vtail, vcas, clamp
    assert set(nodes) == {"XINT", "XSW"}
    assert not set(nodes["XINT"]) & set(nodes["XSW"])
