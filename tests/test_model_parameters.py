import copy
import json
from pathlib import Path

import pytest

from model.loop import INT1_UGF_HZ, VTH_V, bank_ratio, design_loop
from model.parameters import at_code, ideal_parameters, load_parameters, validate

CASES = Path(__file__).parent / "cases"


def typical():
    return json.loads((CASES / "model_tt.json").read_text())


def test_typical_file_loads():
    params = load_parameters(CASES / "model_tt.json")
    assert params["corner"] == "tt"
    assert params["int1"]["beta"] == 0.869
    assert params["int2"]["weights"]["dac"] == 0.4164
    assert params["quantizer"]["vth_neg_v"] == -0.0398
    assert params["dac"]["rise_s"] == 8e-9
    assert params["trim"]["code"] == 7 and isinstance(params["trim"]["code"], int)
    assert params["noise"]["freq_hz"] == [100.0, 1000.0, 10000.0, 20000.0]
    assert params["input"]["source_ohm"] == 500.0


def test_missing_file():
    with pytest.raises(FileNotFoundError):
        load_parameters(CASES / "model_absent.json")


@pytest.mark.parametrize("name, message", [
    ("model_garbled.json", "not JSON"),
    ("model_missing_key.json", "int2.beta"),
    ("model_string_value.json", "int1.pole_hz"),
    ("model_nan.json", "int1.ugf_hz"),
    ("model_infinite.json", "dac.vref_v"),
    ("model_noise_ragged.json", "noise"),
])
def test_broken_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        load_parameters(CASES / name)


@pytest.mark.parametrize("section, key, value", [
    ("int1", "gain_a", True),
    ("int1", "gain_a", None),
    ("int2", "swing_v", 0.0),
    ("quantizer", "vth_pos_v", -0.04),
    ("quantizer", "vth_neg_v", 0.04),
    ("quantizer", "hysteresis_v", 0.09),
    ("dac", "ron_ohm", -1.0),
    ("trim", "code", 16),
    ("trim", "code", 6.5),
])
def test_values_out_of_range_fail(section, key, value):
    data = typical()
    data[section][key] = value
    with pytest.raises(ValueError):
        validate(data)


def test_missing_sections_fail():
    for section in ("corner", "int1", "quantizer", "dac", "trim", "noise", "input"):
        data = typical()
        del data[section]
        with pytest.raises(ValueError, match=section):
            validate(data)
    data = typical()
    del data["int1"]["weights"]["feedback"]
    with pytest.raises(ValueError, match="int1.weights.feedback"):
        validate(data)


def test_noise_table_order():
    data = typical()
    data["noise"]["freq_hz"] = [100.0, 10000.0, 1000.0, 20000.0]
    with pytest.raises(ValueError, match="rising"):
        validate(data)


def test_negative_beta_is_kept():
    # Rpos on the wrong node gives beta near -0.84, which the model must run rather than refuse
    data = typical()
    data["int2"]["beta"] = -0.84
    assert validate(data)["int2"]["beta"] == -0.84


def test_ideal_parameters_realise_the_design_loop():
    params = ideal_parameters()
    loop = design_loop()
    assert params["corner"] == "ideal"
    assert params["int1"]["ugf_hz"] == INT1_UGF_HZ
    assert params["int1"]["weights"]["feedback"] == pytest.approx(loop.a_r)
    assert params["int2"]["weights"]["input"] == params["int2"]["weights"]["dac"] == pytest.approx(loop.k2)
    assert params["quantizer"]["vth_pos_v"] == -params["quantizer"]["vth_neg_v"] == VTH_V
    assert params["int1"]["beta"] == params["int2"]["beta"] == 0.0
    assert max(params["noise"]["input_v_rthz"]) == 0.0
    assert validate(copy.deepcopy(params)) == params


def test_moving_the_trim_code():
    params = load_parameters(CASES / "model_tt.json")
    larger = at_code(params, 12)
    assert larger["trim"]["code"] == 12 and params["trim"]["code"] == 7
    for block in ("int1", "int2"):
        # more capacitance, lower f_u
        assert larger[block]["ugf_hz"] == pytest.approx(params[block]["ugf_hz"] * bank_ratio(7) / bank_ratio(12))
        assert larger[block]["ugf_hz"] < params[block]["ugf_hz"]
    assert at_code(larger, 7)["int1"]["ugf_hz"] == pytest.approx(params["int1"]["ugf_hz"])
    with pytest.raises(ValueError):
        at_code(params, 16)
