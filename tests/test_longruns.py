# ----------------------------------------------------------------------------
# test_longruns.py  Sigma interval, sample records and model draws
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cairn_vref import fit, longruns
from cairn_vref.measure import MeasurementError

TYPICAL = dict(fit.DEFAULTS, vg=0.98757, vbe0=0.618727, xti=2.8805, nf=1.023268, tnf=1.6735e-4, gain=3.199465,
               r2b=1.250089, rfb=36.08, tfb1=-3.29e-3, tfb2=2.0e-5, vstack=0.0356, nstack=1.123)


# ---- Sigma -------------------------------------------------------------------------

def test_sigma_interval_brackets_the_sigma():
    values = np.random.default_rng(3).normal(1042.1, 5.0, 200)
    sigma, low, high = longruns.sigma_interval(values)
    assert low < sigma < high
    assert sigma == pytest.approx(values.std(ddof=1))
    # chi-square bounds for 199 degrees of freedom
    assert low / sigma == pytest.approx(0.9107, abs=2e-3)
    assert high / sigma == pytest.approx(1.1089, abs=2e-3)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.nan, 2.0, 3.0]])
def test_sigma_of_too_few_or_bad_values_raises(values):
    with pytest.raises(MeasurementError, match="three finite"):
        longruns.sigma_interval(values)


def write_sample(folder, number, text):
    path = folder / f"typical_sample_{number}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_sample_outputs_read_every_sample(tmp_path):
    write_sample(tmp_path, 1, "vref_mv             =  1.04210e+03\nidd_ua = 23.8\n")
    write_sample(tmp_path, 2, "vref_mv = 1.03660e+03\n")
    (tmp_path / "typical").mkdir()
    assert longruns.sample_outputs(tmp_path) == {1: 1042.1, 2: 1036.6}


@pytest.mark.parametrize("text, message", [
    ("idd_ua = 23.8\n", "0 times"),
    ("vref_mv = 1\nvref_mv = 2\n", "2 times"),
    ("vref_mv = nothing\n", "not a number"),
])
def test_bad_sample_log_raises(tmp_path, text, message):
    write_sample(tmp_path, 1, text)
    with pytest.raises(MeasurementError, match=message):
        longruns.sample_outputs(tmp_path)


def test_run_without_samples_raises(tmp_path):
    (tmp_path / "typical").mkdir()
    with pytest.raises(MeasurementError, match="no folder like"):
        longruns.sample_outputs(tmp_path)


def test_sample_without_log_raises(tmp_path):
    (tmp_path / "typical_sample_4").mkdir()
    with pytest.raises(MeasurementError, match="sample 4"):
        longruns.sample_outputs(tmp_path)


# ---- Supply monitor's levels ------------------------------------------------------------

def write_monitor_sample(folder, number, trip, release, hysteresis):
    path = folder / f"slow_cold_sample_{number}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"trip_v              =  {trip:e}\nrelease_v = {release:e}\n"
                                  f"hysteresis_mv = {hysteresis:e}\nidd_ua = 0.8\n")


def test_monitor_levels_read_every_sample(tmp_path):
    write_monitor_sample(tmp_path, 1, 2.76, 2.83, 70.0)
    write_monitor_sample(tmp_path, 2, 2.78, 2.85, 71.0)
    assert longruns.monitor_levels(tmp_path) == {1: [2.76, 2.83, 70.0], 2: [2.78, 2.85, 71.0]}


def test_monitor_main_gives_the_spread_and_the_worst(tmp_path):
    folder = tmp_path / "spec" / "monitor"
    for number, (trip, hysteresis) in enumerate([(2.76, 70.0), (2.78, 72.0), (2.74, 68.0)], start=1):
        write_monitor_sample(folder, number, trip, trip + hysteresis * 1e-3, hysteresis)
    figures = longruns.monitor_main(tmp_path, 3)
    assert figures["trip_v_mean"] == pytest.approx(2.76)
    assert figures["trip_v_sigma"] == pytest.approx(0.02)
    assert figures["release_v_max"] == pytest.approx(2.852)
    assert figures["hysteresis_mv_min"] == pytest.approx(68.0)
    with pytest.raises(MeasurementError, match="3 samples, 4 were asked for"):
        longruns.monitor_main(tmp_path, 4)


def test_monitor_sample_without_a_level_raises(tmp_path):
    path = tmp_path / "slow_cold_sample_3"
    path.mkdir()
    (path / "run.log").write_text("trip_v = 2.7\nhysteresis_mv = 70\n")
    with pytest.raises(MeasurementError, match="sample 3 printed release_v 0 times"):
        longruns.monitor_levels(tmp_path)


# ---- Mismatch terms and draws ----------------------------------------------------------

def test_sample_terms_recover_ratio_and_offset():
    temps = [-40, 0, 27, 60, 95, 125]
    truth = [(1.01, 50e-6, 14), (0.99, -80e-6, 18)]
    curves = [(code, temps, [fit.vref(dict(TYPICAL, ratio=ratio, vos=vos), temp, code) for temp in temps])
              for ratio, vos, code in truth]
    terms = longruns.sample_terms(TYPICAL, curves)
    for (ratio, vos, _), found in zip(truth, terms):
        assert found[0] == pytest.approx(ratio, abs=1e-5)
        assert found[1] == pytest.approx(vos, abs=1e-6)
        assert found[2] < 1e-6


def test_draws_follow_the_samples_spread():
    rng = np.random.default_rng(5)
    terms = np.column_stack([rng.normal(1.0, 0.02, 30), rng.normal(0, 1e-4, 30), np.zeros(30)])
    drawn = longruns.draw_terms(terms)
    assert drawn.shape == (1000, 2)
    assert drawn[:, 0].std() == pytest.approx(terms[:, 0].std(ddof=1), rel=0.15)
    assert np.array_equal(drawn, longruns.draw_terms(terms))


def test_draws_from_two_samples_raise():
    with pytest.raises(MeasurementError, match="three samples"):
        longruns.draw_terms(np.zeros((2, 3)))


def test_unknown_command_raises():
    with pytest.raises(MeasurementError, match="usage"):
        longruns.main(["plot"])


# ---- Trimmed tempco by device group ------------------------------------------------------

TEMPS = np.arange(-40, 126, 11)


def write_tempco_sample(folder, number, slope_uv_c, error_mv, bow_mv=0.5):
    """A tempco sample: a bow, a slope and a trim error that is PTAT."""
    path = folder / f"typical_sample_{number}"
    path.mkdir(parents=True)
    centred = (TEMPS - 42.5) / 82.5
    volts = (1.042 + bow_mv * 1e-3 * (1 - centred ** 2) + slope_uv_c * 1e-6 * (TEMPS - 27)
             + error_mv * 1e-3 * (TEMPS + 273.15) / 300.15)
    lines = ["code 16", "temp_c vref_v"] + [f"{temp:g} {volt:.9g}" for temp, volt in zip(TEMPS, volts)]
    (path / "curve.txt").write_text("\n".join(lines) + "\n")
    (path / "command.log").write_text(f"box_ppm = 1\ncode = 16\ntrim_error_mv = {error_mv:.3f}\n")


def test_trimmed_samples_take_the_trim_error_out_of_the_slope(tmp_path):
    write_tempco_sample(tmp_path, 1, 3.0, 0.6)
    write_tempco_sample(tmp_path, 2, -2.0, 0.0)
    found = longruns.trimmed_samples(tmp_path)
    box, error, slope, box_continuous, slope_continuous = found[1]
    assert error == pytest.approx(0.6)
    assert slope == pytest.approx(3.0 + 600 / 300.15, abs=1e-3)
    assert slope_continuous == pytest.approx(3.0, abs=1e-3)
    assert box > box_continuous
    assert found[2][4] == pytest.approx(-2.0, abs=1e-3)


def test_groups_apportion_the_slope_variance(tmp_path):
    rng = np.random.default_rng(2)
    spreads = {"npn_pair": 0.5, "resistors": 0.3, "mirror": 2.0, "cascodes": 0.2, "sense_pair": 0.4,
               "correction": 0.3}
    count = 100
    errors = rng.uniform(-0.8, 0.8, count)
    total = np.sqrt(sum(value ** 2 for value in spreads.values()))
    for number in range(count):
        write_tempco_sample(tmp_path / "all" / "spec" / "tempco", number, rng.normal(0, total), errors[number])
    for name, spread in spreads.items():
        for number in range(count):
            write_tempco_sample(tmp_path / name / "spec" / f"tempco_{name}", number, rng.normal(0, spread),
                                rng.uniform(-0.8, 0.8))
    lines = longruns.groups_main(tmp_path, count, 11)
    table = {line.split()[0]: line.split() for line in lines if line and line.split()[0] in spreads}
    shares = {name: float(row[-1]) for name, row in table.items()}
    assert max(shares, key=shares.get) == "mirror"
    assert shares["mirror"] > 50
    quantisation = next(line for line in lines if line.startswith("quantisation")).split()
    assert float(quantisation[1]) == pytest.approx(0.8 / np.sqrt(3) * 1e3 / 300.15, rel=0.2)
    with pytest.raises(MeasurementError, match="100 samples, 101 were asked for"):
        longruns.groups_main(tmp_path, 101, 11)
    assert longruns.groups_main(tmp_path, count, 11, ("mirror",))[-2].startswith("sum of the shares")
    with pytest.raises(MeasurementError, match="no device group nokit"):
        longruns.groups_main(tmp_path, count, 11, ("nokit",))


def test_groups_without_a_group_raise(tmp_path):
    for number in range(3):
        write_tempco_sample(tmp_path / "all" / "spec" / "tempco", number, 1.0 * number, 0.1 * number)
    with pytest.raises(MeasurementError, match="tempco_npn_pair holds no folder"):
        longruns.groups_main(tmp_path, 3, 11)


def test_draw_deck_gives_the_model_every_pin():
    deck = longruns._draw_deck([".model draw0 cairn_vref"], [("d0", "draw0", 16)], [27], 3.3, "title")
    instance = next(line for line in deck.split("\n") if line.startswith("nd0 "))
    # vdd, vss, vref, five trim pins, pd and ready, then the card
    assert instance.split() == ["nd0", "vdd", "0", "out_d0", "0", "0", "0", "0", "0", "0", "ready_d0", "draw0"]


def test_nominal_shape_is_the_transistors_less_the_model(tmp_path):
    bump = 20e-6 * np.sin(np.array(longruns.TEMPS_C) / 30.0)
    volts = [fit.vref(TYPICAL, temp, 16) + extra for temp, extra in zip(longruns.TEMPS_C, bump)]
    path = tmp_path / "curve.txt"
    path.write_text("code 16\ntemp_c vref_v\n" + "".join(f"{temp:g} {volt:.12g}\n"
                                                           for temp, volt in zip(longruns.TEMPS_C, volts)))
    assert longruns.nominal_shape(TYPICAL, path) == pytest.approx(bump, abs=1e-9)
    path.write_text("code 16\ntemp_c vref_v\n-40 1.04\n27 1.042\n125 1.041\n")
    with pytest.raises(MeasurementError, match="not on the tempco bench's temperatures"):
        longruns.nominal_shape(TYPICAL, path)


def test_sample_terms_take_the_shape_off_first():
    temps = list(longruns.TEMPS_C)
    shape = np.linspace(-30e-6, 30e-6, len(temps)) ** 2 * 1e4
    volts = [fit.vref(dict(TYPICAL, ratio=1.01, vos=20e-6), temp, 15) for temp in temps] + shape
    terms = longruns.sample_terms(TYPICAL, [(15, temps, volts)], shape)
    assert terms[0][0] == pytest.approx(1.01, abs=1e-5)
    assert terms[0][1] == pytest.approx(20e-6, abs=1e-7)
