import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HAND_RUN = ROOT / "benches" / "hand_run"


def run(tmp_path, *extra):
    # A stand-in ngspice on PATH, so only the written deck is checked
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    stub = bin_dir / "ngspice"
    stub.write_text("#!/bin/sh\nexit 0\n")
    stub.chmod(0o755)
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/sp_modulator.spice\n.end\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")
    result = subprocess.run([str(HAND_RUN), str(deck), "tt", str(tmp_path / "run")] + [str(f) for f in extra],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    written = tmp_path / "run" / "run.sp"
    return result, written.read_text() if written.exists() else ""


def included(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include ")]


def test_schematics_without_extra_netlist(tmp_path):
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [Path(path).name for path in included(text)]
    assert "sp_int1.spice" in names and "sp_int2.spice" in names


def test_top_levels_are_left_to_the_deck(tmp_path):
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [Path(path).name for path in included(text)]
    assert "sp_replica.spice" in names
    # The stand-in deck includes sp_modulator itself, once
    assert names.count("sp_modulator.spice") == 1
    assert "sp_macro.spice" not in names


def test_extracted_netlist_replaces_its_cell_only(tmp_path):
    netlist = tmp_path / "extracted" / "sp_int1.spice"
    netlist.parent.mkdir()
    netlist.write_text("* extracted\n.subckt sp_int1 a b\n.ends sp_int1\n")
    result, text = run(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    paths = included(text)
    assert str(ROOT / "spice" / "sp_int1.spice") not in paths
    assert str(netlist) in paths
    assert str(ROOT / "spice" / "sp_int2.spice") in paths


def test_missing_netlist_fails(tmp_path):
    result, _ = run(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
