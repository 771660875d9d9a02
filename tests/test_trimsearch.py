# ----------------------------------------------------------------------------
# test_trimsearch.py  Tests of the trim code search
# ----------------------------------------------------------------------------

import math

import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.trimsearch import best_code, model_search, neighbours


def line(step, code_zero, codes):
    return {code: code_zero - step * code for code in codes}


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vref_by_code, message", [
    ({},                   "no measured"),
    ({0: 1.04, 32: 1.00},  "outside 0..31"),
    ({-1: 1.04, 31: 1.00}, "outside 0..31"),
    ({0: 1.04, 31: math.nan}, "not finite"),
])
def test_measured_outputs_checked(vref_by_code, message):
    with pytest.raises(MeasurementError, match=message):
        best_code(vref_by_code, 1.04)


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, expected", [
    (0,  [0, 1]),
    (10, [9, 10, 11]),
    (31, [30, 31]),
])
def test_neighbours(code, expected):
    assert neighbours(code) == expected


@pytest.mark.parametrize("code", [-1, 32, 3.0])
def test_neighbours_raises(code):
    with pytest.raises(MeasurementError):
        neighbours(code)


# ----------------------------------------------------------------------------
# Best measured code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vref_by_code", [
    {10: 1.0410, 11: 1.0395, 12: 1.0380},
    {12: 1.0380, 11: 1.0395, 10: 1.0410},
])
def test_best_code_nearest(vref_by_code):
    code, error = best_code(vref_by_code, 1.0400)
    assert code == 11
    assert error == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("vref_by_code, expected", [
    ({10: 0.5, 20: 1.5}, 20),
    ({20: 1.5, 10: 0.5}, 20),
    ({14: 0.5, 18: 1.5}, 14),
    ({18: 1.5, 14: 0.5}, 14),
])
def test_best_code_ties(vref_by_code, expected):
    code, error = best_code(vref_by_code, 1.0)
    assert code == expected
    assert abs(error) == 0.5


def test_best_code_error_sign():
    assert best_code({5: 1.0420}, 1.0400)[1] == pytest.approx(2e-3)
    assert best_code({5: 1.0380}, 1.0400)[1] == pytest.approx(-2e-3)


def test_best_code_empty_raises():
    with pytest.raises(MeasurementError, match="no measured"):
        best_code({}, 1.04)


# ----------------------------------------------------------------------------
# Model-driven search
# ----------------------------------------------------------------------------

def test_search_passes_on_a_failed_measurement():
    def measure(code):
        raise MeasurementError(f"no operating point at code {code}")

    with pytest.raises(MeasurementError, match="code 16"):
        model_search(measure, lambda volts: 16, 1.04)


def test_search_takes_the_measured_neighbour_over_the_prediction():
    # The 15 to 16 carry is 1 mV short, so a model on a straight line lands one code off.
    def measure(code):
        return 1.0664 - 1.65e-3 * code + (1e-3 if code >= 16 else 0.0)

    target = measure(16) + 0.1e-3
    code, error, measured, predicted = model_search(measure, lambda volts: 17, target)
    assert (code, predicted) == (16, 17)
    assert error == pytest.approx(-0.1e-3)
