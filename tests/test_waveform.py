# ----------------------------------------------------------------------------
# test_waveform.py  Tests of the wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"

RC_SECONDS = 1e-6


# ----------------------------------------------------------------------------
# Records from rc_lowpass.sp
# ----------------------------------------------------------------------------

def test_transient_columns():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert set(data) == {"time", "scale", "v(out)", "i(v1)"}
    assert np.array_equal(data["scale"], data["time"])
    assert data["time"].size == 181
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(8e-6)
    assert not np.iscomplexobj(data["v(out)"])
    assert data["v(out)"][-1] == pytest.approx(1 - np.exp(-7), abs=1e-3)


def test_ac_complex_and_real_columns():
    data = read_wrdata(CASES / "wrdata_ac.txt")
    assert set(data) == {"frequency", "scale", "v(out)", "vdb(out)", "i(v1)"}
    f = data["frequency"]
    vout = data["v(out)"]

    expected = 1 / (1 + 2j * np.pi * f * RC_SECONDS)
    assert np.iscomplexobj(vout)
    assert np.allclose(vout, expected, rtol=1e-6)
    assert not np.iscomplexobj(data["vdb(out)"])
    assert np.allclose(data["vdb(out)"], 20 * np.log10(np.abs(vout)), atol=1e-6)

    # source current is positive into the positive terminal
    assert np.allclose(data["i(v1)"], -(1 - expected) / 1e3, rtol=1e-5)


def test_names_select_and_ignore_case():
    data = read_wrdata(CASES / "wrdata_ac.txt", names=["V(OUT)"])
    assert set(data) == {"frequency", "scale", "v(out)"}


def test_missing_name_raises():
    with pytest.raises(MeasurementError, match="v\\(vref\\)"):
        read_wrdata(CASES / "wrdata_ac.txt", names=["v(out)", "v(vref)"])


# ----------------------------------------------------------------------------
# Damaged files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("wrdata_absent.txt",     "cannot read"),
    ("wrdata_empty.txt",      "empty"),
    ("wrdata_short_row.txt",  "line 7 has 2 columns"),
    ("wrdata_text.txt",       "line 7 is not numeric"),
    ("wrdata_nan.txt",        "non-finite"),
    ("wrdata_one_row.txt",    "1 data rows"),
    ("wrdata_no_header.txt",  "no header"),
    ("wrdata_multiscale.txt", "repeats the column 'frequency'"),
])
def test_damaged_file_raises(name, message):
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)


# ----------------------------------------------------------------------------
# Times below the printed resolution
# ----------------------------------------------------------------------------

def test_repeated_times_keep_the_last_row(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" time v(out)\n"
                    " 6.0070409340e-05 1.0\n 6.0070409341e-05 2.0\n 6.0070409341e-05 3.0\n"
                    " 6.0070409342e-05 4.0\n")
    data = read_wrdata(path)
    assert list(data["time"]) == [6.0070409340e-05, 6.0070409341e-05, 6.0070409342e-05]
    assert list(data["v(out)"]) == [1.0, 3.0, 4.0]


def test_a_falling_time_is_kept_for_the_measurements_to_refuse(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(out)\n 2e-6 1.0\n 1e-6 2.0\n 3e-6 3.0\n")
    assert list(read_wrdata(path)["time"]) == [2e-6, 1e-6, 3e-6]


def test_a_file_of_one_repeated_time_raises(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(out)\n 1e-6 1.0\n 1e-6 2.0\n")
    with pytest.raises(MeasurementError, match="fewer than 2 distinct times"):
        read_wrdata(path)
