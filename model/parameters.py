import copy
import json
import math
from pathlib import Path

from model.loop import FULL_SCALE_V, INT1_UGF_HZ, TRIM_DESIGN_CODE, VTH_V, design_loop, ugf_at_code

# SCHEMA OF THE PARAMETER FILE
INTEGRATOR_KEYS = ("gain_a", "swing_v", "offset_v", "node_ratio", "beta", "ugf_hz", "pole_hz")
WEIGHT_KEYS = ("input", "dac", "feedback")
QUANTIZER_KEYS = ("vth_pos_v", "vth_neg_v", "hysteresis_v", "delay_s", "preamp_lag_s")
DAC_KEYS = ("vref_v", "ron_ohm", "r_d1_ohm", "rise_s", "fall_s")
TRIM_KEYS = ("code", "design_code")
INPUT_KEYS = ("full_scale_v", "source_ohm")

# PAIR GAINS OF THE DESIGN (benches/int1 and benches/int2 at tt)
IDEAL_GAIN_A = {"int1": 7.12, "int2": 8.21}
IDEAL_SWING_V = 1e6         # tanh stays linear over any y'
IDEAL_NODE_RATIO = 1e9      # leak pole far below 1 Hz
IDEAL_POLE_HZ = 1e12
IDEAL_R_D1_OHM = 100e3


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError("%s is not a number: %r" % (where, value))
    if not math.isfinite(value):
        raise ValueError("%s is not finite: %r" % (where, value))
    return float(value)


def _section(data, key, where=""):
    name = where + key
    if key not in data:
        raise ValueError("missing key %s" % name)
    if not isinstance(data[key], dict):
        raise ValueError("%s is not an object" % name)
    return data[key]


def _numbers(section, keys, where):
    values = {}
    for key in keys:
        if key not in section:
            raise ValueError("missing key %s.%s" % (where, key))
        values[key] = _number(section[key], "%s.%s" % (where, key))
    return values


def _positive(values, keys, where, allow_zero=False):
    for key in keys:
        if values[key] < 0 or (values[key] == 0 and not allow_zero):
            raise ValueError("%s.%s must be %s: %r" % (where, key, "at least 0" if allow_zero else "positive", values[key]))


def _integrator(data, name):
    section = _section(data, name)
    values = _numbers(section, INTEGRATOR_KEYS, name)
    _positive(values, ("gain_a", "swing_v", "node_ratio", "ugf_hz", "pole_hz"), name)
    values["weights"] = _numbers(_section(section, "weights", name + "."), WEIGHT_KEYS, name + ".weights")
    _positive(values["weights"], WEIGHT_KEYS, name + ".weights", allow_zero=True)
    return values


def _noise(data):
    section = _section(data, "noise")
    lists = {}
    for key in ("freq_hz", "input_v_rthz"):
        if key not in section:
            raise ValueError("missing key noise.%s" % key)
        if not isinstance(section[key], list) or not section[key]:
            raise ValueError("noise.%s is not a list of numbers" % key)
        lists[key] = [_number(value, "noise.%s[%d]" % (key, index)) for index, value in enumerate(section[key])]
    if len(lists["freq_hz"]) != len(lists["input_v_rthz"]):
        raise ValueError("noise.freq_hz has %d points and noise.input_v_rthz %d"
                         % (len(lists["freq_hz"]), len(lists["input_v_rthz"])))
    frequencies = lists["freq_hz"]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("noise.freq_hz must be positive and rising")
    if any(density < 0 for density in lists["input_v_rthz"]):
        raise ValueError("noise.input_v_rthz must not be negative")
    return lists


def validate(data):
    """Checked copy of a parameter set, every number as a float."""
    if not isinstance(data, dict):
        raise ValueError("parameter set is not an object")
    if "corner" not in data:
        raise ValueError("missing key corner")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError("corner is not a name: %r" % (data["corner"],))
    params = {"corner": data["corner"]}
    params["int1"] = _integrator(data, "int1")
    params["int2"] = _integrator(data, "int2")

    quantizer = _numbers(_section(data, "quantizer"), QUANTIZER_KEYS, "quantizer")
    _positive(quantizer, ("hysteresis_v", "delay_s", "preamp_lag_s"), "quantizer", allow_zero=True)
    if not quantizer["vth_neg_v"] < 0 < quantizer["vth_pos_v"]:
        raise ValueError("quantizer trips must lie either side of zero: %r, %r"
                         % (quantizer["vth_neg_v"], quantizer["vth_pos_v"]))
    if quantizer["hysteresis_v"] >= quantizer["vth_pos_v"] - quantizer["vth_neg_v"]:
        raise ValueError("quantizer.hysteresis_v is not below the span of the trips")
    params["quantizer"] = quantizer

    dac = _numbers(_section(data, "dac"), DAC_KEYS, "dac")
    _positive(dac, ("vref_v", "r_d1_ohm"), "dac")
    _positive(dac, ("ron_ohm", "rise_s", "fall_s"), "dac", allow_zero=True)
    params["dac"] = dac

    trim = _numbers(_section(data, "trim"), TRIM_KEYS, "trim")
    for key in TRIM_KEYS:
        if trim[key] != int(trim[key]) or not 0 <= trim[key] <= 15:
            raise ValueError("trim.%s is not a code from 0 to 15: %r" % (key, trim[key]))
        trim[key] = int(trim[key])
    params["trim"] = trim

    params["noise"] = _noise(data)

    source = _numbers(_section(data, "input"), INPUT_KEYS, "input")
    _positive(source, ("full_scale_v",), "input")
    _positive(source, ("source_ohm",), "input", allow_zero=True)
    params["input"] = source
    return params


def load_parameters(path):
    """Read and check the model's parameter file (JSON, SI units)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("no parameter file %s" % path)
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError("%s is not JSON: %s" % (path, error)) from None
    return validate(data)


def ideal_parameters(corner="ideal"):
    """Ideal blocks that realise the design loop of loop_design."""
    loop = design_loop()

    def integrator(name, ugf_hz, weights):
        return {"gain_a": IDEAL_GAIN_A[name], "swing_v": IDEAL_SWING_V, "offset_v": 0.0,
                "node_ratio": IDEAL_NODE_RATIO, "beta": 0.0, "ugf_hz": ugf_hz,
                "pole_hz": IDEAL_POLE_HZ, "weights": weights}

    data = {
        "corner": corner,
        "int1": integrator("int1", INT1_UGF_HZ, {"input": 1.0, "dac": 1.0, "feedback": loop.a_r}),
        "int2": integrator("int2", loop.wu2 / (2 * math.pi), {"input": loop.k2, "dac": loop.k2, "feedback": 0.0}),
        "quantizer": {"vth_pos_v": VTH_V, "vth_neg_v": -VTH_V, "hysteresis_v": 0.0,
                      "delay_s": 0.0, "preamp_lag_s": 0.0},
        "dac": {"vref_v": FULL_SCALE_V, "ron_ohm": 0.0, "r_d1_ohm": IDEAL_R_D1_OHM, "rise_s": 0.0, "fall_s": 0.0},
        "trim": {"code": TRIM_DESIGN_CODE, "design_code": TRIM_DESIGN_CODE},
        "noise": {"freq_hz": [1.0, 1e6], "input_v_rthz": [0.0, 0.0]},
        "input": {"full_scale_v": FULL_SCALE_V, "source_ohm": 0.0},
    }
    return validate(data)


def at_code(params, code):
    """The same corner with the bank of both integrators moved to another code."""
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError("not a trim code: %r" % (code,))
    moved = copy.deepcopy(params)
    for block in ("int1", "int2"):
        moved[block]["ugf_hz"] = float(ugf_at_code(params[block]["ugf_hz"], params["trim"]["code"], int(code)))
    moved["trim"]["code"] = int(code)
    return moved
