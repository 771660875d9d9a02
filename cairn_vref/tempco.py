# ----------------------------------------------------------------------------
# tempco.py  Trim at 27 C, then the box tempco from -40 to 125 C
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner at the corner's supply."""

import sys

from cairn_vref.measure import MeasurementError, box_tempco_ppm
from cairn_vref.spice import settled
from cairn_vref.target import vref_target
from cairn_vref.trimsearch import TRIM_TEMP_C, search

TEMPS_C = (-40, -25, -10, 5, 20, 27, 40, 50, 60, 70, 85, 100, 115, 125)
CORRECTION_TEMPS_C = (27, 60, 125)


def main():
    target = vref_target()
    points = {}

    def at(temp, code):
        if (temp, code) not in points:
            points[temp, code] = settled(temp, code, f"op_{temp}C_code{code}")
        return points[temp, code]

    code, error, _ = search(lambda code: at(TRIM_TEMP_C, code)["vref"], target)
    curve = [at(temp, code)["vref"] for temp in TEMPS_C]

    figures = {
        "box_ppm":       box_tempco_ppm(TEMPS_C, curve),
        "code":          code,
        "trim_error_mv": error * 1e3,
        "vref_min_v":    min(curve),
        "vref_max_v":    max(curve),
    }
    for temp in CORRECTION_TEMPS_C:
        figures[f"icorr_{temp}c_na"] = abs(at(temp, code)["icorr"]) * 1e9
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
