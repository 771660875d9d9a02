#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  The project's own measure of LU.b and the wide-line spacing rules
# ----------------------------------------------------------------------------
"""Usage: rules.py [GDS], by default build/gds/brokaw_core.gds, whose top cell
is named as the file. A missing or unreadable file, or one without that cell,
ends the script with exit status 1 and no figure. A layer that the layout does
not draw is measured as empty, so the counts of lines and areas show where a
rule found nothing to apply to. Spaces more than 1 um over their limit are not
measured, so a margin of 1 means that none lies nearer. A missing tie layer
gives a margin of -inf, which signoff reads as no value.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "brokaw_core.gds"

# ---- Layers -------------------------------------------------------------------
# Numbers from the kit's layer map and layer properties (Activ.drawing, pSD.drawing,
# nSD.block, NWell.drawing, PWell.block, DigiSub.drawing, IND.drawing and the metals'
# drawing purpose).
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


# ---- Rules -----------------------------------------------------------------------
# Values from the kit's KLayout DRC rule values (its default technology table, keys
# LU_b, M1_e*, M1_f*, Mn_e*, Mn_f*, TM2_bR*), as its deck reads them.
LU_B_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    """The space beside a line wider than width_um, over a parallel run longer than run_um."""

    name: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = {
    "metal1": (WideRule("M1.e", 0.30, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.60)),
    **{f"metal{n}": (WideRule(f"M{n}.e", 0.39, 1.0, 0.24), WideRule(f"M{n}.f", 10.0, 10.0, 0.60)) for n in range(2, 6)},
    "topmetal2": (WideRule("TM2.bR", 5.0, 50.0, 5.0),),
}
WINDOW_UM = 1.0        # how far past its limit a space is measured, and so the margin's cap


class LayoutError(Exception):
    """The GDS can't be measured: missing, unreadable, or without its top cell."""


# ---- Reading ------------------------------------------------------------------------


def read(path):
    """The layout in the file and its top cell, the one named as the file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist; run make gds first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    cell = layout.cell(path.stem)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"{path} has no cell {path.stem} (top cells: {tops})")
    return layout, cell


def region(layout, cell, spec):
    """The merged shapes of one (layer, datatype) under the cell, flattened; empty where not drawn."""
    index = layout.find_layer(*spec)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def derived(layout, cell):
    """N+ active outside a well and the substrate ties, as the kit's deck derives them.

    The kit's KLayout DRC deck, "Common derivations" (General derivations: Pwell,
    n activ, p activ, p tap, nact FET): the substrate ("pwell") is the layout's
    extent less PWell.block, less NWell, less the 1 nm rim of DigiSub; N+ active is
    Activ outside pSD and nSD.block; a tie ("ptap") is Activ inside pSD, in the
    substrate; the N+ that LU.b holds ("nact_fet") is N+ active in the substrate.
    """
    extent = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    substrate = extent - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - (digisub - digisub.sized(-1))
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & substrate
    ties = (activ & psd) & substrate
    return nplus.merged(), ties.merged()


# ---- LU.b ----------------------------------------------------------------------------
# The kit's KLayout DRC deck, "7.2 Latch-up", rule LU.b: "Max. space from any portion
# of N+Activ inside PWell to an pSD-PWell tie is 20.00 um". The deck grows the ties
# by 0.5 um octagonal steps and flags the N+ shapes that touch none of the grown
# ties, so a long N+ shape with one end near a tie passes there. Here every point
# counts: the ties grown by a disc of 20 um (their Minkowski sum) must cover all
# of the N+, and the largest distance is found by bisection on the disc's radius.


_DISCS = {}


def _disc(radius):
    """A polygon about the origin, inside the disc of radius (dbu) and within a quarter dbu of
    its circle, before its corners snap to the grid."""
    if radius not in _DISCS:
        sides = max(16, math.ceil(math.pi / math.acos(1 - 0.25 / radius))) if radius > 1 else 4
        steps = [2 * math.pi * k / sides for k in range(sides)]
        _DISCS[radius] = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])
    return _DISCS[radius]


def convex_vertices(polygon):
    """The vertices at which the polygon's inside angle is under 180 degrees."""
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for index, points in enumerate(contours):
        twice_area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
        inward = (1 if twice_area > 0 else -1) * (-1 if index else 1)   # a hole has the polygon outside it
        for before, here, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
            turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
            if turn * inward > 0:
                yield here


def corners(ties):
    """A 2 dbu box on each convex vertex of the ties."""
    found = db.Region()
    found.merged_semantics = False
    for polygon in ties.each():
        for vertex in convex_vertices(polygon):
            found.insert(db.Box(vertex.x - 1, vertex.y - 1, vertex.x + 1, vertex.y + 1))
    return found


def grown(ties, radius, near, tie_corners=None):
    """The points within radius (dbu) of the ties, at least where they are near the region near.

    A point outside the ties is nearest to the inside of one of their edges or to one
    of their convex vertices, never to a reflex one, so bands along the edges and discs
    on the convex vertices make up the Minkowski sum of the ties and the disc.
    """
    tie_corners = corners(ties) if tie_corners is None else tie_corners
    reach = db.Region([polygon.bbox().enlarged(radius, radius) for polygon in near.each()])
    close = ties.interacting(reach)
    parts = close + close.edges().interacting(reach).extended(0, 0, radius, radius, False)
    for box in tie_corners.interacting(reach).each():
        centre = box.bbox().center()
        parts.insert(_disc(radius).moved(centre.x, centre.y))
    return parts


def beyond(nplus, ties, radius, tie_corners=None):
    """The parts of nplus farther than radius (dbu) from every tie."""
    return nplus - grown(ties, radius, nplus, tie_corners)


def farthest(nplus, ties, start):
    """The largest distance (dbu) of any point of nplus from the ties, to 1 dbu.

    The radius doubles from start until the grown ties cover the N+, then bisection
    narrows it; each step measures only the N+ that the last uncovered radius left.
    0 for no N+; inf for no tie.
    """
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    tie_corners = corners(ties)
    low, high, left = 0, max(int(start), 1), nplus
    while not (far := beyond(left, ties, high, tie_corners)).is_empty():
        low, left, high = high, far, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        far = beyond(left, ties, middle, tie_corners)
        if far.is_empty():
            high = middle
        else:
            low, left = middle, far
    return high


def latchup(nplus, ties, dbu):
    """Figures of LU.b for N+ active outside a well and the substrate ties, and the places of its violations."""
    limit = round(LU_B_UM / dbu)
    distance = farthest(nplus, ties, round(1.0 / dbu))
    failing = nplus.interacting(beyond(nplus, ties, limit)) if distance > limit else db.Region()
    figures = {
        "lu_b_nplus_areas": nplus.count(),
        "lu_b_ties": ties.count(),
        "lu_b_violations": failing.count(),
        "lu_b_margin_um": round((limit - distance) * dbu, 3) if distance != math.inf else -math.inf,
    }
    places = [f"LU.b: N+ area {_where(piece.bbox(), dbu)} has parts over {LU_B_UM:g} um from every substrate tie"
              for piece in failing.each()]
    return figures, places


# ---- Wide-line spacing -------------------------------------------------------------------
# The kit's KLayout DRC deck, "5.16. Metal1" rules M1.e and M1.f, "5.17 Metaln" rules
# Mn.e and Mn.f, and "5.25. TopMetal2" rule TM2.bR (a recommended rule there, run only
# with its recommended rules, and with IND's area taken out). As there, a line wider
# than W is what survives a shrink and regrow by W/2, and a pair of edges, one of the
# metal and one of such a line, facing each other with a projection of one on the
# other over L, is held to the space S. The measure runs to S + WINDOW_UM, so the
# spaces just past the limit are seen too. Unlike there, the check is transparent:
# with shielding, KLayout's default, the edge of one wide line hides the other
# wide line's edge that coincides with its metal, so a space between two wide lines
# is never measured (the kit's deck, run on two 0.5 um Metal1 lines 0.2 um apart
# over 10 um, reports nothing). Through a narrow line a transparent pair is only
# farther than the pairs with that line, so no smallest space changes.


def wide_lines(metal, width_dbu, exclude=None):
    """The parts of metal wider than width_dbu."""
    if width_dbu % 2:
        raise ValueError(f"a width of {width_dbu} dbu has no half on the grid")
    half = width_dbu // 2
    candidates = metal - exclude if exclude is not None else metal
    return (candidates.sized(-half).sized(half) & metal).merged()


def wide_spacing(metal, rules, dbu, exclude=None, prefix="metal"):
    """Figures of the wide-line spacing rules on one merged metal, and the places of their violations."""
    metal = metal.merged()
    window = round(WINDOW_UM / dbu)
    figures, places, margin, marks = {}, [], window, db.Region()
    for rule in rules:
        width, run, space = (round(value / dbu) for value in (rule.width_um, rule.run_um, rule.space_um))
        lines = wide_lines(metal, width, exclude)
        key = "wide_lines" if rule is rules[0] else "very_wide_lines"
        figures[f"{prefix}_{key}"] = lines.count()
        if lines.is_empty():
            continue
        # whole_edges, metrics, ignore_angle, min_projection (more than the run), max_projection, shielded
        pairs = metal.separation_check(lines, space + window, False, db.Region.Euclidian, None, run + 1, None,
                                       False)
        for pair in pairs.each():
            margin = min(margin, pair.distance() - space)
        close = pairs.with_distance(0, space, False)   # the third argument picks the range form
        found = close.polygons(1).merged()
        marks += found
        for mark in found.each():
            nearest = min(pair.distance() for pair in close.each() if pair.bbox().enlarged(1, 1).overlaps(mark.bbox()))
            places.append(f"{rule.name}: space {nearest * dbu:.3f} um under {rule.space_um:g} um "
                          f"at {_where(mark.bbox(), dbu)}")
    figures[f"{prefix}_wide_violations"] = marks.merged().count()
    figures[f"{prefix}_wide_margin_um"] = round(margin * dbu, 3)
    return figures, places


# ---- Whole layout ----------------------------------------------------------------------


def measure(layout, cell):
    """Every figure of the cell, in print order, and the places of its violations."""
    dbu = layout.dbu
    figures, places = latchup(*derived(layout, cell), dbu)
    ind = region(layout, cell, IND)
    for name, spec in METALS.items():
        found, where = wide_spacing(region(layout, cell, spec), WIDE_RULES[name], dbu,
                                    exclude=ind if name == "topmetal2" else None, prefix=name)
        figures |= found
        places += where
    return figures, places


def _where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or argv and argv[0].startswith("-"):
        print("usage: rules.py [GDS]", file=sys.stderr)
        return 2
    path = Path(argv[0]) if argv else GDS
    try:
        layout, cell = read(path)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    figures, places = measure(layout, cell)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for place in places:
        print(place)
    return 0


if __name__ == "__main__":
    sys.exit(main())
