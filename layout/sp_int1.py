import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(PDK / "libs.tech/klayout/python"), str(PDK / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds" / "sp_int1.gds"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19),
        "m5": ("tv1", 0.42), "tm1": ("tv2", 0.9)}
PAD = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.7, "tm1": 2.0, "tm2": 2.0}
WIDE = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.4, "tm1": 2.0, "tm2": 2.0}

# SIZES
# Segment lengths are shortened by 0.269 um per extra segment, because each
# segment adds two rppd end resistances (35 ohm um / w each) to the chain.
END_UM = 2 * 35e-6 / 260.0 * 1e6
UNIT_UM = 32.88                                 # C1 unit, 1.627 pF


def segment_length(total_um, count):
    return round((total_um - (count - 1) * END_UM) / count / 0.005) * 0.005


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sp_int1")
kit_cells = db.Layout()
kit_cells.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
NPN = layout.create_cell("npn13G2_pr")
NPN.copy_tree(kit_cells.cell("npn13G2"))

# Pair dummies are the kit's cell without its emitter window and emitter contact,
# so extraction finds no device there. A shorted npn13G2 at zero current gave NaN
# in its self-heating node. Metal1 covers the remaining contact bars by 0.05 um (CntB.h1).
NPN_DUMMY = layout.create_cell("npn13G2_dummy")
NPN_DUMMY.copy_tree(kit_cells.cell("npn13G2"))
NPN_DUMMY.flatten(True)
window_layer, contact_layer = layout.layer(33, 0), layout.layer(6, 0)
window = db.Region(NPN_DUMMY.shapes(window_layer))
contacts = db.Region(NPN_DUMMY.shapes(contact_layer)).not_interacting(window)
NPN_DUMMY.shapes(window_layer).clear()
NPN_DUMMY.shapes(contact_layer).clear()
NPN_DUMMY.shapes(contact_layer).insert(contacts)
NPN_DUMMY.shapes(layout.layer(*LAYERS["m1"])).insert(contacts.sized(50))
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return _pcells[key]


# DRAWING PRIMITIVES
def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(layer, x, y, size):
    x, y = snap(x, 0.01), snap(y, 0.01)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x1, x2, y, width=None):
    half = (width or WIDE[layer]) / 2
    box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(layer, x, y1, y2, width=None):
    half = (width or WIDE[layer]) / 2
    box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def via(x, y, low, high):
    x, y = snap(x, 0.01), snap(y, 0.01)
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        half = PAD[metal] / 2
        box(metal, x - half, y - half, x + half, y + half)
    for metal in METALS[first:last]:
        cut(CUTS[metal][0], x, y, CUTS[metal][1])


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))


def pin(layer, name, x, y):
    number = LAYERS[layer][0]
    half = WIDE[layer] / 2
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - half, y - half, x + half, y + half))
    top.shapes(layout.layer(number, 2)).insert(db.DText(name, x, y))


def label(layer, name, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(name, snap(x), snap(y)))


def ptap(x, y):
    """Substrate tie with its Metal1 centred at (x, y)."""
    place(pcell("ptap1"), x - 0.39, y - 0.39)


# RESISTOR CHAINS
class Chain:
    """Series rppd segments of one net, drawn among its partners."""

    def __init__(self, name, width, length):
        self.name, self.width, self.length = name, width, length
        self.xs = []

    def heads(self, index, y0):
        x = self.xs[index] + self.width / 2
        return (x, y0 - 0.28), (x, y0 + self.length + 0.28)


def resistor_group(chains, pattern, x0, y0, pitch):
    """Segments side by side in the order of pattern; returns the x after the group.

    The first chain hops over partners on Metal2, the second on Metal3. Links
    alternate top and bottom, so an odd count ends at the top.
    """
    for position, letter in enumerate(pattern):
        chain = chains[letter]
        x = x0 + position * pitch
        chain.xs.append(x)
        place(pcell("rppd", w=f"{chain.width}u", l=f"{chain.length}u", b=0), x, y0)
    for rank, chain in enumerate(chains.values()):
        hop_layer = "m2" if rank == 0 else "m3"
        offset = 0.9 if rank == 0 else 1.8
        for index in range(len(chain.xs) - 1):
            upper = index % 2 == 0
            (xa, ya_bottom), (_, ya_top) = chain.heads(index, y0)
            (xb, yb_bottom), (_, yb_top) = chain.heads(index + 1, y0)
            ya = ya_top if upper else ya_bottom
            yb = yb_top if upper else yb_bottom
            adjacent = abs(chain.xs[index + 1] - chain.xs[index]) < pitch * 1.5
            if adjacent:
                box("m1", xa - chain.width / 2 + 0.02, ya - 0.15, xb + chain.width / 2 - 0.02, yb + 0.15)
                continue
            y_link = ya + (offset if upper else -offset)
            for x_head, y_head in ((xa, ya), (xb, yb)):
                if hop_layer == "m2":
                    via(x_head, y_head, "m1", "m2")
                    vwire("m2", x_head, y_head, y_link)
                else:
                    vwire("m1", x_head, y_head, y_link)
                    via(x_head, y_link, "m1", "m3")
            hwire(hop_layer, xa, xb, y_link)
    return x0 + len(pattern) * pitch


def chain_ends(chain, y0):
    """Start (bottom of the first segment) and end of a chain."""
    start = chain.heads(0, y0)[0]
    last = len(chain.xs) - 1
    end = chain.heads(last, y0)[1 if last % 2 == 0 else 0]
    return start, end


# FLOORPLAN
R_Y0 = 6.0                                     # bottom of the resistor segments
SPINE_XN = 137.0                               # x1 spines on TopMetal2
SPINE_XP = 142.0
SWITCH_Y = 150.0                               # bottom of the switch row
CAP_Y0 = 180.0                                 # bottom of the first unit row
x_nodes = {"xp": [], "xn": []}                 # (x, y, metal) of stacks that reach the spines

# RESISTOR BLOCK
# Rres and Rpos as plain chains, mirrored about the block's axis. Rin1 and Rd1
# interdigitated with their partners, PNNP.
rres_p, rres_n = Chain("resp", 0.5, segment_length(4221, 39)), Chain("resn", 0.5, segment_length(4221, 39))
rpos_p, rpos_n = Chain("fbp", 0.5, segment_length(650, 9)), Chain("fbn", 0.5, segment_length(650, 9))
rin_p, rin_n = Chain("inp", 1.0, segment_length(384, 5)), Chain("inn", 1.0, segment_length(384, 5))
rd_p, rd_n = Chain("dacp", 1.0, segment_length(384, 5)), Chain("dacn", 1.0, segment_length(384, 5))

x = 4.0
x = resistor_group({"P": rres_p}, "P" * 39, x, R_Y0, 1.4) + 2.5
x = resistor_group({"P": rpos_p}, "P" * 9, x, R_Y0, 1.4) + 2.5
x = resistor_group({"P": rin_p, "N": rin_n}, "PNNPPNNPPN", x, R_Y0, 1.9) + 2.5
x = resistor_group({"P": rd_p, "N": rd_n}, "PNNPPNNPPN", x, R_Y0, 1.9) + 2.5
x = resistor_group({"N": rpos_n}, "N" * 9, x, R_Y0, 1.4) + 2.5
x = resistor_group({"N": rres_n}, "N" * 39, x, R_Y0, 1.4)
RES_RIGHT = x

for chain, node in ((rres_p, "xp"), (rres_n, "xn"), (rpos_p, "xp"), (rpos_n, "xn"),
                    (rin_p, "xp"), (rin_n, "xn"), (rd_p, "xp"), (rd_n, "xn")):
    (xs, ys), (xe, ye) = chain_ends(chain, R_Y0)
    vwire("m1", xs, ys, 0.6)
    pin("m1", chain.name, xs, 0.6)
    via(xe, ye, "m1", "m4")
    x_nodes[node].append((xe, ye, "m4"))

# PAIR ARRAY
# 8 x 14 devices in a ring of shorted dummies, side P where row + column is even.
PITCH_X, PITCH_Y = 6.7, 7.11
PAIR_COLUMNS = 14
TAIL_PITCH = 19.65
pair_x0 = RES_RIGHT + 18.0
axis = pair_x0 + (PAIR_COLUMNS + 1) / 2 * PITCH_X
RT_Y0 = R_Y0 + 1.0
tail_y0 = RT_Y0 + 20.4 + 7.0                   # lower tail row centre
tail_y1 = tail_y0 + PITCH_Y
re_y0 = tail_y1 + 6.0
pair_y0 = re_y0 + 6.0 + 11.0                   # dummy row centre

BAND = {"cp": 1.65, "cn": 2.45, "ep": 3.2, "en": 4.0, "xp": 3.95, "xn": 5.55, "vtail": 4.75}
row_y = [pair_y0 + row * PITCH_Y for row in range(10)]
col_x = [pair_x0 + col * PITCH_X for col in range(PAIR_COLUMNS + 2)]
strap_left = {"xp": col_x[0] - 4.5, "xn": col_x[0] - 5.5}
strap_right = {"cp": col_x[-1] + 7.0, "cn": col_x[-1] + 8.0, "ep": col_x[-1] + 9.0, "en": col_x[-1] + 10.0}

for row in range(10):
    for col in range(len(col_x)):
        cx, cy = col_x[col], row_y[row]
        if row in (0, 9) or col in (0, len(col_x) - 1):
            place(NPN_DUMMY, cx, cy)
            box("m1", cx - 0.975, cy - 1.26, cx + 0.975, cy + 1.25)
            continue
        place(NPN, cx, cy)
        side = "p" if (row + col) % 2 == 0 else "n"
        y_c = cy + BAND["c" + side]
        vwire("m1", cx, cy + 1.2, y_c)
        via(cx, y_c, "m1", "m2")
        y_e = cy + BAND["e" + side]
        via(cx, cy, "m2", "m3")
        vwire("m3", cx, cy, y_e)
        via(cx, y_e, "m3", "m4")
        y_b = row_y[row - 1] + BAND["x" + side]
        vwire("m1", cx, cy - 1.2, y_b)
        via(cx, y_b, "m1", "m2")

# Dummy ring on Metal1 through the shorted dummies, tied to the substrate
hwire("m1", col_x[0], col_x[-1], row_y[0])
hwire("m1", col_x[0], col_x[-1], row_y[9])
vwire("m1", col_x[0], row_y[0], row_y[9])
vwire("m1", col_x[-1], row_y[0], row_y[9])
hwire("m1", col_x[0] - 4.5, col_x[0], row_y[0])
ptap(col_x[0] - 4.5, row_y[0])

for row in range(1, 9):
    for net in ("cp", "cn"):
        hwire("m2", col_x[1], strap_right[net], row_y[row] + BAND[net])
        via(strap_right[net], row_y[row] + BAND[net], "m2", "m3")
    for net in ("ep", "en"):
        hwire("m4", col_x[1], strap_right[net], row_y[row] + BAND[net])
        via(strap_right[net], row_y[row] + BAND[net], "m3", "m4")
    for net in ("xp", "xn"):
        y = row_y[row - 1] + BAND[net]
        hwire("m2", strap_left[net], col_x[-2], y)
        via(strap_left[net], y, "m2", "m3")

for net, x in strap_right.items():
    vwire("m3", x, row_y[1] + BAND[net], row_y[8] + BAND[net])
for net, x in strap_left.items():
    vwire("m3", x, row_y[0] + BAND[net], row_y[7] + BAND[net])

# EMITTER RESISTORS
# Re/2 as two parallel halves a side, PNNP on the axis. Halves in parallel keep
# the end resistance of the single resistor, where halves in series would not.
RE_PITCH = 2.9
re_x = [axis + (k - 1.5) * RE_PITCH for k in range(4)]
re_top = re_y0 + 12.0 + 0.28
re_bottom = re_y0 - 0.28
for x in re_x:
    place(pcell("rppd", w="2u", l="12u", b=0), x - 1.0, re_y0)
box("m1", re_x[0] - 0.98, re_top - 0.15, re_x[3] + 2.2, re_top + 0.15)
via(re_x[3] + 2.0, re_top, "m1", "m3")
vwire("m3", re_x[3] + 2.0, re_top, tail_y1 + BAND["cp"])
via(re_x[3] + 2.0, tail_y1 + BAND["cp"], "m2", "m3")
box("m1", re_x[1] - 0.98, re_bottom - 0.15, re_x[2] + 0.98, re_bottom + 0.15)
for x in (re_x[0], re_x[3]):
    via(x, re_bottom, "m1", "m2")
    vwire("m2", x, re_bottom, re_bottom - 0.9)
hwire("m2", re_x[0], re_x[3], re_bottom - 0.9)
via(re_x[3], re_bottom - 0.9, "m2", "m4")
via(axis, re_bottom, "m1", "m4")
for net, x, y in (("ep", re_x[3], re_bottom - 0.9), ("en", axis, re_bottom)):
    hwire("m4", x, strap_right[net], y)
    via(strap_right[net], y, "m3", "m4")
    vwire("m3", strap_right[net], y, row_y[1] + BAND[net])

# TAIL
# Two rows of four npn13G2 Nx=8 centred on the axis, with their emitter
# resistors in a row below.
tail_origin = [axis - 2 * TAIL_PITCH + 3.35 + k * TAIL_PITCH for k in range(4)]
tail_strap_x = tail_origin[0] - 3.35 - 1.5
vtail_strap_x = tail_origin[3] + 16.3 + 1.5
rt_xs = []
for row, cy in enumerate((tail_y0, tail_y1)):
    for k, ox in enumerate(tail_origin):
        place(pcell("npn13G2", Nx=8), ox, cy)
        x_c = ox + 6.0
        vwire("m1", x_c, cy + 1.2, cy + BAND["cp"])
        via(x_c, cy + BAND["cp"], "m1", "m2")
        y_b = cy - PITCH_Y + BAND["vtail"]
        vwire("m1", x_c, cy - 1.2, y_b)
        via(x_c, y_b, "m1", "m2")
        x_e = ox + (9.5 if row == 0 else 2.5)
        via(x_e, cy, "m2", "m3")
        vwire("m3", x_e, cy, RT_Y0 + 20.4 + 0.28)
        rt_xs.append(x_e)
    hwire("m2", tail_strap_x, tail_origin[3] + 13.0, cy + BAND["cp"])
    via(tail_strap_x, cy + BAND["cp"], "m2", "m3")
    hwire("m2", tail_origin[0], vtail_strap_x, cy - PITCH_Y + BAND["vtail"])
    via(vtail_strap_x, cy - PITCH_Y + BAND["vtail"], "m2", "m3")
vwire("m3", tail_strap_x, tail_y0 + BAND["cp"], tail_y1 + BAND["cp"])
vwire("m3", vtail_strap_x, tail_y0 - PITCH_Y + BAND["vtail"], tail_y1 - PITCH_Y + BAND["vtail"])
pin("m3", "vtail", vtail_strap_x, tail_y0 - PITCH_Y + BAND["vtail"])


# Tail emitters carry the schematic's names, which the benches probe
for unit, x_e in enumerate(rt_xs, start=1):
    label("m3", f"et{unit}", x_e, RT_Y0 + 20.4 + 0.28)
    place(pcell("rppd", w="1u", l="20.4u", b=0), x_e - 0.5, RT_Y0)
    via(x_e, RT_Y0 + 20.4 + 0.28, "m1", "m3")
    vwire("m1", x_e, RT_Y0 - 0.28, RT_Y0 - 1.6)
vssa_y = RT_Y0 - 1.6
hwire("m1", tail_strap_x - 6.0, max(rt_xs) + 3.0, vssa_y)

# TAIL CLAMP
clamp = pcell("nmosHV", w="4u", l="0.5u", ng=1)
clamp_x, clamp_y = tail_strap_x - 4.0, tail_y0 - 2.0
place(clamp, clamp_x, clamp_y)
vwire("m1", clamp_x + 0.15, clamp_y, vssa_y)                     # source
ptap(clamp_x - 1.2, clamp_y + 1.0)
hwire("m1", clamp_x - 1.2, clamp_x + 0.15, clamp_y + 1.0)
box("m1", clamp_x + 0.87, clamp_y + 1.8, clamp_x + 1.19, clamp_y + 2.2)
via(clamp_x + 1.03, clamp_y + 2.0, "m1", "m2")                  # drain to the tail strap
hwire("m2", clamp_x + 1.03, tail_strap_x, clamp_y + 2.0)
via(tail_strap_x, clamp_y + 2.0, "m2", "m3")
vwire("m3", tail_strap_x, clamp_y + 2.0, tail_y0 + BAND["cp"])
box("poly", clamp_x + 0.34, clamp_y + 4.0, clamp_x + 0.84, clamp_y + 4.9)
box("cont", clamp_x + 0.51, clamp_y + 4.55, clamp_x + 0.67, clamp_y + 4.71)
box("m1", clamp_x + 0.44, clamp_y + 4.48, clamp_x + 0.74, clamp_y + 4.78)
vwire("m1", clamp_x + 0.59, clamp_y + 4.63, clamp_y + 6.0)
pin("m1", "clamp", clamp_x + 0.59, clamp_y + 6.0)
pin("m1", "vssa", tail_strap_x - 6.0, vssa_y)


def gate_contact(x, y_top, x1, x2):
    """Poly bar above the fingers from x1 to x2 with one contact; returns its Metal1 centre."""
    box("poly", x1, y_top + 0.18, x2, y_top + 0.7)
    xc = (x1 + x2) / 2
    box("cont", xc - 0.08, y_top + 0.36, xc + 0.08, y_top + 0.52)
    box("m1", xc - 0.15, y_top + 0.29, xc + 0.15, y_top + 0.59)
    return xc, y_top + 0.44


# CASCODES AND LOADS
cascode = pcell("nmosHV", w="20u", l="1u", ng=2)
casc_y = 20.0
casc_x = {"p": col_x[-1] + 13.0, "n": col_x[-1] + 20.0}
source_bar = {"p": casc_y - 0.8, "n": casc_y - 1.8}
drain_y = {"p": casc_y + 4.0, "n": casc_y + 6.0}
gates = []
for side, x in casc_x.items():
    place(cascode, x, casc_y)
    for strip in (0.15, 2.91):
        vwire("m1", x + strip, casc_y + 0.2, source_bar[side], 0.16)
    hwire("m1", x + 0.15, x + 2.91, source_bar[side])
    via(x + 1.53, source_bar[side], "m1", "m2")
    hwire("m2", strap_right["c" + side], x + 1.53, source_bar[side])
    via(strap_right["c" + side], source_bar[side], "m2", "m3")
    vwire("m3", strap_right["c" + side], source_bar[side], row_y[1] + BAND["c" + side])
    box("m1", x + 1.38, drain_y[side] - 0.2, x + 1.68, drain_y[side] + 0.2)
    for finger in (0.34, 1.72):
        box("poly", x + finger, casc_y + 10.0, x + finger + 1.0, casc_y + 10.3)
    gates.append(gate_contact(x, casc_y + 10.0, x + 0.34, x + 2.72))
hwire("m1", gates[0][0], gates[1][0], gates[0][1])
pin("m1", "vcas", gates[0][0], gates[0][1])
ptap(casc_x["p"] - 1.5, casc_y + 5.0)
vwire("m1", casc_x["p"] - 1.5, casc_y + 5.0, vssa_y)
hwire("m1", tail_strap_x - 6.0, casc_x["p"] - 1.5, vssa_y)

# Rc/2 as two segments a side, PNNP, linked at the top
rc_p, rc_n = Chain("outn", 2.0, segment_length(138, 2)), Chain("outp", 2.0, segment_length(138, 2))
rc_x0 = casc_x["n"] + 7.0
resistor_group({"P": rc_p, "N": rc_n}, "PNNP", rc_x0, R_Y0, 2.9)
_, (outn_x, _) = chain_ends(rc_p, R_Y0)
_, (outp_x, _) = chain_ends(rc_n, R_Y0)
box("m1", rc_x0 + 0.02, R_Y0 - 0.43, rc_x0 + 2.9 + 1.98, R_Y0 - 0.13)
vwire("m1", rc_x0 + 2.45, R_Y0 - 0.28, 0.6)
pin("m1", "vdda", rc_x0 + 2.45, 0.6)
via(outp_x, R_Y0 - 0.28, "m1", "m2")
vwire("m2", outp_x, R_Y0 - 0.28, drain_y["n"])
hwire("m2", casc_x["n"] + 1.53, outp_x, drain_y["n"])
via(casc_x["n"] + 1.53, drain_y["n"], "m1", "m2")
pin("m2", "outp", outp_x, drain_y["n"])
via(outn_x, R_Y0 - 0.28, "m1", "m3")
vwire("m3", outn_x, R_Y0 - 0.28, drain_y["p"])
hwire("m3", casc_x["p"] + 1.53, outn_x, drain_y["p"])
via(casc_x["p"] + 1.53, drain_y["p"], "m1", "m3")
pin("m3", "outn", outn_x, drain_y["p"])

# CAPACITOR ARRAY
# 8 x 10 sites: C1 orientations A (top plate on xp) and B, bit halves (P, N),
# and D for an inner dummy. The upper half is the lower half turned about the
# centre with A and B, P and N exchanged.
LOWER_ROWS = [
    "D B A 3P 3N 3P 3N B A D",
    "B A 3P 3N A B 3P 3N B A",
    "A B A 2P 2N 2P 2N B A B",
    "D A B A 1P 0P 1N B A B",
]
SWAP = {"A": "B", "B": "A", "D": "D"}


def mirrored(site):
    if site in SWAP:
        return SWAP[site]
    return site[0] + ("N" if site[1] == "P" else "P")


grid = [row.split() for row in LOWER_ROWS]
for row in reversed(LOWER_ROWS):
    grid.append([mirrored(site) for site in reversed(row.split())])


def plates(site):
    """Top and bottom nets of a unit."""
    if site == "A":
        return "xp", "xn"
    if site == "B":
        return "xn", "xp"
    return ("xp" if site[1] == "P" else "xn"), "b" + site[0] + site[1].lower()


# The 6.765 um between unit rows holds the shared Metal4 bottom-plate tracks and their via pads
CAP_GAP_X, CAP_PITCH_Y = 2.4, UNIT_UM + 6.765
CAP_PITCH_X = UNIT_UM + CAP_GAP_X
DUMMY_UM = 10.0
cap_x0 = 20.0 + 4.0 + DUMMY_UM + CAP_GAP_X
unit_x = [cap_x0 + col * CAP_PITCH_X for col in range(10)]
unit_y = [CAP_Y0 + row * CAP_PITCH_Y for row in range(8)]
cap_right = unit_x[9] + UNIT_UM + CAP_GAP_X + DUMMY_UM
BOTTOM_NETS = ["xp", "b0p", "b0n", "b1p", "b1n", "b2p", "b2n", "b3p", "b3n", "xn"]
X1_NETS = ("xp", "xn")
STRAP_ORDER = ["b0p", "xp", "b0n", "b1p", "b1n", "b2p", "b2n", "b3p", "xn", "b3n"]   # x1 straps between bank straps
bottom_strap = {net: cap_right + 4.0 + k * 1.0 for k, net in enumerate(STRAP_ORDER)}
xn_strap_x = bottom_strap["b3n"] + 3.5
xp_strap_x = cap_x0 - CAP_GAP_X - DUMMY_UM - 6.5
unit = pcell("cmim", w=f"{UNIT_UM}u", l=f"{UNIT_UM}u")


def shorted_dummy(x, y, width, height, outward, reach=3.0):
    """A cmim whose plates are joined through a TopVia1 beside it."""
    place(pcell("cmim", w=f"{width}u", l=f"{height}u"), x, y)
    middle_x, middle_y = x + width / 2, y + height / 2
    if outward in ("left", "right"):
        sign = -1 if outward == "left" else 1
        edge = x if outward == "left" else x + width
        box("m5", edge - 0.5 * sign, middle_y - 1.2, edge + reach * sign, middle_y + 1.2)
        box("tm1", edge - 1.5 * sign, middle_y - 1.0, edge + reach * sign, middle_y + 1.0)
        cut("tv1", edge + 1.2 * sign, middle_y, 0.42)
        if reach > CAP_GAP_X:
            tie_down(edge + 2.4 * sign, middle_y)
    else:
        sign = -1 if outward == "down" else 1
        edge = y if outward == "down" else y + height
        box("m5", middle_x - 1.2, edge - 0.5 * sign, middle_x + 1.2, edge + reach * sign)
        box("tm1", middle_x - 1.0, edge - 1.5 * sign, middle_x + 1.0, edge + reach * sign)
        cut("tv1", middle_x, edge + 1.2 * sign, 0.42)
        tie_down(middle_x, edge + 2.4 * sign)


def tie_down(x, y):
    """Dummy plates to the substrate, because a floating net leaves the operating point singular."""
    via(x, y, "m1", "m5")
    ptap(x, y)


# Rows 2k and 2k + 1 share the bottom-plate tracks in the gap between them, the
# lower row reaching up to them and the upper row down.
tm2_y = {}
track_top = {}
for pair in range(4):
    lower, upper = 2 * pair, 2 * pair + 1
    y_gap = unit_y[upper]
    nets = [net for net in BOTTOM_NETS
            if any(plates(site)[1] == net for row in (lower, upper) for site in grid[row] if site != "D")]

    # Bank tracks flank the x1 tracks, which never lie side by side. Fringe to a
    # bank node stays inside C1, where fringe to the substrate would load x1.
    banks = sorted((net for net in nets if net not in X1_NETS), key=lambda net: net.endswith("p"))
    nets = banks[:1] + ["xp"] + banks[1:]
    nets.insert(len(nets) - 1 if len(banks) > 2 else len(nets), "xn")
    track_pitch = 4.2 / (len(nets) - 1)
    track_y = {net: y_gap - 1.2 - k * track_pitch for k, net in enumerate(nets)}
    track_x = {net: [bottom_strap[net]] for net in nets}
    for row in (lower, upper):
        y = unit_y[row]
        tm2_y[row] = {"xp": y + UNIT_UM / 2 + 6.0, "xn": y + UNIT_UM / 2 - 6.0}
        for col in range(10):
            site = grid[row][col]
            x = unit_x[col]
            if site == "D":
                # joined to the neighbouring edge dummy across the gap
                shorted_dummy(x, y, UNIT_UM, UNIT_UM, "left" if col == 0 else "right", CAP_GAP_X)
                continue
            place(unit, x, y)
            top_net, bottom_net = plates(site)
            xc = x + UNIT_UM / 2
            for dx in (-2.0, 2.0):
                cut("tv2", xc + dx, tm2_y[row][top_net], 0.9)
            tab_x = x + 4.0 + 2.0 * BOTTOM_NETS.index(bottom_net)
            # ends flush with the via pad, so that a tab stays clear of the facing row
            if row == upper:
                box("m5", tab_x - 0.5, track_y[bottom_net] - 0.35, tab_x + 0.5, y)
            else:
                box("m5", tab_x - 0.5, y + UNIT_UM, tab_x + 0.5, track_y[bottom_net] + 0.35)
            via(tab_x, track_y[bottom_net], "m4", "m5")
            track_x[bottom_net].append(tab_x)
        shorted_dummy(unit_x[0] - CAP_GAP_X - DUMMY_UM, y, DUMMY_UM, UNIT_UM, "left")
        shorted_dummy(unit_x[9] + UNIT_UM + CAP_GAP_X, y, DUMMY_UM, UNIT_UM, "right")
    for net, y_track in track_y.items():
        hwire("m4", min(track_x[net]), max(track_x[net]), y_track)
        via(bottom_strap[net], y_track, "m3", "m4")
        track_top[net] = y_track

# Each top-plate strap ends at the last top plate of its net in the row
for row in range(8):
    tops = {net: [unit_x[col] + UNIT_UM / 2 for col in range(10)
                  if grid[row][col] != "D" and plates(grid[row][col])[0] == net] for net in ("xp", "xn")}
    hwire("tm2", xp_strap_x, max(tops["xp"]) + 2.0, tm2_y[row]["xp"])
    cut("tv2", xp_strap_x, tm2_y[row]["xp"], 0.9)
    hwire("tm2", min(tops["xn"]) - 2.0, xn_strap_x, tm2_y[row]["xn"])
    cut("tv2", xn_strap_x, tm2_y[row]["xn"], 0.9)

for col in range(-1, 11):
    if col in (-1, 10):
        x = unit_x[0] - CAP_GAP_X - DUMMY_UM if col < 0 else unit_x[9] + UNIT_UM + CAP_GAP_X
        width = DUMMY_UM
    else:
        x, width = unit_x[col], UNIT_UM
    shorted_dummy(x, unit_y[0] - (CAP_PITCH_Y - UNIT_UM) - DUMMY_UM, width, DUMMY_UM, "down")
    shorted_dummy(x, unit_y[7] + CAP_PITCH_Y, width, DUMMY_UM, "up")

cap_top = unit_y[7] + UNIT_UM + 10.0
vwire("tm1", xp_strap_x, SPINE_XP, tm2_y[7]["xp"])
vwire("tm1", xn_strap_x, SPINE_XN, tm2_y[7]["xn"])

# SWITCHES
# Left to right in the order of the bottom-plate straps, and each strap turns
# down at a lower height than the one before, so that no two M2 runs cross.
SWITCHES = [("b0p", 2, 1, "xn"), ("b0n", 2, 1, "xp"), ("b1p", 4, 1, "xn"), ("b1n", 4, 1, "xp"),
            ("b2p", 8, 1, "xn"), ("b2n", 8, 1, "xp"), ("b3p", 16, 2, "xn"), ("b3n", 16, 2, "xp")]
switch_x = cap_right - 70.0
gate_points = {}
for k, (net, width, fingers, source_net) in enumerate(SWITCHES):
    finger = width / fingers
    device = pcell("nmosHV", w=f"{width}u", l="0.45u", ng=fingers)
    x = switch_x + k * 6.0
    place(device, x, SWITCH_Y)
    if fingers == 1:
        source_strip, drain_strip = x + 0.15, x + 0.98
        gate = gate_contact(x, SWITCH_Y + finger, x + 0.34, x + 0.79)
    else:
        source_strip, drain_strip = x + 0.15, x + 0.98
        outer = x + 1.81
        box("poly", x + 1.17, SWITCH_Y + finger, x + 1.62, SWITCH_Y + finger + 0.3)
        gate = gate_contact(x, SWITCH_Y + finger, x + 0.34, x + 1.62)
        vwire("m1", outer, SWITCH_Y + 0.2, SWITCH_Y - 0.8, 0.16)
        hwire("m1", source_strip, outer, SWITCH_Y - 0.8)
    gate_points.setdefault(net[:2], []).append(gate)
    vwire("m1", source_strip, SWITCH_Y + 0.2, SWITCH_Y - 0.8, 0.16)
    via(source_strip, SWITCH_Y - 1.6, "m1", "m4")
    vwire("m1", source_strip, SWITCH_Y - 0.8, SWITCH_Y - 1.6, 0.3)
    spine = SPINE_XP if source_net == "xp" else SPINE_XN
    vwire("m4", source_strip, SWITCH_Y - 1.6, spine)
    x_nodes[source_net].append((source_strip, spine, "m4"))
    box("m1", drain_strip - 0.15, SWITCH_Y + finger / 2 - 0.2, drain_strip + 0.15, SWITCH_Y + finger / 2 + 0.2)
    via(drain_strip, SWITCH_Y + finger / 2, "m1", "m2")
    turn_y = SWITCH_Y + 10.0 - k * 0.8
    vwire("m2", drain_strip, SWITCH_Y + finger / 2, turn_y)
    hwire("m2", drain_strip, bottom_strap[net], turn_y)
    via(bottom_strap[net], turn_y, "m2", "m3")
    vwire("m3", bottom_strap[net], turn_y, unit_y[7])
for bit, points in gate_points.items():
    hwire("m1", points[0][0], points[1][0], max(p[1] for p in points))
    for xg, yg in points:
        vwire("m1", xg, yg, max(p[1] for p in points))
    pin("m1", "t" + bit[1], points[0][0], max(p[1] for p in points))
ptap(switch_x - 2.0, SWITCH_Y + 2.0)

# x1 SPINES
for net in ("xp", "xn"):
    vwire("m3", bottom_strap[net], SPINE_XP if net == "xp" else SPINE_XN, track_top[net])
    x_nodes[net].append((bottom_strap[net], SPINE_XP if net == "xp" else SPINE_XN, "m3"))
for net, x in strap_left.items():
    spine = SPINE_XP if net == "xp" else SPINE_XN
    vwire("m3", x, row_y[7] + BAND[net], spine)
    x_nodes[net].append((x, spine, "m3"))
for net, points in x_nodes.items():
    spine = SPINE_XP if net == "xp" else SPINE_XN
    for x, y, metal in points:
        if metal == "m4" and y != spine:
            vwire("m4", x, y, spine)
        via(x, spine, metal, "tm2")
hwire("tm2", xp_strap_x, max(x for x, _, _ in x_nodes["xp"]) + 1.0, SPINE_XP)
hwire("tm2", min(x for x, _, _ in x_nodes["xn"]) - 1.0, xn_strap_x, SPINE_XN)
cut("tv2", xp_strap_x, SPINE_XP, 0.9)
cut("tv2", xn_strap_x, SPINE_XN, 0.9)
pin("tm1", "xp", xp_strap_x, SPINE_XP)
pin("tm1", "xn", xn_strap_x, SPINE_XN)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
