import pytest

from measure.hierarchy import collector_emitter_pairs, devices, netlist_lines, subcircuits

CELLS = """\
.subckt pair inp inn out vss
XQ1 out inp tail vss npn13G2 Nx=1
XQ2 out
+ inn tail vss npn13G2
XQ3 tail bias vss vss npn13G2
XR1 out vss rppd w=1u l=2u
.ends pair
.subckt stage a b c gnd
XP a b mid gnd pair
XQ4 c mid gnd gnd npn13G2
.ends
"""

DECK = """\
title
.include cells.spice
XTOP n1 n2 n3 0 stage
.control
x_not_an_instance = 1
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    return path


def test_flat_names_follow_the_ports(deck):
    found = devices(subcircuits(netlist_lines(deck)), "stage", ["n1", "n2", "n3", "0"], "xtop", "npn13g2")
    nodes = {".".join(path): flat for path, _, flat in found}
    assert nodes == {
        "xtop.xp.xq1": ["xtop.mid", "n1", "xtop.xp.tail", "0"],
        "xtop.xp.xq2": ["xtop.mid", "n2", "xtop.xp.tail", "0"],
        "xtop.xp.xq3": ["xtop.xp.tail", "xtop.xp.bias", "0", "0"],
        "xtop.xq4": ["n3", "xtop.mid", "0", "0"],
    }


def test_pairs_count_devices_that_share_nets(deck):
    pairs = collector_emitter_pairs(netlist_lines(deck))
    assert sorted(pairs) == sorted([
        ("p_out_tail", "xtop.mid", "xtop.xp.tail", 2),
        ("p_tail_vss", "xtop.xp.tail", "0", 1),
        ("c_gnd", "n3", "0", 1),
    ])


def test_a_missing_include_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    with pytest.raises(ValueError, match="not found"):
        netlist_lines(path)


def test_a_port_count_mismatch_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    path = tmp_path / "deck.sp"
    path.write_text(DECK.replace("XTOP n1 n2 n3 0 stage", "XTOP n1 n2 0 stage"))
    with pytest.raises(ValueError, match="3 nodes for the 4 ports"):
        collector_emitter_pairs(netlist_lines(path))


def test_a_deck_without_the_device_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("npn13G2", "pnp_other"))
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    with pytest.raises(ValueError, match="no npn13g2"):
        collector_emitter_pairs(netlist_lines(path))


def test_an_unclosed_subckt_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace(".ends pair\n", ""))
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    with pytest.raises(ValueError, match="opens inside"):
        subcircuits(netlist_lines(path))


def test_a_device_written_as_a_primitive_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("XQ3 tail bias vss vss npn13G2", "Q3 tail bias vss vss qnpn13G2"))
    path = tmp_path / "deck.sp"
    path.write_text(DECK)
    with pytest.raises(ValueError, match="q3 names npn13g2"):
        collector_emitter_pairs(netlist_lines(path))
