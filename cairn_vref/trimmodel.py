# ----------------------------------------------------------------------------
# trimmodel.py  Model fit and code prediction for the trim
# ----------------------------------------------------------------------------

import os

from cairn_vref import blocks, fit, vamodel
from cairn_vref.measure import MeasurementError
from cairn_vref.spice import header
from cairn_vref.trimsearch import CODE_CENTRE, CODE_MAX, CODE_MIN, TRIM_TEMP_C

# The trim fits the model from the core at code 16 and 27 C alone.
TRIM_PAIRS = ()


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None


def fitted(temps_c, pairs, target):
    """Model parameters from the core's balance states, and the states."""
    states = blocks.measure(list(temps_c), list(pairs), target)
    parameters, residuals = fit.fit(states)
    return parameters, residuals, states


def predictor(parameters, target, vdd, folder):
    """The model's trim code from the output measured at mid code and 27 C."""
    high = blocks.logic_level(header())
    codes = list(range(CODE_MIN, CODE_MAX + 1))

    def predict(vref_at_centre):
        pinned = fit.pin(dict(parameters, vdd0=vdd), TRIM_TEMP_C, CODE_CENTRE, vref_at_centre)
        volts = vamodel.outputs(pinned, [TRIM_TEMP_C], codes, vdd, high, folder, tag="model_trim")
        return min(codes, key=lambda code: (abs(volts[(code, TRIM_TEMP_C)] - target), abs(code - CODE_CENTRE)))

    return predict
