# ----------------------------------------------------------------------------
# tempco.py  Trim at 27 C, then the box tempco from -40 to 125 C
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner and mismatch sample at the
corner's supply. The trim is the trim bench's search (cairn_vref/trim.py): the
model, fitted from the core at 27 C and pinned on the output at mid code, which
is settled from rest at 27 C, predicts the code, and that code and its
neighbours are measured on the transistors, each reached from mid code by a
transient at 27 C, so the trim leaves at most about half a step, as the part's
own trim at test does.
The chosen code's state is carried
to -40 C by a transient, and one DC sweep from there gives the curve, so no run
passes through start-up away from 27 C. Every
run uses the top cell ON_CELL, without the supply monitor, since the bench
judges VREF alone (benches/newton_top.inc).

With --only GROUP the bench varies one device group's mismatch alone
(cairn_vref/groups.py): the netlist that signoff supplies is written to the
run's folder with mm_ok=0 on every other kit device, and every deck of the run
includes that copy. make tempco_groups runs it, never CI."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cairn_vref.groups import only
from cairn_vref.measure import MeasurementError, box_tempco_ppm
from cairn_vref.spice import ON_CELL, SWEEP_TEMPS_C, swept
from cairn_vref.target import vref_target
from cairn_vref.trim import search
from cairn_vref.trimsearch import TRIM_TEMP_C

TEMPS_C = SWEEP_TEMPS_C
CURVE_FILE = "curve.txt"


def write_curve(path, code, temps, volts):
    lines = [f"code {code}", "temp_c vref_v"] + [f"{temp:g} {volt:.9g}" for temp, volt in zip(temps, volts)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    """The trim code and the curve that write_curve left, as (code, temps, volts)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    words = lines[0].split()
    if len(lines) < 2 or len(words) != 2 or words[0] != "code" or not words[1].isdigit() \
            or lines[1].split() != ["temp_c", "vref_v"]:
        raise MeasurementError(f"{path} does not begin with its code and column names")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[2:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise MeasurementError(f"{path} holds no curve of two columns")
    return int(words[1]), table[:, 0], table[:, 1]


def vary_only(group):
    """Point SIGNOFF_NETLIST at a copy whose devices outside group have no mismatch."""
    source = Path(os.environ["SIGNOFF_NETLIST"])
    text, kept, cut = only(source.read_text(), group)
    copy = Path(os.environ["SIGNOFF_DIR"]) / f"cells_{group}.spice"
    copy.write_text(f"* {source.name} with mm_ok=0 on {cut} kit devices outside {group} ({kept} devices)\n" + text)
    os.environ["SIGNOFF_NETLIST"] = str(copy)


def main(argv=()):
    options = argparse.ArgumentParser(prog="python3 -m cairn_vref.tempco")
    options.add_argument("--only", metavar="GROUP", help="vary this device group's mismatch alone")
    arguments = options.parse_args(argv)
    if arguments.only:
        vary_only(arguments.only)
    target = vref_target()
    code, error, measured, _, state = search(target)
    curve = np.array(swept(state, TRIM_TEMP_C, code, "sweep", target, cell=ON_CELL))
    write_curve(Path(os.environ["SIGNOFF_DIR"]) / CURVE_FILE, code, TEMPS_C, curve)

    return {
        "box_ppm":       box_tempco_ppm(np.array(TEMPS_C), curve),
        "code":          code,
        "trim_error_mv": error * 1e3,
        "transistor_runs": len(measured),
        "vref_min_v":    float(curve.min()),
        "vref_max_v":    float(curve.max()),
        "slope_mv":      float(curve[-1] - curve[0]) * 1e3,
        "fit_slope_uv_c": float(np.polyfit(TEMPS_C, curve, 1)[0]) * 1e6,
        "vref_cold_v":   float(curve[0]),
        "vref_hot_v":    float(curve[-1]),
    }


if __name__ == "__main__":
    try:
        figures = main(sys.argv[1:])
    except MeasurementError as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
