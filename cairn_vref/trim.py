# ----------------------------------------------------------------------------
# trim.py  Trim search on one mismatch sample at 27 C
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner and mismatch sample. The
model is fitted from the core's balance states at 27 C and pinned on the
sample's own output at mid code, settled from rest. The code that it predicts
and that code's neighbours are then measured on the transistors, each reached
from the mid-code state by a transient at 27 C. The trim is made at 27 C, as in
production test, whatever the corner's temperature. Every run uses the top
cell ON_CELL, without the supply monitor, since the bench judges VREF alone
(benches/newton_top.inc)."""

import os
import sys
from pathlib import Path

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import ON_CELL, moved, settled
from cairn_vref.target import vref_target
from cairn_vref.trimmodel import TRIM_PAIRS, corner_vdd, fitted, predictor
from cairn_vref.trimsearch import CODE_CENTRE, TRIM_TEMP_C, model_search


def search(target):
    """The trim search at 27 C on this run's sample.

    Returns the chosen code, its error in volts, every measured output by code,
    the model's predicted code and the settled state of the chosen code, which
    the tempco bench carries on over temperature."""
    parameters, _, _ = fitted((TRIM_TEMP_C,), TRIM_PAIRS, target)
    predict = predictor(parameters, target, corner_vdd(), Path(os.environ["SIGNOFF_DIR"]))
    centre = settled(TRIM_TEMP_C, CODE_CENTRE, f"settle_code{CODE_CENTRE}", cell=ON_CELL)
    states = {CODE_CENTRE: centre}

    def measure(code):
        if code not in states:
            states[code] = moved(centre, TRIM_TEMP_C, code, f"code{code}_at_27c", target, cell=ON_CELL)
        return states[code]["vref"]

    code, error, measured, predicted = model_search(measure, predict, target)
    return code, error, measured, predicted, states[code]


def main():
    code, error, measured, predicted, _ = search(vref_target())
    return {
        "error_mv":        error * 1e3,
        "code":            code,
        "predicted_code":  predicted,
        "transistor_runs": len(measured),
    }


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
