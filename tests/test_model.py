# ----------------------------------------------------------------------------
# test_model.py  Model equations, fits, balance points and compiled model
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cairn_vref import blocks, fit, vamodel
from cairn_vref.measure import MeasurementError
from cairn_vref.trimsearch import model_search

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "cairn_vref.va"

# Parameters of the typical fit, rounded
TYPICAL = dict(fit.DEFAULTS, vg=0.98757, vbe0=0.618727, xti=2.8805, nf=1.023268, tnf=1.6735e-4, gain=3.199465,
               r2b=1.250089, rfb=36.08, tfb1=-3.29e-3, tfb2=2.0e-5, vstack=0.0356, nstack=1.123)


# ---- Equations -------------------------------------------------------------------

def test_output_near_the_target_at_mid_code():
    assert fit.vref(TYPICAL, 27, 16) == pytest.approx(1.0421, abs=2e-3)


def test_higher_code_lowers_the_output_by_a_ptat_step():
    steps = {temp: (fit.vref(TYPICAL, temp, 0) - fit.vref(TYPICAL, temp, 31)) / 31 for temp in (-40, 27, 125)}
    assert 1.3e-3 < steps[-40] < steps[27] < steps[125] < 2.6e-3
    assert steps[125] / steps[-40] == pytest.approx((125 + 273.15) / (-40 + 273.15), rel=0.1)


def test_every_code_step_is_downward():
    volts = [fit.vref(TYPICAL, 27, code) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(volts, volts[1:]))


def test_correction_is_off_cold_and_on_hot():
    assert fit.correction(TYPICAL, -40) < 1e-5
    assert fit.correction(TYPICAL, 125) > 1e-3


def test_high_bit_leaves_its_switch_across_the_segment():
    low = fit.lower_string(TYPICAL, 27, 0)
    high = fit.lower_string(TYPICAL, 27, 1)
    segment, ron = TYPICAL["lsb"], TYPICAL["ron"]
    assert low - high == pytest.approx(segment - segment * ron / (segment + ron), rel=1e-9)


def test_line_term_follows_the_supply():
    p = dict(TYPICAL, line=-3e-6)
    assert fit.vref(p, 27, 16, 3.6) - fit.vref(p, 27, 16, 3.3) == pytest.approx(-0.9e-6, rel=1e-6)


def test_negative_feed_resistor_raises():
    with pytest.raises(MeasurementError, match="feed resistor"):
        fit.correction(dict(TYPICAL, tfb1=-0.02), 125)


# ---- Fits -------------------------------------------------------------------------

def states_of(p, temps, pairs):
    """Balance states that the equations themselves give."""
    found = {}
    for code, temp in [(16, temp) for temp in temps] + list(pairs):
        vbe, dvbe, a = fit.core(p, temp)
        tap = fit.lower_string(p, temp, code) * (a + fit.correction(p, temp))
        feed = fit.correction(p, temp) * p["rfb"] * (1 + p["tfb1"] * (temp - 27) + p["tfb2"] * (temp - 27) ** 2)
        found[(code, temp)] = {"vb": fit.vref(p, temp, code), "vbe2": vbe, "dvbe": dvbe, "a": a, "tap": tap,
                               "feed": feed}
    return found


def test_fit_recovers_the_output_from_its_own_states():
    temps = (-40, -20, 0, 27, 45, 65, 85, 105, 125)
    pairs = ((0, -40), (31, -40), (0, 27), (15, 27), (31, 27), (0, 125), (31, 125))
    parameters, residuals = fit.fit(states_of(TYPICAL, temps, pairs))
    assert max(abs(value) for value in residuals.values()) < 20e-6
    for temp in (-40, 10, 60, 125):
        for code in (0, 16, 31):
            assert fit.vref(parameters, temp, code) == pytest.approx(fit.vref(TYPICAL, temp, code), abs=30e-6)


def test_fit_at_27_c_alone_holds_the_laws():
    parameters, residuals = fit.fit(states_of(TYPICAL, (27,), ()))
    assert abs(residuals[(16, 27)]) < 0.1e-3
    assert parameters["vg"] == fit.DEFAULTS["vg"]
    assert parameters["rfb"] == fit.DEFAULTS["rfb"]


def test_fit_at_one_other_temperature_raises():
    with pytest.raises(MeasurementError, match="27 C"):
        fit.fit(states_of(TYPICAL, (85,), ()))


def test_fit_without_mid_code_raises():
    with pytest.raises(MeasurementError, match="code 16"):
        fit.fit({(0, 27): states_of(TYPICAL, (), ((0, 27),))[(0, 27)]})


def test_code_without_mid_code_at_its_temperature_raises():
    states = states_of(TYPICAL, (-40, 27, 125), ((0, 85),))
    with pytest.raises(MeasurementError, match="same temperature"):
        fit.fit(states)


def test_pin_puts_the_model_on_the_measured_output():
    pinned = fit.pin(TYPICAL, 27, 16, 1.0451)
    assert fit.vref(pinned, 27, 16) == pytest.approx(1.0451, abs=1e-9)
    assert pinned["ratio"] > 1


def test_pin_out_of_reach_raises():
    with pytest.raises(MeasurementError, match="no ratio"):
        fit.pin(TYPICAL, 27, 16, 2.0)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    fit.write_parameters(path, TYPICAL)
    assert fit.read_parameters(path) == pytest.approx(TYPICAL, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("vg 1.0\n", "lacks"),
    ("vg one\n", "not a number"),
    ("vg\n", "not a parameter"),
    ("colour 1\n", "not a parameter"),
])
def test_bad_parameter_file_raises(tmp_path, text, message):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        fit.read_parameters(path)


# ---- Balance points --------------------------------------------------------------------

def sweep_file(path, vb, shift=0.0, rows=None):
    """A wrdata file of a sweep whose collector currents cross at 1.0421 V + shift."""
    lines = [" ".join(["v-sweep"] + list(blocks.PROBES))]
    for volts in vb:
        i1 = 5e-6 * math.exp((volts - 1.0421 - shift) / 0.3)
        i2 = 5e-6 * math.exp((volts - 1.0421 - shift) / 0.25)
        e = volts - 0.62
        lines.append(" ".join(f"{value:.12e}" for value in (volts, i1, i2, e, e + 0.055, e - 0.176, volts - 1e-3)))
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_balance_is_interpolated_between_points(tmp_path):
    vb = 1.0301 + 3e-3 * np.arange(9)
    state = blocks.balance(blocks.read_sweep(sweep_file(tmp_path / "s.txt", vb, shift=0.7e-3)))
    assert state["vb"] == pytest.approx(1.0428, abs=1e-7)
    assert state["vbe2"] == pytest.approx(0.62, abs=1e-9)
    assert state["dvbe"] == pytest.approx(0.055, abs=1e-9)
    assert state["a"] == pytest.approx(0.176, abs=1e-9)
    assert state["feed"] == pytest.approx(1e-3, abs=1e-9)


def test_balance_outside_the_sweep_raises(tmp_path):
    vb = 1.0301 + 3e-3 * np.arange(9)
    with pytest.raises(MeasurementError, match="do not cross"):
        blocks.balance(blocks.read_sweep(sweep_file(tmp_path / "s.txt", vb, shift=0.05)))


def test_sweep_with_too_few_points_raises(tmp_path):
    vb = 1.0301 + 3e-3 * np.arange(9)
    with pytest.raises(MeasurementError, match="does not hold"):
        blocks.read_sweep(sweep_file(tmp_path / "s.txt", vb, rows=3))


def test_sweep_with_a_word_raises(tmp_path):
    path = sweep_file(tmp_path / "s.txt", 1.0301 + 3e-3 * np.arange(9))
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        blocks.read_sweep(path)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_sweep(tmp_path / "none.txt")


def test_logic_level_read_once():
    assert blocks.logic_level(".param vdd=3.3\n.param vdd_core=1.08\n") == 1.08
    with pytest.raises(MeasurementError, match="once"):
        blocks.logic_level(".param vdd=3.3\n")


def test_bits_most_significant_first():
    assert blocks.bits(16) == [1, 0, 0, 0, 0]
    assert blocks.bits(5) == [0, 0, 1, 0, 1]


@pytest.mark.parametrize("code, levels", [
    (16, [0, 0, 0, 0, 0]), (0, [1, 0, 0, 0, 0]), (31, [0, 1, 1, 1, 1]), (15, [1, 1, 1, 1, 1]), (19, [0, 0, 0, 1, 1]),
], ids=["mid_code_every_pin_low", "lowest_offset", "highest_offset", "one_below_mid", "three_above_mid"])
def test_pins_carry_the_offset_from_mid_code_in_twos_complement(code, levels):
    assert blocks.pins(code) == levels
    offset = -16 * levels[0] + sum(level << bit for level, bit in zip(levels[1:], (3, 2, 1, 0)))
    assert offset == code - 16


# ---- Model-driven search ----------------------------------------------------------------

def linear(offset):
    return lambda code: 1.0421 + offset - 1.8e-3 * (code - 16)


def test_model_search_checks_the_predicted_code_and_its_neighbours():
    code, error, measured, predicted = model_search(linear(5e-3), lambda volts: 19, 1.0421)
    assert (code, predicted) == (19, 19)
    assert sorted(measured) == [16, 18, 19, 20]
    assert abs(error) < 0.9e-3


def test_model_search_walks_on_when_the_model_is_off():
    code, error, measured, predicted = model_search(linear(12e-3), lambda volts: 19, 1.0421)
    assert predicted == 19
    assert code == 23
    assert abs(error) < 0.9e-3


def test_model_search_stops_at_the_end_of_the_range():
    code, _, _, _ = model_search(linear(-40e-3), lambda volts: 2, 1.0421)
    assert code == 0


def test_model_search_rejects_a_code_outside_the_range():
    with pytest.raises(MeasurementError, match="outside"):
        model_search(linear(0), lambda volts: 32, 1.0421)


# ---- Verilog-A source and compiled model ----------------------------------------------------

def test_source_uses_continuous_time_operators_only():
    text = re.sub(r"//.*", "", SOURCE.read_text())
    for operator in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert not re.search(rf"\b{operator}\b" if operator != "@" else "@", text), operator


def test_source_pins_are_the_top_cell_ports():
    pins = re.search(r"module\s+cairn_vref\s*\(([^)]*)\)", SOURCE.read_text())[1]
    top = (ROOT / "circuits" / "cairn_vref.spice").read_text()
    ports = re.search(r"(?m)^\.subckt\s+cairn_vref\s+(.*)$", top)[1].split()
    assert [pin.strip() for pin in pins.split(",")] == ports


def test_source_has_every_fitted_parameter():
    text = SOURCE.read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", text))
    assert set(fit.DEFAULTS) <= declared


def test_compiled_model_follows_its_equations(tmp_path, monkeypatch):
    subprocess.run(["openvaf", str(SOURCE), "-o", str(tmp_path / "cairn_vref.osdi")], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'cairn_vref.osdi'}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    found = vamodel.outputs(dict(TYPICAL, line=-3e-6), [-40, 27, 125], [0, 15, 16, 31], 3.6, 1.2, tmp_path)
    assert len(found) == 12
    assert found[(16, 27)] == pytest.approx(fit.vref(dict(TYPICAL, line=-3e-6), 27, 16, 3.6), abs=2e-6)
