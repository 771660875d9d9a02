# ----------------------------------------------------------------------------
# test_post.py  Tests of the bench figures and the target file
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cairn_vref import post
from cairn_vref.measure import MeasurementError
from cairn_vref.target import vref_target
from cairn_vref.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
TARGET = vref_target()


def write_record(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names, values = [], []
    for name, vector in columns.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            values += [vector.real, vector.imag]
        else:
            names.append(name)
            values.append(vector)
    rows = np.column_stack(values)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

def test_target_is_one_number_near_the_plan(tmp_path):
    assert 1.0 < TARGET < 1.1
    good = tmp_path / "target.spice"
    good.write_text("* banner\n.param vref_target = 1.0375\n")
    assert vref_target(good) == 1.0375


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "holds 0"),
    (".param vref_target = 1.04\n.param vref_target = 1.05\n", "holds 2"),
    (".param vref_target = one\n", "not a number"),
])
def test_target_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "target.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        vref_target(path)


def test_target_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        vref_target(tmp_path / "absent.spice")


# ----------------------------------------------------------------------------
# Start-up and restart
# ----------------------------------------------------------------------------

def write_startup(folder, columns, code_at=None, pins=(0, 0, 0, 0, 0), high=1.2):
    """The start-up bench's record, with the trim pins' drivers low or taking pins at code_at."""
    t = columns["time"]
    for bit, level in zip((4, 3, 2, 1, 0), pins):
        drive = np.zeros_like(t) if code_at is None else np.interp(t, [0, code_at, code_at + 0.1e-6, 1],
                                                                      [0, 0, high * level, high * level])
        columns[f"v(drive{bit})"] = drive
    write_record(folder / "startup.txt", columns)


def startup_record(folder, offset, tau=5e-6, name="startup.txt"):
    t = np.linspace(0, 200e-6, 4001)
    vdd = np.minimum(t / 10e-6, 1) * 3.3
    valid = 10e-6 * 3.0 / 3.3
    vref = TARGET + offset * np.exp(-np.maximum(t - valid, 0) / tau)
    trickle = np.interp(t, [0, 5e-6, 15e-6, 200e-6], [0, 1e-6, 0, 0])
    core = np.interp(t, [0, 20e-6, 200e-6], [0, 11e-6, 11e-6])
    columns = {"time": t, "v(vdd)": vdd, "v(vref)": vref, "trickle": trickle, "core": core}
    if name == "startup.txt":
        write_startup(folder, columns)
    else:
        write_record(folder / name, columns)
    return valid


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_startup_settles_on_known_exponential(tmp_path, offset):
    valid = startup_record(tmp_path, offset)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(5 * math.log(5), abs=0.05)
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["handover_us"] == pytest.approx((14e-6 - valid) * 1e6, abs=0.05)
    assert figures["release_core_ua"] == pytest.approx(11 * 14 / 20, abs=0.05)
    assert figures["trickle_peak_ua"] == pytest.approx(1.0, abs=1e-3)


def test_startup_slower_settling_reads_longer(tmp_path):
    startup_record(tmp_path, 5e-3, tau=10e-6)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(10 * math.log(5), abs=0.05)


def test_startup_that_never_settles_reads_the_whole_record(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    vref = TARGET + 5e-3 * np.sin(2 * np.pi * t / 10e-6)
    write_startup(tmp_path, {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 5e-6, 15e-6], [0, 1e-6, 0]), "core": t})
    figures = post.startup(tmp_path)
    assert figures["working"] == 0
    # from the supply's 3.0 V at 9.09 us to the end of the record
    assert figures["settle_us"] == pytest.approx(100 - 3.0 / 3.3 * 10, abs=1e-3)


def code_load_record(folder, step, tau=2e-6, ring=0.0, pins=(1, 0, 1, 1, 0)):
    """A start-up whose output rests at the target until the code loads at 40 us and then steps by step.

    ring adds a bump of that height 20 us after the load, once the step has settled.
    """
    t = np.linspace(0, 160e-6, 16001)
    since = np.maximum(t - 40.05e-6, 0)
    loaded = t >= 40.05e-6
    vref = TARGET + np.where(loaded, step * (1 - np.exp(-since / tau)) + ring * np.exp(-((since - 20e-6) / tau) ** 2),
                             0.0)
    write_startup(folder, {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3, "v(vref)": vref,
                           "trickle": np.interp(t, [0, 5e-6, 15e-6], [0, 1e-6, 0]), "core": t},
                  code_at=40e-6, pins=pins)


@pytest.mark.parametrize("step", [18e-3, -20e-3])
def test_startup_reads_the_code_load(tmp_path, step):
    code_load_record(tmp_path, step)
    figures = post.startup(tmp_path)
    assert figures["vref_before_code_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["code_step_mv"] == pytest.approx(step * 1e3, abs=1e-3)
    assert figures["code_settle_us"] == pytest.approx(2 * math.log(abs(step) / 1e-3), abs=0.02)
    assert figures["code_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("step", [18e-3, -20e-3])
def test_startup_code_overshoot_lies_past_the_final_value(tmp_path, step):
    code_load_record(tmp_path, step, ring=math.copysign(4e-3, step))
    figures = post.startup(tmp_path)
    assert figures["code_overshoot_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["code_settle_us"] > 20


def test_startup_at_mid_code_has_no_code_load(tmp_path):
    startup_record(tmp_path, 5e-3)
    assert "code_settle_us" not in post.startup(tmp_path)


def test_startup_without_its_pin_drivers_fails(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    write_record(tmp_path / "startup.txt", {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3,
                                            "v(vref)": np.full_like(t, TARGET), "trickle": t, "core": t})
    with pytest.raises(MeasurementError, match="drive"):
        post.startup(tmp_path)


def test_startup_with_a_dead_trickle_has_no_handover(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    write_startup(tmp_path, {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3,
                                            "v(vref)": np.full_like(t, TARGET), "trickle": np.zeros_like(t), "core": t})
    figures = post.startup(tmp_path)
    assert figures["trickle_peak_ua"] == 0
    assert "handover_us" not in figures


def write_restart(folder, columns, nodes=None):
    """The restart bench's two records: the output with the trickle and core currents, and the imposed nodes.

    Without nodes, two nodes rest at the rails for the whole record.
    """
    t = columns["time"]
    write_record(folder / "restart.txt", {"time": t, "v(vdd)": np.full_like(t, 3.3), **columns})
    if nodes is None:
        nodes = {"v(xdut.x)": np.full_like(t, 3.3), "v(xdut.z)": np.zeros_like(t)}
    write_record(folder / "restart_nodes.txt", {"time": t, **nodes})


def test_restart_times_from_the_record_start(tmp_path):
    t = np.linspace(0, 150e-6, 3001)
    vref = TARGET * (1 - np.exp(-t / 4e-6))
    write_restart(tmp_path, {"time": t, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 1e-6, 6e-6], [0, 1e-6, 0]), "core": t})
    expected = 4 * math.log(TARGET / 1e-3)
    assert post.restart(tmp_path)["settle_us"] == pytest.approx(expected, abs=0.05)


def test_restart_from_the_working_state_fails(tmp_path):
    t = np.linspace(0, 150e-6, 3001)
    write_restart(tmp_path, {"time": t, "v(vref)": np.full_like(t, TARGET),
                                            "trickle": np.interp(t, [0, 1e-6, 6e-6], [0, 1e-6, 0]), "core": t})
    with pytest.raises(MeasurementError, match="not imposed"):
        post.restart(tmp_path)


@pytest.mark.parametrize("rest_v", [1.728, 0.002])
def test_restart_into_a_false_state_reads_the_whole_record(tmp_path, rest_v):
    # The follower holds VREF near 1.7 V while the core carries no current, or
    # a dead trickle leaves the reference in the zero-current state.
    t = np.linspace(0, 150e-6, 3001)
    vref = rest_v * (1 - np.exp(-t / 4e-6))
    write_restart(tmp_path, {"time": t, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 1e-6, 150e-6], [0, 1e-6, 0.9e-6]),
                                            "core": np.full_like(t, 1e-18)})
    figures = post.restart(tmp_path)
    assert figures["working"] == 0
    assert figures["settle_us"] == pytest.approx(150, abs=1e-6)
    assert figures["error_mv"] == pytest.approx((rest_v - TARGET) * 1e3, abs=0.01)
    assert "handover_us" not in figures


def test_restart_still_creeping_at_the_end_reads_the_whole_record(tmp_path):
    # Leakage lifts a reference with a dead start-up so slowly that the output
    # still moves at the end of the record.
    t = np.linspace(0, 150e-6, 3001)
    vref = 20e-3 * t / 150e-6
    write_restart(tmp_path, {"time": t, "v(vref)": vref,
                                            "trickle": np.zeros_like(t), "core": np.full_like(t, 1e-12)})
    figures = post.restart(tmp_path)
    assert figures["working"] == 0
    assert figures["settle_us"] == pytest.approx(150, abs=1e-6)
    # the mean of the last 10 us of a ramp to 20 mV
    assert figures["error_mv"] == pytest.approx(20 * (1 - 5 / 150) - TARGET * 1e3, abs=0.01)


def test_restart_inside_the_range_but_still_moving_is_not_working(tmp_path):
    t = np.linspace(0, 150e-6, 3001)
    vref = TARGET * (1 - np.exp(-t / 4e-6)) + 2e-3 * np.clip(t - 140e-6, 0, None) / 10e-6
    write_restart(tmp_path, {"time": t, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 1e-6, 6e-6], [0, 1e-6, 0]), "core": t})
    figures = post.restart(tmp_path)
    assert figures["working"] == 0
    assert figures["settle_us"] == pytest.approx(150, abs=1e-6)


@pytest.mark.parametrize("offset", [23e-3, -23e-3])
def test_startup_inside_the_trim_range_passes(tmp_path, offset):
    t = np.linspace(0, 200e-6, 4001)
    write_startup(tmp_path, {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3,
                                            "v(vref)": np.full_like(t, TARGET + offset),
                                            "trickle": np.interp(t, [0, 5e-6, 15e-6, 200e-6], [0, 1e-6, 0, 0]),
                                            "core": np.full_like(t, 11e-6)})
    assert post.startup(tmp_path)["error_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


def test_startup_overshoot_is_the_peak_above_the_final_value(tmp_path):
    # The output rises past the target by 30 mV and falls back with a 5 us time constant.
    t = np.linspace(0, 200e-6, 4001)
    rise = t >= 12e-6
    vref = np.where(rise, TARGET + 30e-3 * np.exp(-(t - 12e-6) / 5e-6), 0.5 * t / 12e-6)
    write_startup(tmp_path, {"time": t, "v(vdd)": np.minimum(t / 10e-6, 1) * 3.3, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 5e-6, 15e-6], [0, 1e-6, 0]), "core": t})
    assert post.startup(tmp_path)["overshoot_mv"] == pytest.approx(30.0, abs=0.01)


def test_startup_without_an_overshoot_reads_zero(tmp_path):
    startup_record(tmp_path, -5e-3)
    assert post.startup(tmp_path)["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("peak", [0.2, 0.6])
def test_restart_overshoot_counts_from_the_record_start(tmp_path, peak):
    t = np.linspace(0, 150e-6, 3001)
    vref = TARGET * (1 - np.exp(-t / 0.5e-6)) + peak * np.exp(-((t - 5e-6) / 1e-6) ** 2)
    write_restart(tmp_path, {"time": t, "v(vref)": vref,
                                            "trickle": np.interp(t, [0, 1e-6, 6e-6], [0, 1e-6, 0]), "core": t})
    assert post.restart(tmp_path)["overshoot_mv"] == pytest.approx(peak * 1e3, rel=0.01)


def restart_with_nodes(folder, nodes):
    t = np.linspace(0, 150e-6, 300001)
    vref = TARGET * (1 - np.exp(-t / 4e-6))
    write_restart(folder, {"time": t, "v(vref)": vref, "trickle": np.interp(t, [0, 1e-6, 6e-6], [0, 1e-6, 0]),
                           "core": t}, {name: shape(t) for name, shape in nodes.items()})


@pytest.mark.parametrize("low, high", [(-0.2, 3.35), (-0.04, 3.5)])
def test_restart_rail_excursion_is_the_worst_of_both_rails(tmp_path, low, high):
    restart_with_nodes(tmp_path, {"v(xdut.z)": lambda t: np.where(t < 20e-9, low, 0.0),
                                  "v(xdut.x)": lambda t: np.where(t < 20e-9, high, 3.3)})
    expected = max(-low, high - 3.3) * 1e3
    assert post.restart(tmp_path)["rail_excursion_mv"] == pytest.approx(expected, abs=1e-6)


def test_restart_rail_excursion_ignores_the_start_up_itself(tmp_path):
    # After the first 50 ns the nodes move with the start-up, which is no part of the imposed state.
    restart_with_nodes(tmp_path, {"v(xdut.z)": lambda t: np.where(t > 1e-6, -0.4, 0.0)})
    assert post.restart(tmp_path)["rail_excursion_mv"] == 0


def test_restart_without_the_record_of_its_nodes_fails(tmp_path):
    t = np.linspace(0, 150e-6, 3001)
    write_record(tmp_path / "restart.txt", {"time": t, "v(vdd)": np.full_like(t, 3.3),
                                            "v(vref)": TARGET * (1 - np.exp(-t / 4e-6)), "trickle": t, "core": t})
    with pytest.raises(MeasurementError, match="cannot read"):
        post.restart(tmp_path)


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

LV_NETLIST = """* cells
.subckt trim_pair a g b vss
xsw a g b vss sg13_lv_nmos w=1u l=0.13u
xhv a g b vss sg13_hv_nmos w=1u l=1u
.ends trim_pair
"""
LV_TOP = """* run
.subckt cairn_vref vdd vss vref trim4 trim3 trim2 trim1 trim0 pd ready
xpair seg trim4 vss vss trim_pair
.ends cairn_vref
"""


def powerdown_record(folder, pulse=100e-6, wake_tau=2e-6, peak=0.0, after=0.0, seg_dip=0.0, pin=1.32,
                     idd_pd=1e-9, final=TARGET):
    """The power-down bench's record: PD high from 60.1 us for the pulse, a wake that settles with wake_tau.

    The trim segment node of one sg13_lv switch dips by seg_dip in power-down, with its gate at pin.
    """
    t = np.linspace(0, 60.2e-6 + pulse + 100e-6, 60001)
    fall = 60.15e-6 + pulse
    pd = np.interp(t, [0, 60e-6, 60.1e-6, 60.1e-6 + pulse, 60.2e-6 + pulse, 1], [0, 0, 3.3, 3.3, 0, 0])
    down = (t > 60.05e-6) & (t < fall)
    since = np.clip(t - fall, 0, None)
    vref = np.where(t < 60.05e-6, TARGET, 0.0)
    vref = np.where(t >= fall, final - (final - peak) * np.exp(-since / wake_tau) + after * (t >= fall), vref)
    idd = np.where(down, idd_pd, 24e-6)
    seg = np.where(down, -seg_dip, 0.04)
    folder.joinpath("cells.spice").write_text(LV_NETLIST)
    folder.joinpath("run.sp").write_text(LV_TOP)
    write_record(folder / "powerdown.txt", {"time": t, "v(vdd)": np.full_like(t, 3.3), "v(pd)": pd, "v(vref)": vref,
                                            "idd": idd, "ipd": np.where(down, 2e-8, 0.0),
                                            "v(trim4)": np.full_like(t, pin), "v(xdut.seg)": seg})
    return fall


def test_powerdown_reads_its_known_figures(tmp_path):
    powerdown_record(tmp_path, wake_tau=2e-6, idd_pd=3e-9)
    figures = post.powerdown(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(3e-3, rel=1e-6)
    assert figures["pd_pin_ua"] == pytest.approx(2e-2, rel=1e-6)
    assert figures["vref_pd_mv"] == pytest.approx(0.0, abs=1e-9)
    # from 0 V to within 1 mV of the target in tau ln(target / 1 mV), timed from PD's half-way fall
    assert figures["wake_settle_us"] == pytest.approx(2 * math.log(TARGET / 1e-3), abs=0.02)
    assert figures["wake_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pulse_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("tau", [1e-6, 3e-6])
def test_powerdown_slower_wake_reads_longer(tmp_path, tau):
    powerdown_record(tmp_path, wake_tau=tau)
    assert post.powerdown(tmp_path)["wake_settle_us"] == pytest.approx(tau * 1e6 * math.log(TARGET / 1e-3), abs=0.02)


def test_powerdown_overshoot_is_the_peak_above_the_final_value(tmp_path):
    powerdown_record(tmp_path, peak=TARGET + 0.03, wake_tau=1e-6)
    assert post.powerdown(tmp_path)["wake_overshoot_mv"] == pytest.approx(30.0, abs=0.2)


@pytest.mark.parametrize("pulse", [1e-6, 100e-6])
def test_powerdown_pulse_error_keeps_its_sign(tmp_path, pulse):
    powerdown_record(tmp_path, pulse=pulse, final=TARGET + 2e-3)
    assert post.powerdown(tmp_path)["pulse_error_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("dip, expected", [(0.0, 1.32), (2e-3, 1.322)])
def test_powerdown_stress_of_the_lv_switch(tmp_path, dip, expected):
    powerdown_record(tmp_path, seg_dip=dip)
    figures = post.powerdown(tmp_path)
    assert figures["lv_stress_v"] == pytest.approx(expected, abs=1e-9)
    assert figures["lv_stress_raw_v"] == pytest.approx(1.32 + dip, abs=1e-9)


def test_powerdown_stress_is_judged_to_the_millivolt(tmp_path):
    powerdown_record(tmp_path, seg_dip=0.3e-3)
    figures = post.powerdown(tmp_path)
    assert figures["lv_stress_v"] == pytest.approx(1.32, abs=1e-9)
    assert figures["lv_stress_raw_v"] == pytest.approx(1.3203, abs=1e-9)


def test_powerdown_without_a_saved_lv_terminal_fails(tmp_path):
    powerdown_record(tmp_path)
    (tmp_path / "run.sp").write_text(LV_TOP.replace("xpair seg trim4", "xpair other trim4"))
    with pytest.raises(MeasurementError, match="sg13_lv"):
        post.powerdown(tmp_path)


def test_powerdown_without_an_lv_device_fails(tmp_path):
    powerdown_record(tmp_path)
    (tmp_path / "cells.spice").write_text(LV_NETLIST.replace("sg13_lv_nmos", "sg13_hv_nmos"))
    with pytest.raises(MeasurementError, match="no sg13_lv"):
        post.powerdown(tmp_path)


def test_powerdown_into_the_zero_current_state_fails(tmp_path):
    powerdown_record(tmp_path, final=0.002)
    with pytest.raises(MeasurementError, match="not in the working state"):
        post.powerdown(tmp_path)


def test_powerdown_without_its_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.powerdown(tmp_path)


# ----------------------------------------------------------------------------
# Wake from a power-down held since power-up
# ----------------------------------------------------------------------------

def wake_record(folder, wake_tau=2e-6, peak=0.0, resting=0.0, final=TARGET, vce=None):
    """The wake bench's record: PD high with the supply, falling at 30.05 us, a wake that settles with wake_tau."""
    t = np.linspace(0, 90e-6, 18001)
    vdd = np.interp(t, [0, 10e-6, 1], [0, 3.3, 3.3])
    pd = np.interp(t, [0, 10e-6, 30e-6, 30.1e-6, 1], [0, 3.3, 3.3, 0, 0])
    fall = 30.05e-6
    since = np.clip(t - fall, 0, None)
    vref = np.where(t >= fall, final - (final - peak) * np.exp(-since / wake_tau), resting)
    columns = {"time": t, "v(vdd)": vdd, "v(pd)": pd, "v(vref)": vref}
    columns.update(vce if vce is not None else vce_columns(t))
    write_record(folder / "wake.txt", columns)
    return fall


@pytest.mark.parametrize("tau", [1e-6, 3e-6])
def test_wake_reads_its_known_settling(tmp_path, tau):
    wake_record(tmp_path, wake_tau=tau)
    figures = post.wake(tmp_path)
    assert figures["wake_settle_us"] == pytest.approx(tau * 1e6 * math.log(TARGET / 1e-3), abs=0.02)
    assert figures["final_v"] == pytest.approx(TARGET, abs=1e-6)


def test_wake_overshoot_is_the_peak_above_the_final_value(tmp_path):
    wake_record(tmp_path, peak=TARGET + 0.03, wake_tau=1e-6)
    assert post.wake(tmp_path)["wake_overshoot_mv"] == pytest.approx(30.0, abs=0.2)


def test_wake_reads_the_output_in_power_down(tmp_path):
    wake_record(tmp_path, resting=-2e-3)
    assert post.wake(tmp_path)["vref_pd_mv"] == pytest.approx(2.0, abs=1e-6)


def test_wake_from_an_output_not_in_power_down_fails(tmp_path):
    wake_record(tmp_path, resting=0.02)
    with pytest.raises(MeasurementError, match="not in power-down"):
        post.wake(tmp_path)


def test_wake_into_the_zero_current_state_fails(tmp_path):
    wake_record(tmp_path, final=0.002)
    with pytest.raises(MeasurementError, match="not in the working state"):
        post.wake(tmp_path)


def test_wake_without_its_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.wake(tmp_path)


def test_wake_reads_the_largest_vce(tmp_path):
    t = np.linspace(0, 90e-6, 18001)
    wake_record(tmp_path, vce=vce_columns(t, q2=pulse(t, 31e-6, 1.0, 1e-6)))
    figures = post.wake(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(0.74 + 1.0, abs=1e-3)
    assert figures["vce_peak_us"] == pytest.approx(31.0, abs=0.01)


def test_wake_without_its_vce_record_fails(tmp_path):
    t = np.linspace(0, 90e-6, 18001)
    wake_record(tmp_path, vce={"vce_q1": np.zeros_like(t)})
    with pytest.raises(MeasurementError, match="lacks vce_q2"):
        post.wake(tmp_path)


# ----------------------------------------------------------------------------
# Largest npn Vce over a run
# ----------------------------------------------------------------------------

def pulse(t, at, height, width):
    """A raised-cosine excursion of the given height and full width."""
    phase = np.clip((t - at) / width, -0.5, 0.5)
    return height * 0.5 * (1 + np.cos(2 * np.pi * phase))


def vce_columns(t, q1=0.0, q2=0.0, diode1=0.0, diode2=0.0):
    """Settled Vce of each npn group, 0.66, 0.74, 0.32 and 0.32 V, plus an excursion on each."""
    return {"vce_q1": 0.66 + q1 + 0 * t, "vce_q2": 0.74 + q2 + 0 * t,
            "vce_diode1": 0.32 + diode1 + 0 * t, "vce_diode2": 0.32 + diode2 + 0 * t}


def resolved_time(start, stop, at, fine=1e-9, coarse=250e-9, span=200e-9):
    """A time scale of coarse steps with fine ones on either side of at, as the solver takes them."""
    outside = np.arange(start, stop, coarse)
    outside = outside[np.abs(outside - at) > span]
    return np.unique(np.concatenate([outside, at + np.arange(-span, span + fine / 2, fine), [stop]]))


def test_vce_peak_of_a_20ns_excursion(tmp_path):
    t = resolved_time(0, 100e-6, 12e-6 + 0.5e-9)
    write_record(tmp_path / "headroom.txt", {"time": t, **vce_columns(t, q2=pulse(t, 12e-6, 0.475, 40e-9))})
    figures = post.headroom(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.215, abs=1e-3)
    assert figures["vce_peak_us"] == pytest.approx(12.0, abs=1e-3)
    assert figures["vce_peak_step_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["vce_end_v"] == pytest.approx(0.74, abs=1e-9)


@pytest.mark.parametrize("q1, q2, expected", [(0.5, 0.3, 1.16), (0.3, 0.5, 1.24)])
def test_vce_peak_takes_the_larger_group_in_either_order(tmp_path, q1, q2, expected):
    t = resolved_time(0, 100e-6, 12e-6)
    columns = vce_columns(t, q1=pulse(t, 12e-6, q1, 40e-9), q2=pulse(t, 12e-6, q2, 40e-9))
    write_record(tmp_path / "headroom.txt", {"time": t, **columns})
    assert post.headroom(tmp_path)["vce_max_v"] == pytest.approx(expected, abs=1e-4)


def test_vce_peak_of_a_diode_stack(tmp_path):
    t = resolved_time(0, 100e-6, 30e-6)
    write_record(tmp_path / "headroom.txt", {"time": t, **vce_columns(t, diode2=pulse(t, 30e-6, 0.9, 100e-9))})
    assert post.headroom(tmp_path)["vce_max_v"] == pytest.approx(1.22, abs=1e-4)


def test_vce_settled_value_as_the_largest_stands_on_long_steps(tmp_path):
    t = np.linspace(0, 100e-6, 401)
    columns = vce_columns(t, q2=0.2 * (1 - np.exp(-t / 10e-6)))
    write_record(tmp_path / "headroom.txt", {"time": t, **columns})
    figures = post.headroom(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(0.74 + 0.2 * (1 - math.exp(-10)), abs=1e-9)
    assert figures["vce_peak_us"] == pytest.approx(100.0)


@pytest.mark.parametrize("step", [5e-9, 20e-9])
def test_vce_peak_of_a_20ns_excursion_on_coarse_steps_is_refused(tmp_path, step):
    t = resolved_time(0, 100e-6, 12e-6 + step / 2, fine=step)
    write_record(tmp_path / "headroom.txt", {"time": t, **vce_columns(t, q2=pulse(t, 12e-6, 0.475, 40e-9))})
    with pytest.raises(MeasurementError, match="not resolved"):
        post.headroom(tmp_path)


def test_vce_still_rising_at_the_end_is_refused(tmp_path):
    t = np.linspace(0, 100e-6, 401)
    write_record(tmp_path / "headroom.txt", {"time": t, **vce_columns(t, q1=t / 100e-6)})
    with pytest.raises(MeasurementError, match="not resolved"):
        post.headroom(tmp_path)


@pytest.mark.parametrize("before, after", [(1e-9, 7e-9), (7e-9, 1e-9)])
def test_vce_peak_shortfall_of_a_parabola_on_unequal_steps(before, after):
    t = np.array([-before, 0.0, after])
    top = 0.4e-9
    v = 1.2 - 1e12 * (t - top) ** 2
    assert post._peak_shortfall(t, v, 1) == pytest.approx(1e12 * top ** 2, rel=1e-9)


def test_vce_record_without_a_group_fails(tmp_path):
    t = np.linspace(0, 100e-6, 401)
    columns = vce_columns(t)
    del columns["vce_diode2"]
    write_record(tmp_path / "headroom.txt", {"time": t, **columns})
    with pytest.raises(MeasurementError, match="lacks vce_diode2"):
        post.headroom(tmp_path)


def test_vce_without_its_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.headroom(tmp_path)


# ----------------------------------------------------------------------------
# Supply dip
# ----------------------------------------------------------------------------

def dip_record(folder, hold=2e-6, peak=40e-3, tau=4e-6, before=0.0):
    """The dip bench's supply, and an output that sags in the dip and rings back.

    The supply returns through 3.0 V at 62 us + hold - 1 us / 2.3 * 0.3.
    """
    t = np.linspace(0, 62e-6 + hold + 120e-6, 18001)
    vdd = np.interp(t, [0, 10e-6, 60e-6, 61e-6, 61e-6 + hold, 62e-6 + hold, 1], [0, 3.3, 3.3, 1.0, 1.0, 3.3, 3.3])
    back = 62e-6 + hold
    after = np.clip(t - back, 0, None)
    vref = np.where(t < 61e-6, TARGET + before * np.sin(2 * np.pi * t / 4e-6), TARGET - 0.4)
    vref = np.where(t >= back, TARGET + peak * np.exp(-after / tau) * np.cos(2 * np.pi * after / (8 * tau)), vref)
    write_record(folder / "dip.txt", {"time": t, "v(vdd)": vdd, "v(vref)": vref})
    return back - 1e-6 * 0.3 / 2.3


@pytest.mark.parametrize("hold", [2e-6, 20e-6])
def test_dip_times_from_the_return_through_3v(tmp_path, hold):
    valid = dip_record(tmp_path, hold)
    figures = post.dip(tmp_path)
    # the envelope falls from 40 mV to 1 mV in tau ln 40 after the return at 62 us + hold
    bound = (62e-6 + hold - valid + 4e-6 * math.log(40)) * 1e6
    assert bound - 2 < figures["settle_us"] <= bound + 0.05
    assert figures["overshoot_mv"] == pytest.approx(40.0, abs=0.05)
    assert figures["vdd_min_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vref_min_v"] == pytest.approx((TARGET - 0.4), abs=1e-6)


def test_dip_overshoot_grows_with_the_peak(tmp_path):
    dip_record(tmp_path, peak=90e-3)
    assert post.dip(tmp_path)["overshoot_mv"] == pytest.approx(90.0, abs=0.05)


def test_dip_from_an_unsettled_output_fails(tmp_path):
    dip_record(tmp_path, before=3e-3)
    with pytest.raises(MeasurementError, match="before the dip"):
        post.dip(tmp_path)


def test_dip_into_a_false_state_reads_the_whole_record(tmp_path):
    t = np.linspace(0, 184e-6, 9201)
    vdd = np.interp(t, [0, 10e-6, 60e-6, 61e-6, 63e-6, 64e-6, 1], [0, 3.3, 3.3, 1.0, 1.0, 3.3, 3.3])
    vref = np.where(t < 61e-6, TARGET, 0.002)
    write_record(tmp_path / "dip.txt", {"time": t, "v(vdd)": vdd, "v(vref)": vref})
    figures = post.dip(tmp_path)
    assert figures["working"] == 0
    assert figures["settle_us"] == pytest.approx((184e-6 - (64e-6 - 1e-6 * 0.3 / 2.3)) * 1e6, abs=0.01)


def test_dip_without_its_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.dip(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.restart(tmp_path)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "wrdata_text.txt", tmp_path / "startup.txt")
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


# ----------------------------------------------------------------------------
# Stability and supply rejection
# ----------------------------------------------------------------------------

def write_stability(folder, first, second):
    write_record(folder / "stability_run1.txt", {"frequency": first["frequency"],
                                                 "v_run1": first["v(a)"], "i_run1": first["i(vprobe)"]})
    write_record(folder / "stability_run2.txt", {"frequency": second["frequency"],
                                                 "v_run2": second["v(a)"], "i_run2": second["i(vprobe)"]})
    write_mirror(folder, first["frequency"].real)


def write_mirror(folder, f, pole_hz=50e6):
    """Y over the base node as a single pole of gain -2."""
    base = np.full(f.shape, 0.3 + 0.1j)
    write_record(folder / "stability_mirror.txt", {"frequency": f, "v(vref)": base,
                                                   "v(xdut.y)": -2 * base / (1 + 1j * f / pole_hz)})


def stability_record(folder):
    voltage = read_wrdata(CASES / "tian_loop_voltage.txt", ["v(a)", "i(vprobe)"])
    current = read_wrdata(CASES / "tian_loop_current.txt", ["v(a)", "i(vprobe)"])
    write_stability(folder, voltage, current)


def test_stability_on_the_two_pole_case(tmp_path):
    stability_record(tmp_path)
    figures = post.stability(tmp_path)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(909.09), abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(10.677, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(47.63, abs=1.0)
    assert figures["y_pole_mhz"] == pytest.approx(50.0, rel=0.01)
    assert figures["y_pole_ratio"] == pytest.approx(50.0 / 10.677, rel=0.02)


@pytest.mark.parametrize("pole_hz", [20e6, 80e6])
def test_stability_reads_the_pole_at_y(tmp_path, pole_hz):
    stability_record(tmp_path)
    f = read_wrdata(CASES / "tian_loop_voltage.txt", ["v(a)"])["frequency"].real
    write_mirror(tmp_path, f, pole_hz)
    assert post.stability(tmp_path)["y_pole_mhz"] == pytest.approx(pole_hz / 1e6, rel=0.01)


def test_stability_without_the_record_of_y_fails(tmp_path):
    stability_record(tmp_path)
    (tmp_path / "stability_mirror.txt").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        post.stability(tmp_path)


def test_stability_with_y_on_other_frequencies_fails(tmp_path):
    stability_record(tmp_path)
    f = read_wrdata(CASES / "tian_loop_voltage.txt", ["v(a)"])["frequency"].real
    write_mirror(tmp_path, f * 1.01)
    with pytest.raises(MeasurementError, match="other frequencies"):
        post.stability(tmp_path)


def test_stability_with_the_runs_swapped_fails(tmp_path):
    # Each run given the other's injection reads as positive feedback.
    voltage = read_wrdata(CASES / "tian_loop_voltage.txt", ["v(a)", "i(vprobe)"])
    current = read_wrdata(CASES / "tian_loop_current.txt", ["v(a)", "i(vprobe)"])
    write_stability(tmp_path, current, voltage)
    with pytest.raises(MeasurementError):
        post.stability(tmp_path)


def test_stability_with_different_frequencies_fails(tmp_path):
    voltage = read_wrdata(CASES / "tian_loop_voltage.txt", ["v(a)", "i(vprobe)"])
    current = read_wrdata(CASES / "tian_loop_current.txt", ["v(a)", "i(vprobe)"])
    current["frequency"] = current["frequency"] * 1.01
    write_stability(tmp_path, voltage, current)
    with pytest.raises(MeasurementError, match="different frequencies"):
        post.stability(tmp_path)


def test_stability_needs_every_column(tmp_path):
    stability_record(tmp_path)
    text = (CASES / "tian_loop_voltage.txt").read_text()
    (tmp_path / "stability_run2.txt").write_text(text)
    with pytest.raises(MeasurementError, match="v_run2|lacks"):
        post.stability(tmp_path)


def psrr_record(folder, gain, line_mv_per_v=0.01, phase=0.4):
    t = np.linspace(0, 3.5e-3, 7001)
    rail = np.interp(t, [0, 10e-6, 150e-6, 160e-6, 300e-6, 310e-6], [0, 3.0, 3.0, 3.6, 3.6, 3.3])
    ripple = np.where(t >= 0.5e-3, 10e-3 * np.sin(2 * np.pi * 1e3 * (t - 0.5e-3)), 0.0)
    vref = TARGET + line_mv_per_v * 1e-3 * (rail - 3.3) + gain * np.where(
        t >= 0.5e-3, 10e-3 * np.sin(2 * np.pi * 1e3 * (t - 0.5e-3) + phase), 0.0)
    write_record(folder / "psrr.txt", {"time": t, "v(vdd)": rail + ripple, "v(vref)": vref})


@pytest.mark.parametrize("gain, expected_db", [(1e-3, 60.0), (2e-3, 60.0 - 20 * math.log10(2))])
def test_psrr_of_a_known_ripple(tmp_path, gain, expected_db):
    psrr_record(tmp_path, gain)
    figures = post.psrr(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(expected_db, abs=0.05)
    assert figures["line_mv_per_v"] == pytest.approx(0.01, rel=0.01)
    assert figures["line_mv"] == pytest.approx(0.006, rel=0.01)


def test_psrr_line_keeps_its_sign(tmp_path):
    psrr_record(tmp_path, 1e-3, line_mv_per_v=-0.5)
    assert post.psrr(tmp_path)["line_mv_per_v"] == pytest.approx(-0.5, rel=0.01)


def test_psrr_with_no_trace_on_the_output_fails(tmp_path):
    psrr_record(tmp_path, 0.0, line_mv_per_v=0.0)
    with pytest.raises(MeasurementError, match="no measurable trace"):
        post.psrr(tmp_path)


def test_psrr_of_a_short_record_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    write_record(tmp_path / "psrr.txt", {"time": t, "v(vdd)": np.full_like(t, 3.3), "v(vref)": np.full_like(t, TARGET)})
    with pytest.raises(MeasurementError):
        post.psrr(tmp_path)


def test_main_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "psrr"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path, 5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 0
    assert "settle_us = 8.04" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

def step_record(folder, dip=5e-3, tau=0.5e-6, ring_hz=0.0, shift=-2e-6):
    t = np.linspace(0, 100e-6, 20001)
    after = np.clip(t - post.STEP_ON_S, 0, None)
    response = -dip * np.exp(-after / tau) * np.cos(2 * np.pi * ring_hz * after)
    response = np.where(t >= post.STEP_ON_S, response + shift, 0.0)
    response = np.where(t >= post.STEP_OFF_S, 0.0, response)
    write_record(folder / "step.txt", {"time": t, "v(vref)": TARGET + response})


def test_step_reads_dip_and_recovery(tmp_path):
    step_record(tmp_path)
    figures = post.step(tmp_path)
    assert figures["dip_mv"] == pytest.approx(5.002, abs=0.01)
    # the error falls from 5 mV to 0.1 mV in tau ln 50
    assert figures["recovery_us"] == pytest.approx(0.5 * math.log(5e-3 / 0.1e-3), rel=0.02)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["load_uv"] == pytest.approx(-2.0, abs=0.01)


def test_step_reads_a_ringing_overshoot(tmp_path):
    step_record(tmp_path, tau=2e-6, ring_hz=1e6)
    figures = post.step(tmp_path)
    # the first peak above the level comes half a period after the dip
    assert figures["overshoot_mv"] == pytest.approx(5 * math.exp(-0.25), rel=0.03)
    assert figures["recovery_us"] > 2 * math.log(5e-3 / 0.1e-3) - 0.5


def test_step_without_a_steady_level_fails(tmp_path):
    step_record(tmp_path, tau=30e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        post.step(tmp_path)


def test_step_without_its_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        post.step(tmp_path)
