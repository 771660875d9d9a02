# ----------------------------------------------------------------------------
# stability.py  Loop gain at a Newton point of the corner
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner. The reference is first
settled by a transient from rest at the corner's temperature. Both copies of
the broken loop then get every main node of that state as a nodeset, and the
AC analysis runs at the Newton point that follows from it."""

import os
import sys
from pathlib import Path

from cairn_vref import post
from cairn_vref.measure import MeasurementError
from cairn_vref.spice import (
    NEWTON_OPTIONS, ROOT, SAME_STATE_V, check_newton, header, measures, netlist, nodesets, run, settled,
)
from cairn_vref.trimsearch import CODE_CENTRE

def deck(state):
    return f"""cairn-vref loop gain broken at the base node
{header()}
{NEWTON_OPTIONS}
{netlist()}
.include {ROOT}/benches/trim_static.inc
.include {ROOT}/benches/stability.inc
.param code = {CODE_CENTRE}

{nodesets(state["nodes"])}

.control
set wr_singlescale
set wr_vecnames
op
print v(vref)
ac dec 20 10 1g
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let v_run1 = ac1.vb_drive
let i_run1 = ac1.vprobe#branch
let v_run2 = vb_drive
let i_run2 = vprobe#branch
wrdata stability.txt v_run1 i_run1 v_run2 i_run2
.endc
.end
"""


def main():
    state = settled(None, CODE_CENTRE, "settle")
    output = run("loop", deck(state))
    check_newton(output, "loop")
    volts = measures(output.replace("v(vref)", "vref"), ["vref"])["vref"]
    if abs(volts - state["vref"]) > SAME_STATE_V:
        raise MeasurementError(f"the Newton point reads {volts:.6f} V against {state['vref']:.6f} V settled, "
                               "so it is not the same state")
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
