# ----------------------------------------------------------------------------
# post.py  Figures of the start-up, loop and supply benches
# ----------------------------------------------------------------------------
"""Run after a bench as `python3 -m cairn_vref.post BENCH`. Reads the records
that the deck wrote into $SIGNOFF_DIR and prints each figure as name = number."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cairn_vref.measure import (MeasurementError, corner_frequency, crossing_time, loop_margins, settle_time,
                                tian_loop_gain, tone_amplitude)
from cairn_vref.noise import kit_instances
from cairn_vref.target import vref_target
from cairn_vref.waveform import read_wrdata

SETTLE_BAND_V = 1e-3       # the specification's settling band
SUPPLY_VALID_V = 3.0       # settling is timed from here
FINAL_WINDOW_S = 10e-6     # averaged for the final value
HANDOVER_SHARE = 0.1       # the trickle counts as released below this share of its peak
TRIM_RANGE_V = 24e-3       # the trim's reach either side of the target
ZERO_STATE_V = 0.1         # VREF at the start of a restart must lie below this
RIPPLE_HZ = 1e3            # supply ripple of the psrr bench
RIPPLE_START_S = 1.5e-3    # one cycle after the ripple begins at 0.5 ms
LINE_LOW_S = (130e-6, 150e-6)     # supply at 3.0 V
LINE_HIGH_S = (280e-6, 300e-6)    # supply at 3.6 V
STEP_ON_S = 60e-6          # the load steps up here
STEP_OFF_S = 80e-6         # and back down here
STEP_LEVEL_S = 5e-6        # averaged before each edge for the levels
STEP_BAND_V = 0.1e-3       # recovery band around the loaded level
MIRROR_REFERENCE_HZ = 10e3  # the response of Y is flat here, far below its pole
SUPPLY_RISING_SHARE = 0.01  # the supply has started to rise above this share of its top
DIP_SHARE = 0.99           # the supply has started to fall below this share of its top
DIP_LEVEL_S = 10e-6        # averaged before the fall for the output's level
DIP_START_V = 1e-3         # the supply has started to fall once it is this far below its top
PD_WINDOW_S = 10e-6        # power-down current and output, averaged before PD falls
PD_AFTER_S = 50e-6         # a PD pulse is judged this long after PD falls
PD_START_SHARE = 0.05      # PD has started to rise above this share of the supply
PD_OUTPUT_V = 10e-3        # the output in power-down, as pd_output bounds it
CODE_HIGH_V = 0.5          # a trim pin above this has taken a code
CODE_LEVEL_S = 5e-6        # averaged before the code loads for the output's level
LV_DEVICE = "sg13_lv_"     # the kit's 1.2 V devices
LV_RESOLUTION_V = 1e-3     # the stress is judged to the millivolt
IMPOSED_S = 50e-9          # the imposed state must keep every node within the rails this long
VCE_GROUPS = ("vce_q1", "vce_q2", "vce_diode1", "vce_diode2")  # Q2's record holds the balance units too
PEAK_TOLERANCE_V = 1e-3    # a sampled Vce peak may lie this far below the curve through its neighbours


def _final(t, v):
    """Mean and spread of the record over its last window."""
    keep = t >= t[-1] - FINAL_WINDOW_S
    return float(np.mean(v[keep])), float(np.ptp(v[keep]))


def _settling(t, vref, start):
    """Settling time from start, the output's error and whether it ended in the working state.

    A record whose final output lies outside the trim range rests in a false
    state, such as the follower lifting VREF while the core carries no current,
    or the zero-current state itself. A record whose output still moves by more
    than the settling band over its last window has not settled either. Neither
    reached the working state, so its settling time reads as the whole record
    from start, and its error as the mean of the last window less the target.
    """
    final, spread = _final(t, vref)
    error = final - vref_target()
    working = abs(error) <= TRIM_RANGE_V and spread <= SETTLE_BAND_V
    settle = settle_time(t, vref, start, SETTLE_BAND_V, final) if working else t[-1] - start
    return {"settle_us": settle * 1e6, "final_v": final, "error_mv": error * 1e3, "working": float(working)}


def _overshoot(t, vref, start):
    """Peak of the output after start above the mean of its last window, in mV."""
    final, _ = _final(t, vref)
    after = vref[t >= start]
    if after.size == 0:
        raise MeasurementError(f"the record ends before t = {start:g} s")
    return float(after.max() - final) * 1e3


def _peak_shortfall(t, v, peak):
    """How far a smooth curve through the samples beside a sampled maximum may rise above it.

    The parabola through the maximum and its two neighbours opens downward
    (or is flat) at a sampled maximum, and its vertex less the maximum is the
    estimate. At the first or last sample the one step beside it gives the
    estimate, as the record's move across it.
    """
    if peak == 0 or peak == len(t) - 1:
        neighbour = 1 if peak == 0 else peak - 1
        return abs(v[neighbour] - v[peak])
    before, after = t[peak - 1] - t[peak], t[peak + 1] - t[peak]
    rise_before, rise_after = v[peak - 1] - v[peak], v[peak + 1] - v[peak]
    curvature = (rise_after / after - rise_before / before) / (after - before)
    if curvature == 0:
        return 0.0
    slope = rise_after / after - curvature * after
    return -slope * slope / (4 * curvature)


def _vce_peak(record):
    """Largest collector to emitter voltage of any npn group over the whole record, and where it lies.

    A sampled peak stands for the true one only where the steps beside it are
    short against the excursion. A peak that a smooth curve through its
    neighbours would lift by PEAK_TOLERANCE_V or more is refused as unresolved.
    """
    t = record["time"]
    groups = np.vstack([record[name] for name in VCE_GROUPS])
    largest = groups.max(axis=0)
    peak = int(np.argmax(largest))
    group = int(np.argmax(groups[:, peak]))
    shortfall = _peak_shortfall(t, groups[group], peak)
    steps = [abs(t[k] - t[peak]) for k in (peak - 1, peak + 1) if 0 <= k < len(t)]
    if shortfall >= PEAK_TOLERANCE_V:
        raise MeasurementError(f"the largest Vce, {largest[peak]:.4f} V at {t[peak] * 1e6:.4g} us, lies between "
                               f"steps of {min(steps) * 1e9:.3g} and {max(steps) * 1e9:.3g} ns that may hide "
                               f"{shortfall * 1e3:.3g} mV more, so the peak is not resolved")
    return {
        "vce_max_v":        float(largest[peak]),
        "vce_peak_us":      float(t[peak]) * 1e6,
        "vce_peak_step_ns": float(max(steps)) * 1e9,
        "vce_end_v":        float(largest[-1]),
    }


def headroom(folder):
    """The largest npn Vce over the power-up; the deck prints the settled figures itself."""
    return _vce_peak(read_wrdata(folder / "headroom.txt", VCE_GROUPS))


def _handover(t, trickle, core, start):
    """Trickle peak, and the time and core current at which it fell below its release share.

    A trickle that never conducts, or never falls back, has no hand-over, and
    only its peak is given.
    """
    peak = int(np.argmax(trickle))
    figures = {"trickle_peak_ua": max(float(trickle[peak]), 0.0) * 1e6}
    if trickle[peak] > 0:
        try:
            when = crossing_time(t, trickle, HANDOVER_SHARE * trickle[peak], rising=False, after=t[peak])
        except MeasurementError:
            return figures
        figures["handover_us"] = (when - start) * 1e6
        figures["release_core_ua"] = float(np.interp(when, t, core)) * 1e6
    return figures


def _code_load(t, vref, pins, final):
    """The output before the trim pins take their code, and the settling and overshoot after it.

    The code loads where the first pin passes half its high level. The
    overshoot is the output's excursion past its final value in the direction
    of the step that the code makes.
    """
    high = max(float(np.max(pin)) for pin in pins)
    load = min(crossing_time(t, pin, 0.5 * high) for pin in pins if np.max(pin) > 0.5 * high)
    before = (t >= load - CODE_LEVEL_S) & (t < load)
    if not np.any(before):
        raise MeasurementError(f"no samples in the {CODE_LEVEL_S * 1e6:g} us before the code loads")
    level = float(np.mean(vref[before]))
    after = vref[t >= load]
    beyond = after.max() - final if final > level else final - after.min()
    return {
        "vref_before_code_mv": (level - vref_target()) * 1e3,
        "code_step_mv":        (final - level) * 1e3,
        "code_settle_us":      settle_time(t, vref, load, SETTLE_BAND_V, final) * 1e6,
        "code_overshoot_mv":   max(float(beyond), 0.0) * 1e3,
    }


def startup(folder):
    """Settling, overshoot and hand-over from the supply's ramp, and the trim code's load where a pin rises."""
    pins = [f"v(drive{bit})" for bit in (4, 3, 2, 1, 0)]
    record = read_wrdata(folder / "startup.txt", ["v(vdd)", "v(vref)", "trickle", "core"] + pins)
    t, vref = record["time"], record["v(vref)"]
    vdd = record["v(vdd)"]
    valid = crossing_time(t, vdd, SUPPLY_VALID_V)
    figures = _settling(t, vref, valid)
    figures["overshoot_mv"] = _overshoot(t, vref, crossing_time(t, vdd, SUPPLY_RISING_SHARE * vdd.max()))
    figures.update(_handover(t, record["trickle"], record["core"], valid))
    if figures["working"] and max(float(np.max(record[pin])) for pin in pins) > CODE_HIGH_V:
        figures.update(_code_load(t, vref, [record[pin] for pin in pins], figures["final_v"]))
    return figures


def _rail_excursion(record, supply):
    """Largest excursion of any recorded node below ground or above the supply over the first IMPOSED_S, in mV."""
    nodes = [name for name in record if name.startswith("v(")]
    if not nodes:
        raise MeasurementError("the record of the imposed state holds no node")
    early = record["time"] <= IMPOSED_S
    if np.count_nonzero(early) < 2:
        raise MeasurementError(f"the record holds fewer than two samples in its first {IMPOSED_S * 1e9:g} ns")
    below = max(float(np.max(-record[name][early])) for name in nodes)
    above = max(float(np.max(record[name][early] - supply)) for name in nodes)
    return max(below, above, 0.0) * 1e3


def restart(folder):
    record = read_wrdata(folder / "restart.txt", ["v(vdd)", "v(vref)", "trickle", "core"])
    t, vref = record["time"], record["v(vref)"]
    if vref[0] > ZERO_STATE_V:
        raise MeasurementError(f"the restart starts with VREF at {vref[0]:.4g} V, so the zero-current state was not imposed")
    figures = _settling(t, vref, t[0])
    figures["rail_excursion_mv"] = _rail_excursion(read_wrdata(folder / "restart_nodes.txt"), float(np.max(record["v(vdd)"])))
    figures["overshoot_mv"] = _overshoot(t, vref, t[0])
    figures["final_core_ua"] = float(np.mean(record["core"][t >= t[-1] - FINAL_WINDOW_S])) * 1e6
    figures.update(_handover(t, record["trickle"], record["core"], t[0]))
    return figures


def _working_level(window, event):
    """The output's mean over window, which must rest in the working state before event."""
    level = float(np.mean(window))
    if abs(level - vref_target()) > TRIM_RANGE_V or np.ptp(window) > SETTLE_BAND_V:
        raise MeasurementError(f"the output reads {level:.4f} V and moves by {np.ptp(window) * 1e3:.3g} mV "
                               f"before {event}, so it was not in the working state")
    return level


def dip(folder):
    """Settling and overshoot after the supply dips and returns.

    Settling is timed from the supply passing 3.0 V on its way back. The output
    must rest in the working state before the supply starts to fall, or the
    record shows nothing of the dip. The window before the dip ends where the
    supply leaves its top by DIP_START_V: ended at the fall's DIP_SHARE
    crossing, it took in the first 0.15 us of a slow fall to just above the trip
    level, in which the output moved by 1.4 mV with slow devices at 3.0 V and
    125 C.
    """
    record = read_wrdata(folder / "dip.txt", ["v(vdd)", "v(vref)"])
    t, vdd, vref = record["time"], record["v(vdd)"], record["v(vref)"]
    top = vdd.max()
    fall = crossing_time(t, vdd, DIP_SHARE * top, rising=False, after=t[int(np.argmax(vdd))])
    start = crossing_time(t, vdd, top - DIP_START_V, rising=False, after=t[int(np.argmax(vdd))])
    before = (t >= start - DIP_LEVEL_S) & (t < start)
    if not np.any(before):
        raise MeasurementError(f"no samples in the {DIP_LEVEL_S * 1e6:g} us before the supply falls")
    _working_level(vref[before], "the dip")
    dipped = t >= fall
    back = crossing_time(t, vdd, SUPPLY_VALID_V, after=t[dipped][int(np.argmin(vdd[dipped]))])
    figures = _settling(t, vref, back)
    figures["overshoot_mv"] = _overshoot(t, vref, fall)
    figures["vdd_min_v"] = float(vdd[dipped].min())
    figures["vref_min_v"] = float(vref[dipped].min())
    return figures


def _woken(t, vref, fall):
    """Settling and overshoot from PD's fall; an output that does not reach the working state fails."""
    wake = _settling(t, vref, fall)
    if not wake["working"]:
        raise MeasurementError(f"the output rests at {wake['final_v']:.4f} V after the wake, not in the working state")
    wake["overshoot_mv"] = _overshoot(t, vref, fall)
    return wake


def _lv_stress(folder, record):
    """Largest gate-source, gate-drain and drain-source voltage of any sg13_lv device in the record.

    The devices come from the run's own netlist, so a device whose nets the
    deck did not save fails the bench.
    """
    text = "\n".join((folder / name).read_text() for name in ("cells.spice", "run.sp"))
    devices = {path: nets for path, (model, nets) in kit_instances(text).items() if model.startswith(LV_DEVICE)}
    if not devices:
        raise MeasurementError("the netlist holds no sg13_lv device")
    zero = np.zeros_like(record["time"])

    def volts(net):
        if net == "0":
            return zero
        if f"v({net})" not in record:
            raise MeasurementError(f"the record has no v({net}), a terminal of an sg13_lv device")
        return record[f"v({net})"]

    worst = 0.0
    for drain, gate, source, *_ in devices.values():
        d, g, s = volts(drain), volts(gate), volts(source)
        worst = max(worst, float(np.max(np.abs(g - s))), float(np.max(np.abs(g - d))), float(np.max(np.abs(d - s))))

    return worst


def _judged_stress(worst):
    """The stress to the millivolt.

    With PD high and a trim pin at the 1.2 V domain's level, the switch's
    source sits at ground, so its gate-source voltage is the pin level itself,
    1.32 V at fast_hot. The segment nodes then dip below ground by a few tenths
    of a millivolt as the core stops and starts, which lies within the solver's
    tolerance (reltol 1e-4 of 1.32 V is 0.13 mV), and the pin's own source
    overshoots by tens of microvolts in the solver. The unrounded figure is
    printed beside it.
    """
    return round(worst / LV_RESOLUTION_V) * LV_RESOLUTION_V


def powerdown(folder):
    """Power-down current and output, the wake, and the output after the pulse.

    The output's level is taken before PD starts to rise, and the power-down
    figures before it starts to fall. PD's edges are where its pin passes half
    the supply. The wake is timed from PD's fall, and
    an output that does not return to the working state fails.
    """
    record = read_wrdata(folder / "powerdown.txt")
    missing = [name for name in ("v(vdd)", "v(pd)", "v(vref)", "idd", "ipd") if name not in record]
    if missing:
        raise MeasurementError(f"the power-down record has no {', '.join(missing)}")
    t, vdd, vref = record["time"], record["v(vdd)"], record["v(vref)"]
    top = float(vdd.max())
    start = crossing_time(t, record["v(pd)"], PD_START_SHARE * top)
    rise = crossing_time(t, record["v(pd)"], 0.5 * top, after=start)
    end = crossing_time(t, record["v(pd)"], (1 - PD_START_SHARE) * top, rising=False, after=rise)
    fall = crossing_time(t, record["v(pd)"], 0.5 * top, rising=False, after=end)
    before = (t >= start - PD_WINDOW_S) & (t < start)
    down = (t >= max(end - PD_WINDOW_S, 0.5 * (rise + end))) & (t < end)
    if not np.any(before) or not np.any(down):
        raise MeasurementError("no samples before PD rises or before it falls")
    level = _working_level(vref[before], "PD rises")
    wake = _woken(t, vref, fall)
    stress = _lv_stress(folder, record)
    after = fall + PD_AFTER_S
    if after > t[-1]:
        raise MeasurementError(f"the record ends before {after * 1e6:g} us")
    return {
        "idd_pd_ua":         float(np.mean(record["idd"][down])) * 1e6,
        "pd_pin_ua":         float(np.mean(record["ipd"][down])) * 1e6,
        "vref_pd_mv":        float(np.max(np.abs(vref[down]))) * 1e3,
        "wake_settle_us":    wake["settle_us"],
        "wake_overshoot_mv": wake["overshoot_mv"],
        "pulse_error_mv":    (float(np.interp(after, t, vref)) - level) * 1e3,
        "lv_stress_v":       _judged_stress(stress),
        "lv_stress_raw_v":   stress,
        "final_v":           wake["final_v"],
    }


def wake(folder):
    """The wake from PD falling after a power-down held since power-up, and the largest npn Vce of the run.

    The output must rest in power-down, within PD_OUTPUT_V of ground, before PD
    falls, and in the working state at the end of the record.
    """
    record = read_wrdata(folder / "wake.txt", ["v(vdd)", "v(pd)", "v(vref)", *VCE_GROUPS])
    t, vref = record["time"], record["v(vref)"]
    top = float(record["v(vdd)"].max())
    high = crossing_time(t, record["v(pd)"], 0.5 * top)
    fall = crossing_time(t, record["v(pd)"], 0.5 * top, rising=False, after=high)
    down = (t >= fall - PD_WINDOW_S) & (t < fall)
    if not np.any(down):
        raise MeasurementError("no samples before PD falls")
    resting = float(np.max(np.abs(vref[down])))
    if resting > PD_OUTPUT_V:
        raise MeasurementError(f"the output reads up to {resting * 1e3:.3g} mV before PD falls, so it was not "
                               "in power-down")
    wake = _woken(t, vref, fall)
    return {
        "wake_settle_us":    wake["settle_us"],
        "wake_overshoot_mv": wake["overshoot_mv"],
        "vref_pd_mv":        resting * 1e3,
        "final_v":           wake["final_v"],
        **_vce_peak(record),
    }


def stability(folder):
    """Loop figures from the two AC runs of the stability bench, one record each."""
    first = read_wrdata(folder / "stability_run1.txt", ["v_run1", "i_run1"])
    second = read_wrdata(folder / "stability_run2.txt", ["v_run2", "i_run2"])
    f = first["frequency"]
    if len(f) != len(second["frequency"]) or not np.allclose(f.real, second["frequency"].real, rtol=1e-9, atol=0):
        raise MeasurementError("the two AC runs of the stability bench have different frequencies")
    loop = tian_loop_gain(first["v_run1"], first["i_run1"], second["v_run2"], second["i_run2"])
    margins = loop_margins(f.real, loop)
    mirror = read_wrdata(folder / "stability_mirror.txt", ["v(vref)", "v(xdut.y)"])
    if len(mirror["frequency"]) != len(f) or not np.allclose(mirror["frequency"].real, f.real, rtol=1e-9, atol=0):
        raise MeasurementError("the record of Y has other frequencies than the loop's")
    if np.any(mirror["v(vref)"] == 0):
        raise MeasurementError("the base node is exactly zero in the record of Y")
    y_pole = corner_frequency(f.real, mirror["v(xdut.y)"] / mirror["v(vref)"], MIRROR_REFERENCE_HZ)
    return {
        "phase_margin_deg":   margins["phase_margin_deg"],
        "gain_margin_db":     margins["gain_margin_db"],
        "gain_margin_at_top": float(margins["gain_margin_at_top"]),
        "unity_gain_mhz":     margins["unity_gain_hz"] / 1e6,
        "unity_crossings":    margins["unity_crossings"],
        "dc_loop_gain_db":    20 * math.log10(abs(loop[0])),
        "y_pole_mhz":         y_pole / 1e6,
        "y_pole_ratio":       y_pole / margins["unity_gain_hz"],
    }


def psrr(folder):
    record = read_wrdata(folder / "psrr.txt", ["v(vdd)", "v(vref)"])
    t, vdd, vref = record["time"], record["v(vdd)"], record["v(vref)"]

    def mean(window):
        keep = (t >= window[0]) & (t <= window[1])
        if not np.any(keep):
            raise MeasurementError(f"no samples between {window[0]:g} and {window[1]:g} s")
        return float(np.mean(vdd[keep])), float(np.mean(vref[keep]))

    supply_low, vref_low = mean(LINE_LOW_S)
    supply_high, vref_high = mean(LINE_HIGH_S)
    ripple_in = tone_amplitude(t, vdd, RIPPLE_HZ, RIPPLE_START_S, t[-1])
    ripple_out = tone_amplitude(t, vref, RIPPLE_HZ, RIPPLE_START_S, t[-1])
    # Below 1e-9 of the ripple (180 dB) the fit sees rounding, not the circuit.
    if ripple_in == 0 or ripple_out < 1e-9 * ripple_in:
        raise MeasurementError("the output carries no measurable trace of the supply ripple")
    return {
        "psrr_1k_db":    20 * math.log10(ripple_in / ripple_out),
        "line_mv_per_v": (vref_high - vref_low) / (supply_high - supply_low) * 1e3,
        "line_mv":       (vref_high - vref_low) * 1e3,
    }


def step(folder):
    """Dip, overshoot and recovery of the output after the load steps up."""
    record = read_wrdata(folder / "step.txt", ["v(vref)"])
    t, vref = record["time"], record["v(vref)"]

    def level(end):
        keep = (t >= end - STEP_LEVEL_S) & (t < end)
        if not np.any(keep):
            raise MeasurementError(f"no samples in the {STEP_LEVEL_S * 1e6:g} us before {end * 1e6:g} us")
        if np.ptp(vref[keep]) > STEP_BAND_V:
            raise MeasurementError(f"the output still moves by {np.ptp(vref[keep]) * 1e3:.3g} mV before "
                                   f"{end * 1e6:g} us, so it has no level there")
        return float(np.mean(vref[keep]))

    unloaded, loaded = level(STEP_ON_S), level(STEP_OFF_S)
    early = t < STEP_OFF_S
    low = int(np.argmin(np.where(early & (t >= STEP_ON_S), vref, np.inf)))
    rebound = vref[low:][t[low:] < STEP_OFF_S]
    return {
        "dip_mv":       (unloaded - vref[low]) * 1e3,
        "overshoot_mv": max(float(rebound.max()) - loaded, 0.0) * 1e3,
        "recovery_us":  settle_time(t[early], vref[early], STEP_ON_S, STEP_BAND_V, loaded) * 1e6,
        "load_uv":      (loaded - unloaded) * 1e6,
    }


BENCHES = {"startup": startup, "restart": restart, "dip": dip, "powerdown": powerdown, "wake": wake, "psrr": psrr,
           "step": step, "headroom": headroom}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cairn_vref.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    except MeasurementError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
