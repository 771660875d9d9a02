# ----------------------------------------------------------------------------
# test_tempco.py  Tests of the tempco bench's curve record
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.tempco import TEMPS_C, read_curve, write_curve


def test_curve_round_trip(tmp_path):
    volts = 1.0421 + 1e-6 * (np.array(TEMPS_C) - 40) ** 2
    write_curve(tmp_path / "curve.txt", 17, TEMPS_C, volts)
    code, temps, read = read_curve(tmp_path / "curve.txt")
    assert code == 17
    assert temps.tolist() == list(TEMPS_C)
    assert read == pytest.approx(volts, abs=1e-9)


def test_curve_temperatures_run_from_cold_to_hot_in_equal_steps():
    assert TEMPS_C[0] == -40 and TEMPS_C[-1] == 125
    assert np.diff(TEMPS_C).tolist() == [11] * 15


@pytest.mark.parametrize("text, match", [
    ("temp_c vref_v\n27 1.0421\n125 1.0422\n", "code"),
    ("code 16", "code"),
    ("code 16\ntemp_c vref_v\n27 1.0421\n125 1.04x2\n", "not a number"),
    ("code 16\ntemp_c vref_v\n27 1.0421\n", "no curve"),
], ids=["without_its_code", "of_one_line", "with_a_garbled_value", "of_one_point"])
def test_garbled_curve_fails(tmp_path, text, match):
    (tmp_path / "curve.txt").write_text(text)
    with pytest.raises(MeasurementError, match=match):
        read_curve(tmp_path / "curve.txt")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_curve(tmp_path / "curve.txt")
