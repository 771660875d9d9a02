# ----------------------------------------------------------------------------
# tempco.py  Trim at 27 C, then the box tempco from -40 to 125 C
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner and mismatch sample at the
corner's supply. Every transient runs at 27 C, where the start from rest is
sturdy. The other temperatures are reached by DC sweeps from a Newton point
seeded with the settled state of the chosen code."""

import sys

import numpy as np

from cairn_vref.measure import MeasurementError, box_tempco_ppm
from cairn_vref.spice import settled, temperature_sweep
from cairn_vref.target import vref_target
from cairn_vref.trimsearch import TRIM_TEMP_C, search

COLD_C = -40
HOT_C = 125
COLD_STEP_C = -13.4        # five steps down to -40 C
HOT_STEP_C = 9.8           # ten steps up to 125 C


def main():
    target = vref_target()
    states = {}

    def at(code):
        if code not in states:
            states[code] = settled(TRIM_TEMP_C, code, f"settle_code{code}")
        return states[code]["vref"]

    code, error, _ = search(at, target)
    cold_t, cold_v = temperature_sweep(code, states[code], TRIM_TEMP_C, COLD_C, COLD_STEP_C, "sweep_cold", target)
    hot_t, hot_v = temperature_sweep(code, states[code], TRIM_TEMP_C, HOT_C, HOT_STEP_C, "sweep_hot", target)
    temps = np.concatenate((cold_t[::-1], hot_t[1:]))
    curve = np.concatenate((cold_v[::-1], hot_v[1:]))

    return {
        "box_ppm":       box_tempco_ppm(temps, curve),
        "code":          code,
        "trim_error_mv": error * 1e3,
        "vref_min_v":    float(curve.min()),
        "vref_max_v":    float(curve.max()),
        "slope_mv":      float(curve[-1] - curve[0]) * 1e3,
        "vref_cold_v":   float(curve[0]),
        "vref_hot_v":    float(curve[-1]),
    }


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
