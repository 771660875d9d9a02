#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# brokaw_core.py  Drawn Brokaw core from the kit's PCells
# ----------------------------------------------------------------------------
"""Writes build/gds/brokaw_core.gds and doc/figures/layout.png.

Run with a Python that has the klayout module ($PYTHON_EXE), from the project's root.
Every coordinate is in um. Wires run on Metal2 (short stubs and resistor drops),
Metal3 (array tracks and resistor levels), Metal4 (array buses) and Metal5 (risers).
"""

import os
import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

# The kit's PCell code imports pya, which the standalone module provides as klayout.db.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = ROOT / "build" / "gds" / "brokaw_core.gds"
PNG = ROOT / "doc" / "figures" / "layout.png"

# ---- Layers -------------------------------------------------------------------
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
PSD = (14, 0)

# ---- Geometry -------------------------------------------------------------------
PITCH_X = 6.7                 # npn13G2 cell, abutted rings
PITCH_Y = 7.11
NPN_ORIGIN_Y = 3.33           # device origin above the cell's lower edge
COLLECTOR_Y = 1.13            # Metal1 strips, relative to the device origin
BASE_Y = -1.14
COLLECTOR_HALF = 0.925
BASE_HALF = 0.975
EMITTER_HALF = 0.925          # Metal2 plate
TRACK = 0.3                   # Metal3 track width
STUB = 0.24                   # Metal2 stub width, equal to the terminal strips
BUS = 0.6                     # Metal4 bus width
BUS_PITCH = 1.5
RISER = 0.4                   # Metal5 and Metal2 riser width
VSS_LINE = 0.3                # Metal1 between the rings
LEVEL_PITCH = 1.0             # Metal3 levels above and below a resistor row
RES_PITCH = 3.0
EXIT = 2.6                    # riser between two resistor strips
CUT = 0.19
PAD = 0.4

# ---- Array plan -------------------------------------------------------------------
COLUMNS, ROWS = 24, 26        # 22 x 24 plan plus a ring of plain dummies
CENTRE = (4, 4, 16, 18)       # first column, first row, columns, rows of Q1 and Q2
Q2_ROWS = {1: (1, 5, 10, 14), 6: (1, 5, 10, 14), 11: (1, 5, 10, 14), 16: (1, 5, 10, 14),
           3: (3, 7, 8, 12), 8: (3, 7, 8, 12), 9: (3, 7, 8, 12), 14: (3, 7, 8, 12)}
CORNER_DUMMIES = {1, 2, COLUMNS - 3, COLUMNS - 2}, {1, 2, ROWS - 3, ROWS - 2}
DIODE_COLUMNS, DIODE_ROWS = 8, 8

# Track of each net inside a column, as an offset from the unit's centre. vss has no
# track, because it runs on Metal1 between the rings. Each collector lies next to an
# emitter track, and the two collectors of neighbouring columns are 1.8 um apart.
ARRAY_SLOTS = {"e1": -2.45, "c1": -1.55, "e": 0.55, "vref": 1.55, "c2": 2.45}
DIODE_SLOTS = {"d1": -2.45, "d2": -1.55, "tap": 1.55}
TIE = ("vss", "vss", "vss")

# ---- Resistor strings -----------------------------------------------------------------
# Positions of the 23 unit strips between the two end dummies, symmetric about the middle.
R1_PLACES = (3, 7, 11, 15, 19)
R2A_PLACES = (1, 4, 8, 10, 12, 14, 18, 21)
R2B_PLACES = (0, 2, 5, 6, 9, 13, 16, 17, 20, 22)
SEGMENTS = (16, 8, 4, 2, 1)
RFB_LENGTH = 200.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("brokaw_core")
layers = {}


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def snap(value):
    return round(value * 200) / 200


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hline(metal, y, x1, x2, width, extend=0.1):
    box(METAL[metal], min(x1, x2) - extend, y - width / 2, max(x1, x2) + extend, y + width / 2)


def vline(metal, x, y1, y2, width, extend=0.1):
    box(METAL[metal], x - width / 2, min(y1, y2) - extend, x + width / 2, max(y1, y2) + extend)


def cut(level, x, y):
    box(VIA[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def stack(x, y, low, high):
    """Vias from Metal low to Metal high, with pads on the metals between."""
    for level in range(low, high):
        cut(level, x, y)
    for metal in range(low + 1, high):
        box(METAL[metal], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def riser(x, y1, low1, y2, low2, metal=5):
    """A vertical run on one metal from a wire on Metal low1 to a wire on Metal low2."""
    for y, low in ((y1, low1), (y2, low2)):
        if low < metal:
            stack(x, y, low, metal)
        else:
            stack(x, y, metal, low)
    vline(metal, x, y1, y2, RISER, extend=PAD / 2)


def label(metal, x, y, name):
    top.shapes(layer(TEXT[metal])).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"brokaw_core: the kit has no PCell {name}")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


npn = pcell("npn13G2", Nx=1)
ptap = pcell("ptap1")
ptap_half = 0.39


# ---- Unit array ------------------------------------------------------------------------
def stub(x_via, x_track, y):
    """Metal2 from a Via1 on a terminal strip to a Via2 on a track."""
    low, high = min(x_via, x_track), max(x_via, x_track)
    if high - low < 0.5:
        middle = (low + high) / 2
        low, high = middle - 0.25, middle + 0.25
    hline(2, y, low, high, STUB, extend=0.2)
    cut(2, x_track, y)


def npn_array(x0, y0, grid, slots, top_buses, bottom_buses):
    """Units on a grid[row][column] of (collector, base, emitter) nets, with a track of
    each net in every column that uses it and buses on Metal4 above and below. Returns
    the bus heights of each net."""
    rows, columns = len(grid), len(grid[0])
    height = rows * PITCH_Y
    width = columns * PITCH_X
    buses = {}
    for index, net in enumerate(top_buses):
        buses[net] = [y0 + height + BUS_PITCH * (index + 1)]
    for index, net in enumerate(bottom_buses):
        buses.setdefault(net, []).append(y0 - BUS_PITCH * (index + 1))

    for row in range(rows):
        for column in range(columns):
            collector, base, emitter = grid[row][column]
            x = x0 + PITCH_X * (column + 0.5)
            y = y0 + NPN_ORIGIN_Y + PITCH_Y * row
            place(npn, x, y)

            # Plain dummies join the vss lines above and below on Metal1
            if grid[row][column] == TIE:
                vline(1, x, y + COLLECTOR_Y, y + PITCH_Y - NPN_ORIGIN_Y, VSS_LINE, extend=0)
                vline(1, x, y - 0.75, y - NPN_ORIGIN_Y, VSS_LINE, extend=0)
                continue

            for net, strip_y, half in ((collector, COLLECTOR_Y, COLLECTOR_HALF), (base, BASE_Y, BASE_HALF)):
                x_track = x + slots[net]
                x_via = min(max(x_track, x - half + 0.2), x + half - 0.2)
                cut(1, x_via, y + strip_y)
                stub(x_via, x_track, y + strip_y)

            x_track = x + slots[emitter]
            if abs(slots[emitter]) < EMITTER_HALF - 0.2:
                cut(2, x_track, y)
            else:
                edge = x + (EMITTER_HALF - 0.1) * (1 if slots[emitter] > 0 else -1)
                hline(2, y, edge, x_track, STUB, extend=0.2)
                cut(2, x_track, y)

    # Substrate ties where four rings meet, joined by a Metal1 line between each two
    # rows of rings and by a vss track at either side of the array
    for row in range(rows + 1):
        y = y0 + PITCH_Y * row
        hline(1, y, x0, x0 + width, VSS_LINE, extend=0)
        for column in range(columns + 1):
            x = x0 + PITCH_X * column
            place(ptap, x - ptap_half, y - ptap_half)
            box(PSD, x - ptap_half - 0.2, y - ptap_half - 0.2, x + ptap_half + 0.2, y + ptap_half + 0.2)
        for x in (x0, x0 + width):
            stack(x, y, 1, 3)
    for x in (x0, x0 + width):
        vline(3, x, min(buses["vss"]), max(buses["vss"]), TRACK)
        for y in buses["vss"]:
            cut(3, x, y)

    # Tracks and buses
    # A track runs from its bus only as far as the last unit that uses it, to keep
    # the wiring capacitance of the collectors and the base node down.
    for column in range(columns):
        for net, offset in slots.items():
            x = x0 + PITCH_X * (column + 0.5) + offset
            users = [y0 + NPN_ORIGIN_Y + PITCH_Y * row for row in range(rows) if net in grid[row][column]]
            if not users:
                continue
            ends = [min(users) - 1.5, max(users) + 1.5] + buses[net]
            vline(3, x, min(ends), max(ends), TRACK)
            for y in buses[net]:
                cut(3, x, y)
    for net, heights in buses.items():
        for y in heights:
            hline(4, y, x0, x0 + width, BUS, extend=0.5)
    return buses


def main_grid():
    first_column, first_row, centre_columns, centre_rows = CENTRE
    q1 = ("c1", "vref", "e1")
    q2 = ("c2", "vref", "e")
    balance = ("c2", "e", "e")
    dummy = TIE
    grid = []
    for row in range(ROWS):
        line = []
        for column in range(COLUMNS):
            inner_row, inner_column = row - first_row, column - first_column
            if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
                line.append(dummy)
            elif column in CORNER_DUMMIES[0] and row in CORNER_DUMMIES[1]:
                line.append(dummy)
            elif 0 <= inner_row < centre_rows and 0 <= inner_column < centre_columns:
                line.append(q2 if inner_column in Q2_ROWS.get(inner_row, ()) else q1)
            else:
                line.append(balance)
        grid.append(line)
    return grid


def check_grid(grid):
    places = {}
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            places.setdefault(unit, []).append((column, row))
    counts = {unit: len(where) for unit, where in places.items()}
    expected = {("c1", "vref", "e1"): 256, ("c2", "vref", "e"): 32, ("c2", "e", "e"): 224, ("vss", "vss", "vss"): 112}
    if counts != expected:
        sys.exit(f"brokaw_core: array counts {counts}")
    centroids = {unit: (sum(c for c, _ in where) / len(where), sum(r for _, r in where) / len(where))
                 for unit, where in places.items()}
    if centroids[("c1", "vref", "e1")] != centroids[("c2", "vref", "e")]:
        sys.exit(f"brokaw_core: Q1 and Q2 centroids differ {centroids}")


# ---- Resistor rows ------------------------------------------------------------------------
def resistor_row(x0, y0, cell, length, strips, extra):
    """Unit strips side by side, each joined by Metal2 drops to Metal3 levels, one per net
    and side, above and below. strips holds (bottom net, top net); extra adds (side, net): x
    to a level's span. Returns the height of every level by (side, net)."""
    pads = {}
    for index, (bottom, upper) in enumerate(strips):
        x = x0 + RES_PITCH * index
        place(cell, x, y0)
        pads.setdefault(("bottom", bottom), []).append(x + 1.0)
        pads.setdefault(("top", upper), []).append(x + 1.0)
    for key, x in extra.items():
        pads.setdefault(key, []).append(x)

    levels = {}
    for side, pad_y, direction in (("bottom", y0 - 0.28, -1), ("top", y0 + length + 0.28, 1)):
        spans = sorted((min(xs), max(xs), net) for (where, net), xs in pads.items() if where == side)
        ends = []
        for low, high, net in spans:
            slot = next((index for index, end in enumerate(ends) if end + 1.0 < low), len(ends))
            if slot == len(ends):
                ends.append(high)
            ends[slot] = high
            level_y = pad_y + direction * (1.0 + LEVEL_PITCH * slot)
            levels[(side, net)] = level_y
            hline(3, level_y, low, high, TRACK, extend=0.25)
        for (where, net), xs in pads.items():
            if where != side:
                continue
            for x in xs:
                if (side, net) in extra and x == extra[(side, net)]:
                    continue
                cut(1, x, pad_y)
                vline(2, x, pad_y, levels[(side, net)], RISER)
                cut(2, x, levels[(side, net)])
    return levels


def chain(places, start, end, prefix, first_side):
    """Strips of one series string in place order, turning at alternate ends."""
    count = len(places)
    nodes = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    strips = {}
    for index, place_index in enumerate(places):
        near, far = nodes[index], nodes[index + 1]
        side = first_side if index % 2 == 0 else ("top" if first_side == "bottom" else "bottom")
        strips[place_index] = (near, far) if side == "bottom" else (far, near)
    return strips


# ---- Floorplan ----------------------------------------------------------------------------
grid = main_grid()
check_grid(grid)
array = npn_array(0.0, 0.0, grid, ARRAY_SLOTS, ("c1", "c2", "vref", "vss"), ("e1", "e", "vss"))
array_width = COLUMNS * PITCH_X

# Main string: R1 from e1 to e, R2a from e to tap, R2b from tap to g5
unit = pcell("rppd", w="2u", l="15.2u", b=0)
row_a = {}
row_a.update(chain(R1_PLACES, "e1", "e", "r1_", "top"))
row_a.update(chain(R2A_PLACES, "e", "tap", "r2a_", "bottom"))
row_a.update(chain(R2B_PLACES, "tap", "g5", "r2b_", "bottom"))
strips_a = [("vss", "vss")] + [row_a[index] for index in range(23)] + [("vss", "vss")]
row_a_x0 = 2.0
row_a_y0 = -27.0

# Trim segments from g5 to vss, one string with taps g4 to g1
segment = pcell("rppd", w="2u", l="1u", b=0)
taps = ["g5", "g4", "g3", "g2", "g1", "vss"]
segment_nodes = []
for index, units in enumerate(SEGMENTS):
    segment_nodes += [taps[index]] + [f"s{units}_{step}" for step in range(1, units)]
segment_nodes.append("vss")
strips_trim = [("vss", "vss")]
for index in range(len(segment_nodes) - 1):
    near, far = segment_nodes[index], segment_nodes[index + 1]
    strips_trim.append((far, near) if index % 2 == 0 else (near, far))
strips_trim.append(("vss", "vss"))
row_trim_x0 = 2.0
trim_right = row_trim_x0 + RES_PITCH * len(strips_trim)

# Diode stacks below the array, right of the resistor rows
diode_x0 = trim_right + 5.0
diode_y0 = array["vss"][1] - 1.5 - 2 * BUS_PITCH - DIODE_ROWS * PITCH_Y
diode_grid = [[("d2", "d2", "tap")] * DIODE_COLUMNS] * (DIODE_ROWS // 2) + \
             [[("d1", "d1", "d2")] * DIODE_COLUMNS] * (DIODE_ROWS // 2)
diodes = npn_array(diode_x0, diode_y0, diode_grid, DIODE_SLOTS, ("d2", "vss"), ("d1", "tap", "vss"))
diode_right = diode_x0 + DIODE_COLUMNS * PITCH_X
riser(diode_x0 + 0.5 * PITCH_X * DIODE_COLUMNS, diodes["vss"][0], 4, array["vss"][1], 4)

# Risers leave each row between two strips
exits_a = {("top", "e1"): row_a_x0 + RES_PITCH * 4 + EXIT,
           ("top", "vss"): row_a_x0 + EXIT,
           ("bottom", "e"): row_a_x0 + RES_PITCH * 12 + EXIT,
           ("bottom", "vss"): row_a_x0 + RES_PITCH + EXIT,
           ("bottom", "g5"): row_a_x0 + RES_PITCH * 22 + EXIT,
           ("bottom", "tap"): trim_right + 3.4}
levels_a = resistor_row(row_a_x0, row_a_y0, unit, 15.2, strips_a, exits_a)

riser(exits_a[("top", "e1")], levels_a[("top", "e1")], 3, array["e1"][0], 4)
riser(exits_a[("top", "vss")], levels_a[("top", "vss")], 3, array["vss"][1], 4)
riser(exits_a[("bottom", "e")], levels_a[("bottom", "e")], 3, array["e"][0], 4)
riser(exits_a[("bottom", "vss")], levels_a[("bottom", "vss")], 3, array["vss"][1], 4)
riser(exits_a[("bottom", "tap")], levels_a[("bottom", "tap")], 3, diodes["tap"][0], 4)
hline(4, diodes["tap"][0], exits_a[("bottom", "tap")], diode_x0, BUS, extend=0.5)

row_trim_y0 = min(levels_a.values()) - 1.0 - 1.0 - 3 * LEVEL_PITCH - 1.43
exits_trim = {("top", "g5"): exits_a[("bottom", "g5")],
              ("top", "vss"): trim_right + 1.0,
              ("bottom", "vss"): trim_right + 2.2}
levels_trim = resistor_row(row_trim_x0, row_trim_y0, segment, 1.0, strips_trim, exits_trim)

riser(exits_a[("bottom", "g5")], levels_a[("bottom", "g5")], 3, levels_trim[("top", "g5")], 3)
riser(exits_trim[("top", "vss")], levels_trim[("top", "vss")], 3, array["vss"][1], 4)
riser(exits_trim[("bottom", "vss")], levels_trim[("bottom", "vss")], 3, array["vss"][1], 4)

# Correction resistor from vref down to the upper diode stack
feedback = pcell("rhigh", w="0.5u", l=f"{RFB_LENGTH:g}u", b=0)
rfb_x = array_width + 3.0
rfb_y0 = array["vref"][0] - RFB_LENGTH - 0.28
place(feedback, rfb_x, rfb_y0)
hline(4, array["vref"][0], array_width, rfb_x + 0.25, BUS, extend=0.5)
hline(4, diodes["d1"][0], diode_right, rfb_x + 0.25, BUS, extend=0.5)
stack(rfb_x + 0.25, rfb_y0 + RFB_LENGTH + 0.28, 1, 4)
riser(rfb_x + 0.25, rfb_y0 - 0.28, 1, diodes["d1"][0], 4, metal=2)

# ---- Ports --------------------------------------------------------------------------------
for net in ("c1", "c2", "vref", "vss"):
    label(4, 1.0, array[net][0], net)
for net in ("g5", "g4", "g3", "g2", "g1"):
    x = row_trim_x0 + RES_PITCH * (segment_nodes.index(net) + 1) + 1.0
    label(3, x, levels_trim[("top", net)], net)

# ---- Output -----------------------------------------------------------------------------
GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

# Texts are hidden, because the kit's PCells label every unit.
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 640, 660)

# The figure is committed, so it names its generator in a PNG text chunk after IHDR.
note = b"Comment\x00Generated by layout/brokaw_core.py; edit that script, not this file."
image = PNG.read_bytes()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
PNG.write_bytes(image[:33] + chunk + image[33:])
print(f"brokaw_core: wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
