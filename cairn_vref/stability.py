# ----------------------------------------------------------------------------
# stability.py  Loop gain at a Newton point of the corner
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner. The reference is first
settled by a transient from rest at the corner's temperature. Each of the two
AC runs of Tian's method is a deck of its own, whose operating point is found
by Newton's method from a nodeset of that state. Every ac command solves its
operating point again, and a second solution in one run fell back to ngspice's
transient method at typical, so each run holds one ac command and nothing else
that solves a point. The output at that point is read from the follower's sink,
whose drain is the base node and whose source is ground. The first run also
records Y, for the pole of the mirror."""

import os
import sys
from pathlib import Path

from cairn_vref import post
from cairn_vref.measure import MeasurementError
from cairn_vref.spice import NEWTON_OPTIONS, OUTPUT_AT_POINT, ROOT, header, netlist, nodesets, run_at_point, settled
from cairn_vref.trimsearch import CODE_CENTRE

# probe and injection magnitudes of each run
RUNS = {1: (1, 0), 2: (0, 1)}

# The first run drives the base node through the probe, so Y over the base node
# is the core's and the mirror's forward response, whose corner is the pole at Y.
MIRROR_RECORD = "wrdata stability_mirror.txt v(vref) v(xdut.y)"


def deck(state, number):
    voltage, current = RUNS[number]
    return f"""cairn-vref loop gain broken at the base node, run {number}
{header()}
{NEWTON_OPTIONS}
{netlist()}
.include {ROOT}/benches/trim_static.inc
.include {ROOT}/benches/pd_low.inc
.include {ROOT}/benches/stability.inc
.param code = {CODE_CENTRE}

{nodesets(state["nodes"])}

.control
set wr_singlescale
set wr_vecnames
alter @vprobe[acmag] = {voltage}
alter @iinj[acmag] = {current}
ac dec 20 10 1g
print {OUTPUT_AT_POINT}
let v_run{number} = vb_drive
let i_run{number} = vprobe#branch
wrdata stability_run{number}.txt v_run{number} i_run{number}
{MIRROR_RECORD if number == 1 else ""}
.endc
.end
"""


def main():
    state = settled(None, CODE_CENTRE, "settle")
    for number in RUNS:
        tag = f"loop_run{number}"
        run_at_point(tag, deck(state, number), state)
    figures = post.stability(Path(os.environ["SIGNOFF_DIR"]))
    figures["vref_v"] = state["vref"]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
