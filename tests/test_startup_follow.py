import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("startup_settle", ROOT / "benches" / "startup" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

VDD = 3.3
FIRST_EDGE_S = 10e-6 + 11e-9             # td=10u, then half of the edge from 10 to 12 ns
PERIOD_S = 1 / 1.28e6
HELD = [-1] * 72                         # clocks before the judged window
QUARTER = [1, 0, 0, 0] * 8


@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def write_codes(path, codes, swap=False, delay=20e-9, edge=1e-9):
    """wrdata file of v(up) and v(dn), each code set `delay` after its rising clock edge."""
    time = [0.0]
    up = [0.0]
    dn = [0.0]
    for n, code in enumerate(codes):
        start = FIRST_EDGE_S + n * PERIOD_S + delay
        time += [start, start + edge]
        up += [up[-1], VDD if code == 1 else 0.0]
        dn += [dn[-1], VDD if code == -1 else 0.0]
    time.append(FIRST_EDGE_S + len(codes) * PERIOD_S)
    up.append(up[-1])
    dn.append(dn[-1])
    time, up, dn = np.array(time), np.array(up), np.array(dn)
    if swap:
        up, dn = dn, up
    np.savetxt(path, np.column_stack([time, up, time, dn]))


def write_tails(path, tau1_s, tau2_s, stop_s=91.261e-6):
    """Emitter voltages of both tails: half of design at the ramp end, then exponential."""
    time = np.linspace(0, stop_s, 9127)
    columns = []
    for tau, block in ((tau1_s, "int1"), (tau2_s, "int2")):
        final_v = settle.DESIGN_TAIL_A[block] * settle.UNIT_EMITTER_OHM / settle.UNITS[block]
        value = 0.5 * final_v * time / settle.RAMP_END_S
        after = time >= settle.RAMP_END_S
        value[after] = final_v * (1 - 0.5 * np.exp(-(time[after] - settle.RAMP_END_S) / tau))
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


def run_folder(tmp_path, codes, swap=False, tau1_s=1e-6, tau2_s=1e-6):
    write_codes(tmp_path / "codes.txt", codes, swap)
    write_tails(tmp_path / "tails.txt", tau1_s, tau2_s)
    (tmp_path / "run.log").write_text(f"vdd_v = {VDD:e}\n")
    return tmp_path


def figures(capsys, folder):
    settle.main(["settle.py", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# DECK
def test_record_ends_on_the_last_judged_clock():
    deck = (ROOT / "benches" / "startup" / "startup.sp").read_text().lower()
    assert ") r=0 td=10u" in deck
    stop = next(line.split()[2] for line in deck.splitlines() if line.startswith("tran "))
    assert stop.endswith("u")
    clocks = (float(stop[:-1]) * 1e-6 - FIRST_EDGE_S) / PERIOD_S
    assert clocks == pytest.approx(settle.RECORD_CLOCKS, abs=0.01)
    assert "wrdata codes.txt v(up) v(dn)" in deck


# FOLLOW ERROR
def test_quarter_scale_after_held_codes_has_no_error(tmp_path):
    # the held codes before the window give -125 % FS if the window is misplaced
    write_codes(tmp_path / "codes.txt", HELD + QUARTER)
    error, mean = settle.follow_figures(tmp_path / "codes.txt", VDD)
    assert error == pytest.approx(0.0, abs=1e-12)
    assert mean == pytest.approx(0.25)


@pytest.mark.parametrize("window, expected", [
    ([1, 1, 0, 0] * 8, 25.0),
    ([1, 0, 0, 0, 0, 0, 0, 0] * 4, -12.5),
    ([1] * 32, 75.0),
    ([-1] * 32, -125.0),
])
def test_error_has_its_sign_and_scale(tmp_path, window, expected):
    write_codes(tmp_path / "codes.txt", [0] * 72 + window)
    error, mean = settle.follow_figures(tmp_path / "codes.txt", VDD)
    assert error == pytest.approx(expected)
    assert mean == pytest.approx(0.25 + expected / 100)


def test_swapped_up_and_dn_read_as_the_opposite_input(tmp_path):
    write_codes(tmp_path / "codes.txt", HELD + QUARTER, swap=True)
    error, mean = settle.follow_figures(tmp_path / "codes.txt", VDD)
    assert error == pytest.approx(-50.0)
    assert mean == pytest.approx(-0.25)


def test_sampling_reads_the_code_decided_at_each_edge(tmp_path):
    # read one clock late, the last code of the window would be the previous one
    window = [0] * 31 + [1]
    write_codes(tmp_path / "codes.txt", [0] * 72 + window)
    error, _ = settle.follow_figures(tmp_path / "codes.txt", VDD)
    assert error == pytest.approx(100.0 * (1 / 32 - 0.25))


def test_short_record_fails(tmp_path):
    write_codes(tmp_path / "codes.txt", (HELD + QUARTER)[:-2])
    with pytest.raises(ValueError):
        settle.follow_figures(tmp_path / "codes.txt", VDD)


def test_garbled_records_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        settle.follow_figures(tmp_path / "codes.txt", VDD)
    write_codes(tmp_path / "codes.txt", HELD + QUARTER)
    text = (tmp_path / "codes.txt").read_text().splitlines()
    (tmp_path / "codes.txt").write_text("\n".join(text[:5] + ["1e-6 nan 1e-6 0"] + text[5:]))
    with pytest.raises(ValueError):
        settle.follow_figures(tmp_path / "codes.txt", VDD)
    (tmp_path / "codes.txt").write_text("\n".join(text[:5] + ["1e-6 0.0"] + text[5:]))
    with pytest.raises(ValueError):
        settle.follow_figures(tmp_path / "codes.txt", VDD)
    write_codes(tmp_path / "codes.txt", HELD + QUARTER)
    rows = np.loadtxt(tmp_path / "codes.txt")
    rows[:, 3] = rows[:, 1]
    np.savetxt(tmp_path / "codes.txt", rows)
    with pytest.raises(ValueError):                 # UP and DN asserted together
        settle.follow_figures(tmp_path / "codes.txt", VDD)


# WHOLE SCRIPT
def test_script_prints_settle_and_follow_figures(tmp_path, capsys):
    found = figures(capsys, run_folder(tmp_path, HELD + QUARTER))
    assert found["follow_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert found["follow_error_signed_pct"] == pytest.approx(0.0, abs=1e-4)
    assert found["follow_mean_code"] == pytest.approx(0.25)
    assert found["settle_us"] == pytest.approx(np.log(25), abs=0.02)
    assert found["tail_int1_ua"] == pytest.approx(80.0, abs=0.01)
    assert found["tail_int2_ua"] == pytest.approx(40.0, abs=0.01)


def test_script_prints_the_magnitude_of_a_negative_error(tmp_path, capsys):
    found = figures(capsys, run_folder(tmp_path, HELD + QUARTER, swap=True))
    assert found["follow_error_pct"] == pytest.approx(50.0)
    assert found["follow_error_signed_pct"] == pytest.approx(-50.0)


@pytest.mark.parametrize("tau1_s, tau2_s", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_script_takes_the_slower_tail_in_either_order(tmp_path, capsys, tau1_s, tau2_s):
    found = figures(capsys, run_folder(tmp_path, HELD + QUARTER, tau1_s=tau1_s, tau2_s=tau2_s))
    assert found["settle_us"] == pytest.approx(3 * np.log(25), abs=0.02)
    assert min(found["settle_int1_us"], found["settle_int2_us"]) == pytest.approx(np.log(25), abs=0.02)


def test_script_fails_without_the_supply_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, HELD + QUARTER)
    (folder / "run.log").write_text("tran done\n")
    with pytest.raises(ValueError):
        settle.main(["settle.py", str(folder)])
    (folder / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        settle.main(["settle.py", str(folder)])


def test_script_fails_without_codes(tmp_path):
    folder = run_folder(tmp_path, HELD + QUARTER)
    (folder / "codes.txt").unlink()
    with pytest.raises(FileNotFoundError):
        settle.main(["settle.py", str(folder)])
