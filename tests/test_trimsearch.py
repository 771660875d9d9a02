# ----------------------------------------------------------------------------
# test_trimsearch.py  Tests of the trim code search
# ----------------------------------------------------------------------------

import math

import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.trimsearch import best_code, neighbours, predict_code, search


def line(step, code_zero, codes):
    return {code: code_zero - step * code for code in codes}


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step, code_zero, target, expected", [
    (1.65e-3, 1.0664, 1.0664 - 1.65e-3 * 16.4, 16),
    (1.65e-3, 1.0664, 1.0664 - 1.65e-3 * 16.6, 17),
    (3.00e-3, 1.1000, 1.1000 - 3.00e-3 * 20.3, 20),
    (1.00e-3, 1.0500, 1.0500 - 1.00e-3 * 4.2,  4),
])
def test_predict_code_on_line(step, code_zero, target, expected):
    assert predict_code(line(step, code_zero, [0, 16, 31]), target) == expected
    assert predict_code(line(step, code_zero, [31, 8]), target) == expected


@pytest.mark.parametrize("target, expected", [(1.20, 0), (0.90, 31)])
def test_predict_code_clips(target, expected):
    assert predict_code(line(1.65e-3, 1.0664, [0, 31]), target) == expected


@pytest.mark.parametrize("vref_by_code, message", [
    ({0: 1.04, 31: 1.09},  "slope"),
    ({0: 1.04, 31: 1.04},  "slope"),
    ({16: 1.04},           "two distinct codes"),
    ({},                   "no measured"),
    ({0: 1.04, 32: 1.00},  "outside 0..31"),
    ({-1: 1.04, 31: 1.00}, "outside 0..31"),
    ({0: 1.04, 31: math.nan}, "not finite"),
])
def test_predict_code_raises(vref_by_code, message):
    with pytest.raises(MeasurementError, match=message):
        predict_code(vref_by_code, 1.04)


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
# Search by simulation
# ----------------------------------------------------------------------------

def test_search_measures_ends_then_neighbours():
    calls = []

    def measure(code):
        calls.append(code)
        return 1.0664 - 1.65e-3 * code

    code, error, measured = search(measure, 1.0664 - 1.65e-3 * 20.2)
    assert code == 20
    assert error == pytest.approx(0.2 * 1.65e-3)
    assert calls == [0, 31, 19, 20, 21]
    assert sorted(measured) == [0, 19, 20, 21, 31]


def test_search_takes_the_measured_neighbour_over_the_prediction():
    # The 15 to 16 carry is 1 mV short, so the straight line lands one code off.
    def measure(code):
        return 1.0664 - 1.65e-3 * code + (1e-3 if code >= 16 else 0.0)

    target = measure(16) + 0.1e-3
    code, error, _ = search(measure, target)
    assert code == 16
    assert error == pytest.approx(-0.1e-3)


def test_search_passes_on_a_failed_measurement():
    def measure(code):
        raise MeasurementError(f"no operating point at code {code}")

    with pytest.raises(MeasurementError, match="code 0"):
        search(measure, 1.04)
