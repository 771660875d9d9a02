# ----------------------------------------------------------------------------
# test_psrr_ac.py  Tests of the AC supply rejection bench
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.psrr_ac import (
    SPOTS_HZ, deck, figures_of, read_response, rejection_db, smallest, value_at, write_curve,
)
from cairn_vref.waveform import read_wrdata


def grid(start=1.0, stop=100e6, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def zero_response(f, dc=1e-5, zero_hz=10.0):
    """An output that rises from dc through one zero, as a supply feeding through a capacitance."""
    return dc * (1 + 1j * f / zero_hz)


def write_ac(path, f, columns):
    """A wrdata file of an AC plot, a complex vector as two columns under one name."""
    names = ["frequency"]
    for name, values in columns.items():
        names += [name] * (2 if np.iscomplexobj(values) else 1)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for k, value in enumerate(f):
        fields = [f"{float(value):.10e}"]
        for values in columns.values():
            if np.iscomplexobj(values):
                fields += [f"{values[k].real:.10e}", f"{values[k].imag:.10e}"]
            else:
                fields.append(f"{values[k]:.10e}")
        lines.append(" " + " ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Rejection from the response
# ----------------------------------------------------------------------------

def test_rejection_of_one_zero():
    f = grid()
    values = rejection_db(f, np.ones(f.size, dtype=complex), zero_response(f))
    assert values[0] == pytest.approx(100 - 10 * math.log10(1 + 0.01), rel=1e-12)
    k = int(np.flatnonzero(f == 1e3)[0])
    assert values[k] == pytest.approx(100 - 10 * math.log10(1 + 1e4), rel=1e-12)


def test_rejection_is_relative_to_the_supply():
    f = grid(per_decade=5)
    output = zero_response(f)
    assert rejection_db(f, 2 * np.ones(f.size), output) == pytest.approx(rejection_db(f, np.ones(f.size), output)
                                                                         + 20 * math.log10(2))


@pytest.mark.parametrize("which", ["supply", "output"])
def test_zero_response_raises(which):
    f = grid(per_decade=5)
    supply, output = np.ones(f.size, dtype=complex), zero_response(f)
    {"supply": supply, "output": output}[which][3] = 0
    with pytest.raises(MeasurementError, match=f"{which} is exactly zero"):
        rejection_db(f, supply, output)


def test_nan_response_raises():
    f = grid(per_decade=5)
    output = zero_response(f)
    output[2] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="non-finite"):
        rejection_db(f, np.ones(f.size), output)


def test_response_of_another_length_raises():
    f = grid(per_decade=5)
    with pytest.raises(MeasurementError, match="for 41 frequencies"):
        rejection_db(f, np.ones(f.size), zero_response(f)[:-1])


# ----------------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------------

def test_read_response(tmp_path):
    f = grid()
    path = write_ac(tmp_path / "psrr_ac_response.txt", f,
                    {"v(vdd)": np.ones(f.size, dtype=complex), "v(vref)": zero_response(f)})
    read_f, values = read_response(path)
    assert read_f == pytest.approx(f, rel=1e-9)
    assert values == pytest.approx(rejection_db(f, np.ones(f.size), zero_response(f)), abs=1e-6)


def test_read_empty_response_raises(tmp_path):
    path = tmp_path / "psrr_ac_response.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_response(path)


def test_read_nan_response_raises(tmp_path):
    f = grid(per_decade=5)
    output = zero_response(f)
    output[4] = complex(0, math.nan)
    path = write_ac(tmp_path / "psrr_ac_response.txt", f, {"v(vdd)": np.ones(f.size, dtype=complex), "v(vref)": output})
    with pytest.raises(MeasurementError, match="non-finite"):
        read_response(path)


def test_read_frequencies_that_do_not_increase_raise(tmp_path):
    f = grid(per_decade=5)
    f[7] = f[6]
    path = write_ac(tmp_path / "psrr_ac_response.txt", f,
                    {"v(vdd)": np.ones(f.size, dtype=complex), "v(vref)": zero_response(f)})
    with pytest.raises(MeasurementError, match="do not increase"):
        read_response(path)


def test_read_response_without_the_output_raises(tmp_path):
    f = grid(per_decade=5)
    path = write_ac(tmp_path / "psrr_ac_response.txt", f, {"v(vdd)": np.ones(f.size, dtype=complex)})
    with pytest.raises(MeasurementError, match="lacks v\\(vref\\)"):
        read_response(path)


def test_read_real_columns_raise(tmp_path):
    f = grid(per_decade=5)
    path = write_ac(tmp_path / "psrr_ac_response.txt", f,
                    {"v(vdd)": np.ones(f.size), "v(vref)": np.abs(zero_response(f))})
    with pytest.raises(MeasurementError, match="is real"):
        read_response(path)


def test_read_transient_record_raises(tmp_path):
    path = tmp_path / "psrr_ac_response.txt"
    path.write_text(" time v(vdd) v(vdd) v(vref) v(vref)\n 0 3.3 0 1.04 0\n 1e-6 3.3 0 1.04 0\n")
    with pytest.raises(MeasurementError, match="not an AC record"):
        read_response(path)


def test_missing_response_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_response(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Figures of the curve
# ----------------------------------------------------------------------------

def test_value_at_is_linear_in_log_frequency():
    f = grid(per_decade=7)
    values = 120 - 20 * np.log10(f)
    for at_hz in (1.0, 3.3, 1e3, 12345.0, 100e6):
        assert value_at(f, values, at_hz) == pytest.approx(120 - 20 * math.log10(at_hz), abs=1e-9)


@pytest.mark.parametrize("at_hz", [0.5, 100.1e6])
def test_value_outside_the_data_raises(at_hz):
    f = grid(per_decade=5)
    with pytest.raises(MeasurementError, match="outside"):
        value_at(f, np.full(f.size, 60.0), at_hz)


def test_value_at_frequencies_that_do_not_increase_raises():
    f = np.array([1.0, 10.0, 5.0, 100.0])
    with pytest.raises(MeasurementError, match="do not increase"):
        value_at(f, np.full(f.size, 60.0), 50.0)


def test_value_at_with_a_nan_raises():
    f = grid(per_decade=5)
    values = np.full(f.size, 60.0)
    values[10] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        value_at(f, values, 1e3)


def test_smallest_takes_the_lowest_frequency_of_a_tie():
    f = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    assert smallest(f, np.array([90.0, 20.0, 35.0, 20.0, 40.0])) == (20.0, 10.0)


@pytest.mark.parametrize("f, values, message", [
    (np.array([]), np.array([]), "at least 2"),
    (np.array([1.0, 10.0, 100.0]), np.array([60.0, math.nan, 50.0]), "non-finite"),
    (np.array([1.0, 100.0, 10.0]), np.array([60.0, 40.0, 50.0]), "do not increase"),
    (np.array([0.0, 10.0, 100.0]), np.array([60.0, 40.0, 50.0]), "not positive"),
    (np.array([1.0, 10.0, 100.0]), np.array([60.0, 40.0]), "2 values for 3"),
])
def test_smallest_of_a_bad_curve_raises(f, values, message):
    with pytest.raises(MeasurementError, match=message):
        smallest(f, values)


def test_figures_of_one_zero():
    f = grid()
    values = rejection_db(f, np.ones(f.size), zero_response(f))
    figures = figures_of(f, values)
    assert set(figures) == {"psrr_dc_db", *SPOTS_HZ, "psrr_min_db", "psrr_min_hz"}
    assert figures["psrr_1k_db"] == pytest.approx(100 - 10 * math.log10(1 + 1e4), abs=1e-9)
    assert figures["psrr_min_hz"] == pytest.approx(100e6)
    assert figures["psrr_min_db"] == pytest.approx(values[-1])


def test_figures_of_a_short_record_raise():
    f = grid(stop=500e3)
    with pytest.raises(MeasurementError, match="1e\\+06 Hz lies outside"):
        figures_of(f, np.full(f.size, 60.0))


def test_curve_round_trip(tmp_path):
    f = grid(per_decade=5)
    values = 120 - 20 * np.log10(f)
    write_curve(tmp_path / "psrr_ac.txt", f, values)
    record = read_wrdata(tmp_path / "psrr_ac.txt", ["psrr_db"])
    assert record["frequency"] == pytest.approx(f, rel=1e-9)
    assert record["psrr_db"] == pytest.approx(values, rel=1e-9)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_solves_one_point_from_every_node(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd = 3.3\n")
    (tmp_path / "cells.spice").write_text(".subckt cairn_vref vdd vss vref t4 t3 t2 t1 t0\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    nodes = {"vref": 1.042, "xdut.x": 2.1, "xdut.xcore.c1": 2.5, "xdut.xcore.net_35_n27_43": 0.4}
    text = deck({"vref": 1.042, "nodes": nodes})
    analyses = re.findall(r"(?mi)^\s*\.?(ac|op|tran|dc|noise|tf|pz|sens|disto)\b.*$", text)
    assert analyses == ["ac"]
    assert re.search(r"(?m)^vsupply vdd 0 dc \{vdd\} ac 1$", text)
    assert re.search(r"(?m)^cload vref 0 5p$", text)
    assert "trim_static.inc" in text and "trim_edges.inc" not in text
    assert sorted(re.findall(r"\.nodeset v\((\S+)\)", text)) == ["vref", "xdut.x", "xdut.xcore.c1"]
