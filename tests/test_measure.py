# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the measurement functions
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from cairn_vref.measure import (
    MeasurementError, box_tempco_ppm, corner_frequency, crossing_time, loop_margins, settle_time,
    tian_loop_gain, tone_amplitude, worst)
from cairn_vref.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"

TAU = 1e-6
STEP_AT = 1e-6


def first_order_step(rising=True):
    t = np.linspace(0, 10e-6, 2001)
    response = np.where(t > STEP_AT, 1 - np.exp(-(t - STEP_AT) / TAU), 0.0)
    return t, response if rising else 1 - response


def poles(f, gain, *corners):
    loop = np.full(f.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * f / corner
    return loop


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


@pytest.mark.parametrize("rising, after, expected", [
    (True,  None, 0.5),
    (False, None, 1.5),
    (True,  1.0,  2.5),
    (False, 2.0,  3.5),
    (True,  0.25, 0.5),
])
def test_crossing_triangle(rising, after, expected):
    assert crossing_time(TRIANGLE_T, TRIANGLE_V, 0.5, rising, after) == pytest.approx(expected)


def test_crossing_rc_record():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    time = crossing_time(data["time"], data["v(out)"], 0.5)
    assert time - STEP_AT == pytest.approx(TAU * math.log(2) + 0.5e-9, rel=1e-3)


@pytest.mark.parametrize("level, rising, after", [
    (2.0, True,  None),
    (0.5, False, 3.5),
    (0.5, True,  3.0),
])
def test_crossing_absent_raises(level, rising, after):
    with pytest.raises(MeasurementError, match="no (rising|falling) crossing"):
        crossing_time(TRIANGLE_T, TRIANGLE_V, level, rising, after)


def test_crossing_rc_record_has_no_fall():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    with pytest.raises(MeasurementError):
        crossing_time(data["time"], data["v(out)"], 0.5, rising=False)


def test_crossing_garbled_raises():
    with pytest.raises(MeasurementError, match="unequal|points"):
        crossing_time([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError, match="not increasing"):
        crossing_time([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasurementError, match="non-finite"):
        crossing_time([0, 1, 2], [0, math.nan, 2], 0.5)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising, final", [(True, 1.0), (False, 0.0)])
def test_settle_first_order(rising, final):
    t, v = first_order_step(rising)
    seconds = settle_time(t, v, STEP_AT, 0.01, final)
    assert seconds == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_default_final_is_last_sample():
    t, v = first_order_step()
    band_edge = v[-1] - 0.01
    expected = -TAU * math.log(1 - band_edge)
    assert settle_time(t, v, STEP_AT, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_inside_band_is_zero():
    t, v = first_order_step()
    assert settle_time(t, v, 9e-6, 0.01, 1.0) == 0.0


def test_settle_start_between_samples():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.0, 1.0, 1.0]
    assert settle_time(t, v, 1.5, 0.1, 1.0) == pytest.approx(0.4)


@pytest.mark.parametrize("start, tolerance, final, message", [
    (STEP_AT,  0.01, 2.0, "never settles"),
    (-1e-6,    0.01, 1.0, "outside the record"),
    (11e-6,    0.01, 1.0, "outside the record"),
    (STEP_AT,  0.0,  1.0, "tolerance must be positive"),
    (STEP_AT, -0.01, 1.0, "tolerance must be positive"),
])
def test_settle_raises(start, tolerance, final, message):
    t, v = first_order_step()
    with pytest.raises(MeasurementError, match=message):
        settle_time(t, v, start, tolerance, final)


# ----------------------------------------------------------------------------
# Temperature coefficient
# ----------------------------------------------------------------------------

def test_box_tempco_parabola_any_order():
    temps = np.arange(-40.0, 126.0, 5.0)
    volts = 1.04 - 1e-7 * (temps - 25) ** 2
    order = np.random.default_rng(7).permutation(temps.size)

    # span 1 mV about 1.0395 V over 165 C
    assert box_tempco_ppm(temps, volts) == pytest.approx(5.830309, rel=1e-6)
    assert box_tempco_ppm(temps[order], volts[order]) == pytest.approx(5.830309, rel=1e-6)


@pytest.mark.parametrize("temps, volts, message", [
    ([-40, 125],          [1.04, 1.041],        "at least 3"),
    ([-40, 27, 125],      [1.04, 1.041],        "3 points but volts has 2"),
    ([-40, 27, 125],      [1.04, math.nan, 1],  "non-finite"),
    ([-40, 27, 27, 125],  [1.04, 1.04, 1, 1],   "repeats"),
    ([25, 25, 25],        [1.04, 1.041, 1.042], "repeats"),
])
def test_box_tempco_raises(temps, volts, message):
    with pytest.raises(MeasurementError, match=message):
        box_tempco_ppm(temps, volts)


# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 9, 1801)


def test_two_pole_margins():
    # poles at 1 kHz and 1 MHz, gain set for |T| = 1 at exactly 1 MHz
    loop = poles(FREQUENCY, 1414.2142694797, 1e3, 1e6)
    margins = loop_margins(FREQUENCY, loop)
    assert margins["unity_gain_hz"] == pytest.approx(1e6, rel=1e-3)
    assert margins["phase_margin_deg"] == pytest.approx(45.0573, abs=0.02)
    # the phase never reaches -180, so the gain margin is read at 1 GHz
    assert margins["gain_margin_at_top"]
    top = 20 * math.log10(abs(loop[-1]))
    assert margins["gain_margin_db"] == pytest.approx(-top, abs=1e-9)
    assert margins["gain_margin_db"] > 100


def test_three_pole_margins():
    # triple pole at 1 MHz, phase -180 at sqrt(3) MHz where |T| = 4 / 8
    loop = poles(FREQUENCY, 4.0, 1e6, 1e6, 1e6)
    margins = loop_margins(FREQUENCY, loop)
    assert margins["unity_gain_hz"] == pytest.approx(1.2328188e6, rel=1e-3)
    assert margins["phase_margin_deg"] == pytest.approx(27.1416, abs=0.02)
    assert margins["gain_margin_db"] == pytest.approx(6.0206, abs=0.01)


def test_loop_margins_phase_past_wrap():
    # four poles run the phase past -180, where np.angle wraps to +180
    loop = poles(FREQUENCY, 1000.0, 1e3, 1e4, 1e5, 1e6)
    margins = loop_margins(FREQUENCY, loop)
    assert -90 < margins["phase_margin_deg"] < 0
    assert margins["gain_margin_db"] < 0


def shaped_loop(gain_db, phase_deg):
    """A return ratio with the given gain and phase, both piecewise linear in log f."""
    log_f = np.log10(FREQUENCY)
    gain = np.interp(log_f, *zip(*gain_db))
    phase = np.interp(log_f, *zip(*phase_deg))
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


# gain falls 20 dB a decade through 0 dB at 1 MHz (log f = 6)
FALLING = [(0, 120), (9, -60)]


@pytest.mark.parametrize("worst", ["resonance", "crossover"])
def test_phase_margin_is_the_least_over_every_unity_crossing(worst):
    # a resonance lifts the gain back above 0 dB between 10 and 25 MHz
    gain = [(0, 120), (6, 0), (7, -20), (7.2, 4), (7.4, -24), (9, -56)]
    if worst == "resonance":
        phase = [(0, 0), (6, -100), (7.1, -150), (9, -170)]
    else:
        phase = [(0, 0), (6, -140), (7.1, -110), (9, -170)]
    margins = loop_margins(FREQUENCY, shaped_loop(gain, phase))
    assert margins["unity_crossings"] == 3
    assert margins["unity_gain_hz"] == pytest.approx(1e6, rel=1e-3)
    crossings = [6.0, 7.0 + 0.2 * 20 / 24, 7.2 + 0.2 * 4 / 28]
    margin = 180 + np.interp(crossings, *zip(*phase))
    assert margins["phase_margin_deg"] == pytest.approx(margin.min(), abs=0.05)
    assert (np.argmin(margin) == 0) == (worst == "crossover")


@pytest.mark.parametrize("order", ["deep_first", "deep_second"])
def test_gain_margin_is_the_least_over_every_phase_crossing(order):
    # the phase passes -180 at log f = 7 and again at 8.5 (a notch and a resonance)
    phase = [(0, 0), (6, -120), (7, -180), (7.5, -200), (8, -160), (8.5, -180), (9, -250)]
    if order == "deep_first":
        gain = [(0, 120), (6, 0), (7, -30), (8.5, -12), (9, -40)]
        expected = 12
    else:
        gain = [(0, 120), (6, 0), (7, -8), (8.5, -30), (9, -40)]
        expected = 8
    margins = loop_margins(FREQUENCY, shaped_loop(gain, phase))
    assert not margins["gain_margin_at_top"]
    assert margins["gain_margin_db"] == pytest.approx(expected, abs=0.05)


def test_gain_margin_counts_crossings_past_one_turn():
    # the phase runs on to -540, where the gain is higher than at -180
    phase = [(0, 0), (6, -90), (7, -180), (8, -540), (9, -600)]
    gain = [(0, 120), (6, 0), (7, -20), (8, -6), (9, -40)]
    margins = loop_margins(FREQUENCY, shaped_loop(gain, phase))
    assert margins["gain_margin_db"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("loop, message", [
    (poles(FREQUENCY, 0.5, 1e3),        "not above 1"),
    (np.full(FREQUENCY.shape, 1e3 + 0j), "never falls to 1"),
    (-poles(FREQUENCY, 1e3, 1e3, 1e6),  "not real and positive"),
    (poles(FREQUENCY, 1e3, 1e3)[:-1],   "points but"),
])
def test_loop_margins_raises(loop, message):
    with pytest.raises(MeasurementError, match=message):
        loop_margins(FREQUENCY, loop)


def test_loop_margins_garbled_frequency_raises():
    loop = poles(FREQUENCY, 1e3, 1e3)
    with pytest.raises(MeasurementError, match="not increasing"):
        loop_margins(FREQUENCY[::-1], loop)
    bad = loop.copy()
    bad[10] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="non-finite"):
        loop_margins(FREQUENCY, bad)


# ----------------------------------------------------------------------------
# Tian return ratio, checked on tian_loop.sp
# ----------------------------------------------------------------------------

def tian_records():
    voltage = read_wrdata(CASES / "tian_loop_voltage.txt", names=["v(a)", "i(vprobe)"])
    current = read_wrdata(CASES / "tian_loop_current.txt", names=["v(a)", "i(vprobe)"])
    return voltage, current


def tian_hand(f):
    s = 2j * np.pi * f
    node = 100e3 * 10e3 / 110e3
    return 1e-3 * 100e3 / (1 + s * 100e3 * 100e-12) * 1e-3 * node / (1 + s * node * 1.5e-12)


def test_tian_matches_hand_return_ratio():
    voltage, current = tian_records()
    loop = tian_loop_gain(voltage["v(a)"], voltage["i(vprobe)"],
                          current["v(a)"], current["i(vprobe)"])
    hand = tian_hand(voltage["frequency"])
    assert np.all(np.abs(np.abs(loop) / np.abs(hand) - 1) < 0.01)
    assert np.all(np.abs(np.degrees(np.angle(loop / hand))) < 1.0)
    assert loop[0].real == pytest.approx(909.09, rel=1e-4)


def test_tian_margins():
    voltage, current = tian_records()
    loop = tian_loop_gain(voltage["v(a)"], voltage["i(vprobe)"],
                          current["v(a)"], current["i(vprobe)"])
    margins = loop_margins(voltage["frequency"], loop)
    assert margins["unity_gain_hz"] == pytest.approx(10.677e6, rel=0.01)
    assert margins["phase_margin_deg"] == pytest.approx(47.63, abs=1.0)


def test_tian_wrong_orientation_misses():
    voltage, current = tian_records()
    hand = tian_hand(voltage["frequency"])

    # v on the negative side of the probe, then i of the opposite sign
    minus_side = tian_loop_gain(voltage["v(a)"] - 1, voltage["i(vprobe)"],
                                current["v(a)"], current["i(vprobe)"])
    reversed_current = tian_loop_gain(voltage["v(a)"], -voltage["i(vprobe)"],
                                      current["v(a)"], -current["i(vprobe)"])
    for loop in (minus_side, reversed_current):
        assert np.max(np.abs(loop / hand - 1)) > 1


def test_tian_garbled_raises():
    with pytest.raises(MeasurementError, match="unequal lengths"):
        tian_loop_gain([1, 1], [0, 0], [1], [0])
    with pytest.raises(MeasurementError, match="non-finite"):
        tian_loop_gain([1, math.nan], [0, 0], [1, 1], [0, 0])


# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([3.0, -1.0], 3.0),
    ([-1.0, 3.0], 3.0),
    ([1.0, -3.0], -3.0),
    ([-3.0, 1.0], -3.0),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


def test_worst_custom_key():
    assert worst([-5.0, 2.0, 1.0], key=lambda value: value) == 2.0
    assert worst([1.0, 2.0, -5.0], key=lambda value: value) == 2.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_raises(values):
    with pytest.raises(MeasurementError):
        worst(values)


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, phase", [(1e-3, 0.0), (2e-3, 1.2), (5e-6, -2.0)])
def test_tone_amplitude_of_known_sine(amplitude, phase):
    t = np.linspace(0, 3e-3, 3001)
    v = 1.04 + 2e-3 * t + amplitude * np.sin(2 * np.pi * 1e3 * t + phase)
    assert tone_amplitude(t, v, 1e3, 0.3e-3, 2.9e-3) == pytest.approx(amplitude, rel=1e-3)


def test_tone_amplitude_ignores_other_frequencies():
    t = np.linspace(0, 4e-3, 4001)
    v = 1e-3 * np.sin(2 * np.pi * 1e3 * t) + 1e-3 * np.sin(2 * np.pi * 5e3 * t)
    assert tone_amplitude(t, v, 1e3, 0, 4e-3) == pytest.approx(1e-3, rel=1e-2)


@pytest.mark.parametrize("start, stop, message", [(0, 0.5e-3, "less than one cycle"), (0, 5e-3, "outside")])
def test_tone_amplitude_rejects_bad_windows(start, stop, message):
    t = np.linspace(0, 3e-3, 301)
    with pytest.raises(MeasurementError, match=message):
        tone_amplitude(t, np.sin(2 * np.pi * 1e3 * t), 1e3, start, stop)


# ----------------------------------------------------------------------------
# Corner frequency
# ----------------------------------------------------------------------------

CORNER_F = np.logspace(3, 9, 241)


@pytest.mark.parametrize("pole_hz", [2e6, 7e6])
def test_corner_of_a_single_pole(pole_hz):
    response = 3.0 / (1 + 1j * CORNER_F / pole_hz)
    assert corner_frequency(CORNER_F, response, 1e4) == pytest.approx(pole_hz, rel=0.01)


def test_corner_of_two_poles_lies_below_both():
    response = 1 / ((1 + 1j * CORNER_F / 4e6) * (1 + 1j * CORNER_F / 4e6))
    # each pole gives 1.5 dB where f = 4 MHz sqrt(sqrt(2) - 1)
    assert corner_frequency(CORNER_F, response, 1e4) == pytest.approx(4e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_corner_never_reached_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        corner_frequency(CORNER_F, 1 / (1 + 1j * CORNER_F / 1e10), 1e4)


def test_corner_reference_outside_the_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        corner_frequency(CORNER_F, np.ones(CORNER_F.shape, dtype=complex), 10.0)


def test_corner_of_a_zero_response_fails():
    with pytest.raises(MeasurementError, match="zero"):
        corner_frequency(CORNER_F, np.zeros(CORNER_F.shape, dtype=complex), 1e4)
