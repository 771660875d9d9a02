# ----------------------------------------------------------------------------
# test_rules.py  Tests of the project's own LU.b and wide-line spacing measure
# ----------------------------------------------------------------------------
"""Small layouts built in memory with the klayout module, each a little inside and a
little outside one limit of layout/rules.py. Files, where the script needs one, are
written under pytest's tmp_path."""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV, PSD, NWELL, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21)
METAL1, METAL2, TOPMETAL2, IND = (8, 0), (10, 0), (134, 0), (27, 0)
TIE = (ACTIV, PSD)      # a substrate tie is Activ inside pSD


def layout_of(shapes, name="brokaw_core"):
    """A layout with one cell, and boxes in um: {(layer, datatype) or a tuple of them: [boxes]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for specs, boxes in shapes.items():
        for spec in specs if isinstance(specs[0], tuple) else (specs,):
            index = layout.layer(*spec)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    return layout, cell


def figures_of(shapes):
    return rules.measure(*layout_of(shapes))[0]


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ---- LU.b --------------------------------------------------------------------------


@pytest.mark.parametrize("far, passes", [(19.9, True), (20.1, False)])
def test_tie_beside_the_nplus(far, passes):
    """The N+ point farthest from the tie, its left edge, is far um from it."""
    found = figures_of({ACTIV: [(0, 0, 1, 1)], TIE: [(far, 0, far + 1, 1)]})
    assert found["lu_b_nplus_areas"] == 1 and found["lu_b_ties"] == 1
    assert found["lu_b_violations"] == (0 if passes else 1)
    assert found["lu_b_margin_um"] == pytest.approx(20 - far, abs=0.002)


@pytest.mark.parametrize("far, passes", [(19.9, True), (20.1, False)])
def test_tie_across_a_corner_is_measured_as_a_straight_line(far, passes):
    """The tie's corner lies diagonally from the N+ corner farthest from it, (-1, -1):
    a square growth of the tie would pass 20.1 um as well."""
    step = round(far / math.sqrt(2), 3)
    found = figures_of({ACTIV: [(-1, -1, 0, 0)], TIE: [(step - 1, step - 1, step, step)]})
    assert found["lu_b_violations"] == (0 if passes else 1)
    assert found["lu_b_margin_um"] == pytest.approx(20 - step * math.sqrt(2), abs=0.002)


def test_every_part_of_the_nplus_counts():
    """A 30 um strip with a tie at one end: its near end is within 20 um, its far end is not."""
    found = figures_of({ACTIV: [(0, 0, 30, 0.5)], TIE: [(30.5, 0, 31.5, 0.5)]})
    assert found["lu_b_violations"] == 1
    assert found["lu_b_margin_um"] == pytest.approx(20 - 30.5, abs=0.002)


def test_inside_a_ring_of_ties():
    """N+ in the hole of a tie ring, as in the npn array: the N+ centre is 3 um from the ring."""
    ring = [(-5, -5, 5, -3), (-5, 3, 5, 5), (-5, -3, -3, 3), (3, -3, 5, 3)]
    found = figures_of({ACTIV: [(-1, -0.1, 1, 0.1)], TIE: ring})
    assert found["lu_b_violations"] == 0 and found["lu_b_ties"] == 1
    assert found["lu_b_margin_um"] == pytest.approx(20 - 3, abs=0.002)


def test_the_nearest_of_several_ties_counts():
    found = figures_of({ACTIV: [(0, 0, 1, 1)], TIE: [(40, 0, 41, 1), (0, 19.5, 1, 20.5)]})
    assert found["lu_b_ties"] == 2 and found["lu_b_violations"] == 0
    assert found["lu_b_margin_um"] == pytest.approx(0.5, abs=0.002)


def test_nplus_in_a_well_and_npn_emitters_are_not_held():
    found = figures_of({ACTIV: [(0, 0, 1, 1), (50, 0, 51, 1)], NWELL: [(-1, -1, 2, 2)], NSD_BLOCK: [(49, -1, 52, 2)]})
    assert found["lu_b_nplus_areas"] == 0 and found["lu_b_violations"] == 0
    assert found["lu_b_margin_um"] == 20


def test_pplus_in_a_well_is_no_tie():
    found = figures_of({ACTIV: [(0, 0, 1, 1)], TIE: [(2, 0, 3, 1)], NWELL: [(1.5, -1, 4, 2)]})
    assert found["lu_b_ties"] == 0 and found["lu_b_violations"] == 1
    assert found["lu_b_margin_um"] == -math.inf


def test_a_missing_tie_layer_fails_the_rule():
    """No pSD at all: the N+ has no tie, and the rule fails rather than finding nothing."""
    found = figures_of({ACTIV: [(0, 0, 1, 1), (2, 0, 3, 1)]})
    assert found["lu_b_nplus_areas"] == 2 and found["lu_b_ties"] == 0
    assert found["lu_b_violations"] == 2
    assert found["lu_b_margin_um"] == -math.inf


def test_convex_vertices_of_a_ring_are_its_outer_corners():
    ring = db.Region(db.Box(0, 0, 10, 10)) - db.Region(db.Box(2, 2, 8, 8))
    polygon = next(iter(ring.each()))
    assert sorted((p.x, p.y) for p in rules.convex_vertices(polygon)) == [(0, 0), (0, 10), (10, 0), (10, 10)]


def test_largest_distance_agrees_with_sampled_points():
    """An L-shaped tie and two N+ boxes; the distance of a fine grid of N+ points from the tie's edges."""
    tie = [(0, 0, 10, 2), (0, 2, 2, 10)]
    nplus = [(5, 6, 9, 8), (12, 12, 14, 13)]
    layout, cell = layout_of({ACTIV: nplus, TIE: tie})
    found = rules.latchup(*rules.derived(layout, cell), layout.dbu)[0]
    edges = [(0, 0, 10, 0), (10, 0, 10, 2), (10, 2, 2, 2), (2, 2, 2, 10), (2, 10, 0, 10), (0, 10, 0, 0)]

    def distance(x, y):
        def to_edge(x1, y1, x2, y2):
            t = max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / ((x2 - x1) ** 2 + (y2 - y1) ** 2)))
            return math.hypot(x - x1 - t * (x2 - x1), y - y1 - t * (y2 - y1))
        return min(to_edge(*edge) for edge in edges)

    sampled = max(distance(x1 + (x2 - x1) * i / 40, y1 + (y2 - y1) * j / 40)
                  for x1, y1, x2, y2 in nplus for i in range(41) for j in range(41))
    assert found["lu_b_margin_um"] == pytest.approx(20 - sampled, abs=0.002)


# ---- Wide-line spacing ------------------------------------------------------------------
# (metal, layer, prefix, width, run, space, a narrow neighbour's width)
CASES = {
    "M1.e": (METAL1, "metal1", 0.30, 1.0, 0.22, 0.2),
    "M2.e": (METAL2, "metal2", 0.39, 1.0, 0.24, 0.2),
    "M2.f": (METAL2, "metal2", 10.0, 10.0, 0.60, 0.2),
    "TM2.bR": (TOPMETAL2, "topmetal2", 5.0, 50.0, 5.0, 2.0),
}


def placed(box, side):
    """A box built with the neighbour above the wide line, moved to the given side."""
    x1, y1, x2, y2 = box
    return {"above": (x1, y1, x2, y2), "below": (x1, -y2, x2, -y1),
            "right": (y1, x1, y2, x2), "left": (-y2, x1, -y1, x2)}[side]


def pair(layer, width, space, run, neighbour, side="above"):
    """A line of width, and a neighbour space away whose facing edge overlaps it by run."""
    length = run + 4
    wide = (0, 0, length, width)
    other = (length - run, width + space, 2 * length - run, width + space + neighbour)
    return {layer: [placed(wide, side), placed(other, side)]}


def spacing(shapes, prefix):
    found = figures_of(shapes)
    return {key.removeprefix(prefix + "_"): value for key, value in found.items() if key.startswith(prefix + "_")}


@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_space_just_under_and_over_the_limit(case, offset, side):
    layer, prefix, width, run, space, neighbour = CASES[case]
    found = spacing(pair(layer, width + 0.01, space + offset, run + 0.01, neighbour, side), prefix)
    assert found["wide_lines"] == 1
    assert found["wide_violations"] == (1 if offset < 0 else 0)
    assert found["wide_margin_um"] == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("offset", [-0.01, 0.0, 0.01])
def test_parallel_run_just_under_and_over_the_limit(case, offset):
    """The run must be more than its limit; the space is 0.01 um under the rule's."""
    layer, prefix, width, run, space, neighbour = CASES[case]
    found = spacing(pair(layer, width + 0.01, space - 0.01, run + offset, neighbour), prefix)
    assert found["wide_violations"] == (1 if offset > 0 else 0)


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("under", [0.0, 0.01])
def test_a_line_not_wider_than_the_limit_is_not_held(case, under):
    layer, prefix, width, run, space, neighbour = CASES[case]
    found = spacing(pair(layer, width - under, space - 0.01, run + 5, neighbour), prefix)
    wider = "very_wide_lines" if case.endswith(".f") else "wide_lines"
    assert found[wider] == 0
    if case.endswith(".f"):   # the .e rule still holds this 10 um line, and 0.59 um meets its 0.24 um
        assert found["wide_margin_um"] == pytest.approx(0.59 - 0.24, abs=1e-9)
    assert found["wide_violations"] == 0


def test_very_wide_line_with_a_short_run_is_held_to_the_narrow_rule():
    """Width over 10 um, run of 5 um: M2.e's 0.24 um applies, not M2.f's 0.6 um."""
    found = spacing({METAL2: [(0, 0, 20, 10.01), (15, 10.31, 40, 10.51)]}, "metal2")
    assert found["very_wide_lines"] == 1 and found["wide_violations"] == 0
    assert found["wide_margin_um"] == pytest.approx(0.06, abs=1e-9)


def test_two_wide_lines_facing_each_other():
    """Each line's own edge must not hide the other (the kit's deck, shielded, misses this pair)."""
    found = spacing({METAL1: [(0, 0, 10, 0.5), (0, 0.7, 10, 1.2)]}, "metal1")
    assert found["wide_lines"] == 2
    assert found["wide_violations"] == 1
    assert found["wide_margin_um"] == pytest.approx(-0.02, abs=1e-9)


def test_a_notch_in_one_wide_line():
    """A U of 1 um arms 0.2 um apart, joined at the bottom: the space is inside one polygon."""
    found = spacing({METAL1: [(0, 0, 1, 5), (1.2, 0, 2.2, 5), (0, 0, 2.2, 1)]}, "metal1")
    assert found["wide_violations"] == 1
    assert found["wide_margin_um"] == pytest.approx(-0.02, abs=1e-9)


def test_the_margin_is_capped_where_no_neighbour_is_near():
    found = spacing({METAL1: [(0, 0, 10, 0.5), (0, 3, 10, 3.2)]}, "metal1")
    assert found["wide_lines"] == 1 and found["wide_violations"] == 0
    assert found["wide_margin_um"] == rules.WINDOW_UM


def test_topmetal2_under_an_inductor_is_not_held():
    shapes = pair(TOPMETAL2, 5.01, 4.0, 60, 2.0)
    shapes[IND] = [(-1, -1, 70, 6)]
    found = spacing(shapes, "topmetal2")
    assert found["wide_lines"] == 0 and found["wide_violations"] == 0


def test_an_absent_metal_is_reported_as_nothing_measured():
    found = spacing({METAL1: [(0, 0, 10, 0.5)]}, "topmetal2")
    assert found == {"wide_lines": 0, "wide_violations": 0, "wide_margin_um": rules.WINDOW_UM}


def test_places_of_violations_are_printed():
    layout, cell = layout_of({**pair(METAL1, 0.31, 0.2, 2, 0.2), ACTIV: [(100, 0, 101, 1)], TIE: [(130, 0, 131, 1)]})
    places = rules.measure(layout, cell)[1]
    assert any(line.startswith("M1.e: space 0.200 um under 0.22 um at (") for line in places)
    assert any(line.startswith("LU.b: N+ area (100.000, 0.000) to (101.000, 1.000) um") for line in places)
    assert not any("=" in line for line in places)


# ---- The command --------------------------------------------------------------------------


def written(tmp_path, shapes, name="brokaw_core"):
    layout, _ = layout_of(shapes, name)
    path = tmp_path / "brokaw_core.gds"
    layout.write(str(path))
    return path


def test_main_prints_every_figure(tmp_path, capsys):
    path = written(tmp_path, {ACTIV: [(0, 0, 1, 1)], TIE: [(5, 0, 6, 1)], METAL1: [(0, 0, 10, 0.5)]})
    assert rules.main([str(path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["lu_b_violations"] == 0 and found["lu_b_margin_um"] == pytest.approx(15)
    for metal in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"):
        assert {f"{metal}_wide_lines", f"{metal}_wide_violations", f"{metal}_wide_margin_um"} <= found.keys()
    assert found["metal1_wide_lines"] == 1 and found["topmetal2_wide_lines"] == 0


def test_main_reads_the_default_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(rules, "GDS", written(tmp_path, {ACTIV: [(0, 0, 1, 1)]}))
    assert rules.main([]) == 0
    assert printed(capsys.readouterr().out)["lu_b_violations"] == 1


def test_a_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "brokaw_core.gds")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "does not exist" in captured.err


def test_an_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "brokaw_core.gds"
    path.write_bytes(b"not a layout\n")
    assert rules.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_a_file_without_the_top_cell_fails(tmp_path, capsys):
    path = written(tmp_path, {ACTIV: [(0, 0, 1, 1)]}, name="other")
    assert rules.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no cell brokaw_core" in captured.err and "other" in captured.err


def test_the_script_exits_non_zero_on_a_missing_file(tmp_path):
    missing = tmp_path / "brokaw_core.gds"
    done = subprocess.run([sys.executable, str(SCRIPT), str(missing)], capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout


def test_the_script_prints_figures_as_signoff_reads_them(tmp_path):
    path = written(tmp_path, {ACTIV: [(0, 0, 1, 1)], TIE: [(5, 0, 6, 1)]})
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert printed(done.stdout)["lu_b_ties"] == 1
