# ----------------------------------------------------------------------------
# trim.py  Trim search on one mismatch sample at 27 C
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each mismatch sample. Until the model
exists the search runs on the transistors: the end codes, then the predicted code
and its neighbours. The trim is made at 27 C, as in production test, whatever
the corner's temperature."""

import sys

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import settled
from cairn_vref.target import vref_target
from cairn_vref.trimsearch import CODE_MAX, CODE_MIN, TRIM_TEMP_C, search


def main():
    target = vref_target()
    code, error, measured = search(lambda code: settled(TRIM_TEMP_C, code, f"settle_code{code}")["vref"], target)
    return {
        "error_mv":      error * 1e3,
        "code":          code,
        "range_high_mv": (measured[CODE_MIN] - target) * 1e3,
        "range_low_mv":  (measured[CODE_MAX] - target) * 1e3,
    }


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
