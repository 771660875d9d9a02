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

from cairn_vref.measure import MeasurementError, crossing_time, loop_margins, settle_time, tian_loop_gain, tone_amplitude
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


def _final(t, v):
    """Mean over the record's last window, which must itself lie inside the settling band."""
    keep = t >= t[-1] - FINAL_WINDOW_S
    spread = float(np.ptp(v[keep]))
    if spread > SETTLE_BAND_V:
        raise MeasurementError(f"the output still moves by {spread * 1e3:.3g} mV over the last "
                               f"{FINAL_WINDOW_S * 1e6:g} us, so it has no final value")
    return float(np.mean(v[keep]))


def _working(final):
    """Output error of a settled record, which must lie inside the trim range.

    A reference that rests outside it is in a false state, such as the follower
    lifting VREF while the core carries no current, and its settling time means nothing.
    """
    error = final - vref_target()
    if abs(error) > TRIM_RANGE_V:
        raise MeasurementError(f"the output rests at {final:.4g} V, {error * 1e3:+.1f} mV from the target, "
                               "outside the trim range, so the reference is in a false state")
    return error


def _handover(t, trickle, core):
    """Time at which the trickle falls below its release share, and the core current then."""
    peak = int(np.argmax(trickle))
    if trickle[peak] <= 0:
        raise MeasurementError("the start-up trickle never conducts")
    when = crossing_time(t, trickle, HANDOVER_SHARE * trickle[peak], rising=False, after=t[peak])
    return when, float(np.interp(when, t, core)), float(trickle[peak])


def startup(folder):
    record = read_wrdata(folder / "startup.txt", ["v(vdd)", "v(vref)", "trickle", "core"])
    t, vref = record["time"], record["v(vref)"]
    valid = crossing_time(t, record["v(vdd)"], SUPPLY_VALID_V)
    final = _final(t, vref)
    error = _working(final)
    when, core, peak = _handover(t, record["trickle"], record["core"])
    return {
        "settle_us":       settle_time(t, vref, valid, SETTLE_BAND_V, final) * 1e6,
        "final_v":         final,
        "error_mv":        error * 1e3,
        "handover_us":     (when - valid) * 1e6,
        "release_core_ua": core * 1e6,
        "trickle_peak_ua": peak * 1e6,
    }


def restart(folder):
    record = read_wrdata(folder / "restart.txt", ["v(vref)", "trickle", "core"])
    t, vref = record["time"], record["v(vref)"]
    if vref[0] > ZERO_STATE_V:
        raise MeasurementError(f"the restart starts with VREF at {vref[0]:.4g} V, so the zero-current state was not imposed")
    final = _final(t, vref)
    error = _working(final)
    when, core, peak = _handover(t, record["trickle"], record["core"])
    return {
        "settle_us":       settle_time(t, vref, t[0], SETTLE_BAND_V, final) * 1e6,
        "final_v":         final,
        "error_mv":        error * 1e3,
        "final_core_ua":   float(np.mean(record["core"][t >= t[-1] - FINAL_WINDOW_S])) * 1e6,
        "handover_us":     (when - t[0]) * 1e6,
        "release_core_ua": core * 1e6,
        "trickle_peak_ua": peak * 1e6,
    }


def stability(folder):
    record = read_wrdata(folder / "stability.txt", ["v(vb_drive_v)", "i(vprobe_v)", "v(vb_drive_i)", "i(vprobe_i)"])
    f = record["frequency"]
    loop = tian_loop_gain(record["v(vb_drive_v)"], record["i(vprobe_v)"], record["v(vb_drive_i)"], record["i(vprobe_i)"])
    margins = loop_margins(f.real, loop)
    figures = {
        "phase_margin_deg": margins["phase_margin_deg"],
        "unity_gain_mhz":   margins["unity_gain_hz"] / 1e6,
        "dc_loop_gain_db":  20 * math.log10(abs(loop[0])),
    }
    # A phase that never reaches -180 degrees has no gain margin to print.
    if math.isfinite(margins["gain_margin_db"]):
        figures["gain_margin_db"] = margins["gain_margin_db"]
    return figures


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


BENCHES = {"startup": startup, "restart": restart, "stability": stability, "psrr": psrr}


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
