# ----------------------------------------------------------------------------
# trimsearch.py  Trim code choice for the 5-bit output tap
# ----------------------------------------------------------------------------

import math

import numpy as np

from cairn_vref.measure import MeasurementError

CODE_MIN    = 0
CODE_MAX    = 31
CODE_CENTRE = 16
CLOSE_V     = 0.1e-3         # a measured code this near the target ends the search
TRIM_TEMP_C = 27            # production trim temperature


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise MeasurementError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return int(code)


def _measured(vref_by_code, target):
    if not vref_by_code:
        raise MeasurementError("no measured trim codes given")
    try:
        target = float(target)
    except (TypeError, ValueError):
        raise MeasurementError(f"target {target!r} is not a number") from None
    if not math.isfinite(target):
        raise MeasurementError(f"target {target!r} is not finite")

    measured = {}
    for code, vref in vref_by_code.items():
        code = _code(code)
        try:
            vref = float(vref)
        except (TypeError, ValueError):
            raise MeasurementError(f"vref {vref!r} of code {code} is not a number") from None
        if not math.isfinite(vref):
            raise MeasurementError(f"vref of code {code} is not finite")
        measured[code] = vref
    return measured, target


def neighbours(code):
    """code - 1, code and code + 1 within the trim range, in increasing order."""
    code = _code(code)
    return sorted({min(max(step, CODE_MIN), CODE_MAX) for step in (code - 1, code, code + 1)})


def best_code(vref_by_code, target):
    """Measured code nearest target, and its error vref - target in volts.

    A tie goes to the code nearest mid-range, then to the lower code.
    """
    measured, target = _measured(vref_by_code, target)
    code = min(measured, key=lambda c: (abs(measured[c] - target), abs(c - CODE_CENTRE), c))
    return code, measured[code] - target


def model_search(measure, predict, target):
    """Trim driven by the model: one measured output at mid code pins the model,
    which predicts a code, and that code and its neighbours are measured.

    predict(vref_at_centre) returns the model's code. Where the best measured
    code lies at an end of the measured run, the next code out is measured too,
    so a model that is off by more than one code still ends on the best one.
    Returns the chosen code, its error in volts, every measured output by code
    and the predicted code.
    """
    measured = {CODE_CENTRE: measure(CODE_CENTRE)}
    predicted = _code(predict(measured[CODE_CENTRE]))
    for code in neighbours(predicted):
        if code not in measured:
            measured[code] = measure(code)
    while True:
        code, error = best_code(measured, target)
        further = [step for step in (code - 1, code + 1)
                   if CODE_MIN <= step <= CODE_MAX and step not in measured]
        if not further or abs(error) <= CLOSE_V:
            return code, error, measured, predicted
        outward = [step for step in further if (measured[code] - target) * (step - code) > 0]
        if not outward:
            return code, error, measured, predicted
        measured[outward[0]] = measure(outward[0])
