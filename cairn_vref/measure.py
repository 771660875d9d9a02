# ----------------------------------------------------------------------------
# measure.py  Figures of merit from simulated records
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(ValueError):
    """A record or argument from which the figure cannot be measured."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(name, values, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name} has a non-finite value at index {index}")
    return array


def _pair(x_name, x, y_name, y, complex_y=False, minimum=2):
    x = _vector(x_name, x)
    y = _vector(y_name, y, complex_ok=complex_y)
    if x.size != y.size:
        raise MeasurementError(
            f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise MeasurementError(
            f"{x_name} has {x.size} points, at least {minimum} are needed")
    return x, y


def _increasing(name, x):
    steps = np.diff(x)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"{name} is not increasing at index {index + 1} "
            f"({x[index]:g} then {x[index + 1]:g})")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _log_frequency(f):
    f = _vector("f", f)
    if np.any(f <= 0):
        raise MeasurementError("f must be positive for a log-frequency axis")
    _increasing("f", f)
    return f


def _interpolate(x0, y0, x1, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def crossing_time(t, v, level, rising=True, after=None):
    """First time after `after` at which v crosses level, linearly interpolated.

    A rising crossing goes from below level to at or above it, a falling
    crossing the other way round.
    """
    t, v = _pair("t", t, "v", v)
    _increasing("t", t)
    level = _scalar("level", level)
    after = -math.inf if after is None else _scalar("after", after)

    if rising:
        edges = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        edges = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))

    for k in edges:
        time = _interpolate(v[k], t[k], v[k + 1], t[k + 1], level)
        if time > after:
            return float(time)

    direction = "rising" if rising else "falling"
    window = "" if after == -math.inf else f" after t = {after:g} s"
    raise MeasurementError(
        f"v has no {direction} crossing of {level:g}{window} "
        f"(v spans {v.min():g} to {v.max():g})")


def settle_time(t, v, start, tolerance, final=None):
    """Seconds from start until v enters the band final +/- tolerance for good.

    final defaults to v at the last time point. The entry is interpolated
    between the last sample outside the band and the one after it.
    """
    t, v = _pair("t", t, "v", v)
    _increasing("t", t)
    start = _scalar("start", start)
    tolerance = _scalar("tolerance", tolerance)
    final = v[-1] if final is None else _scalar("final", final)
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance:g}")
    if not t[0] <= start <= t[-1]:
        raise MeasurementError(
            f"start = {start:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")

    # window from start
    keep = t > start
    times = np.concatenate(([start], t[keep]))
    values = np.concatenate(([np.interp(start, t, v)], v[keep]))

    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k == values.size - 1:
        raise MeasurementError(
            f"v never settles within {tolerance:g} of {final:g}: the last sample "
            f"(t = {times[-1]:g} s, v = {values[-1]:g}) is outside the band")

    edge = final + tolerance if values[k] > final else final - tolerance
    entry = _interpolate(values[k], times[k], values[k + 1], times[k + 1], edge)
    return float(entry - start)


# ----------------------------------------------------------------------------
# Temperature and line
# ----------------------------------------------------------------------------

def box_tempco_ppm(temps_c, volts):
    """Box-method temperature coefficient in ppm/C, centred on (Vmax + Vmin) / 2."""
    temps, volts = _pair("temps_c", temps_c, "volts", volts, minimum=3)
    if np.unique(temps).size != temps.size:
        raise MeasurementError(f"temps_c repeats a temperature: {sorted(temps.tolist())}")
    span = temps.max() - temps.min()
    centre = (volts.max() + volts.min()) / 2
    if centre == 0:
        raise MeasurementError("volts are centred on zero, the tempco is undefined")
    return float((volts.max() - volts.min()) / (abs(centre) * span) * 1e6)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio T(f) of a loop broken at one node, by Tian's double injection.

    The break point holds two sources, placed in the netlist exactly as

        Vprobe  a  b  DC 0  AC {1 in run 1, 0 in run 2}
        Iinj    0  a  DC 0  AC {0 in run 1, 1 in run 2}

    so the probe has its positive terminal on node a and its negative terminal
    on node b, and the current source pushes current into node a (SPICE
    current flows from the first node through the source to the second).
    Either side of the loop may be a or b, because the result does not depend
    on the direction of signal flow.

    v1, v2 are v(a) of runs 1 and 2, the voltage on the positive side of the
    probe, the same node the current is injected into. i1, i2 are i(vprobe)
    as ngspice reports it, positive for current flowing from a through the
    probe to b. With

        x = 2 (i1 v2 - v1 i2) + v1 + i2

    the return ratio is T = -1 / (1 - 1/x) = x / (1 - x). A negative-feedback
    loop gives T real and positive at low frequency and a closed loop of
    A / (1 + T). Taking v on node b or injecting into node b gives a wrong
    answer, not just a sign change.
    """
    v1 = _vector("v1", v1, complex_ok=True)
    i1 = _vector("i1", i1, complex_ok=True)
    v2 = _vector("v2", v2, complex_ok=True)
    i2 = _vector("i2", i2, complex_ok=True)
    sizes = {v1.size, i1.size, v2.size, i2.size}
    if len(sizes) != 1:
        raise MeasurementError(
            f"v1, i1, v2, i2 have unequal lengths "
            f"({v1.size}, {i1.size}, {v2.size}, {i2.size})")
    if v1.size == 0:
        raise MeasurementError("v1, i1, v2, i2 are empty")

    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(x == 1):
        index = int(np.flatnonzero(x == 1)[0])
        raise MeasurementError(f"return ratio is unbounded at index {index}")
    return x / (1 - x)


def _crossings(log_f, values, level):
    """Interpolated log-frequencies at which values passes level, in either direction."""
    above = values > level
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        found.append(_interpolate(values[k], log_f[k], values[k + 1], log_f[k + 1], level))
    return found


def loop_margins(f, loop_gain):
    """Phase margin, unity-gain frequency and gain margin of a return ratio T(f).

    The phase is unwrapped from the lowest frequency. The phase margin is the
    least over every crossing of |T| = 1, upward ones included, so that a
    resonance that lifts the gain back to unity is judged too. The unity-gain
    frequency is the first downward crossing. The gain margin is the least
    over every frequency where the phase passes -180 degrees less a whole
    number of turns. Where it never does, the gain margin is read at the top of
    the sweep and gain_margin_at_top is True. Crossings are interpolated in log f.
    """
    f = _log_frequency(f)
    f, loop_gain = _pair("f", f, "loop_gain", loop_gain, complex_y=True)
    if np.any(loop_gain == 0):
        raise MeasurementError("loop_gain is zero at some frequency")

    log_f = np.log10(f)
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # low-frequency checks
    if gain_db[0] <= 0:
        raise MeasurementError(
            f"|T| is {abs(loop_gain[0]):g} at the lowest frequency "
            f"({f[0]:g} Hz), not above 1")

    # A negative real part here means positive feedback, usually a probe or
    # source placed the other way round.
    if loop_gain[0].real <= 0:
        raise MeasurementError(
            f"T at {f[0]:g} Hz is {loop_gain[0]:.4g}, not real and positive; "
            "check the orientation of the probe and the injection")

    # unity gain
    unity = _crossings(log_f, gain_db, 0.0)
    if not unity:
        raise MeasurementError(
            f"|T| never falls to 1 up to {f[-1]:g} Hz "
            f"(smallest |T| is {np.abs(loop_gain).min():g})")
    phase_margins = [180 + float(np.interp(point, log_f, phase)) for point in unity]

    # phase crossovers, one turn at a time
    gain_margins = []
    turns = range(int(math.floor((phase.min() + 180) / 360)), 1)
    for turn in turns:
        for point in _crossings(log_f, phase, -180.0 + 360.0 * turn):
            gain_margins.append(-float(np.interp(point, log_f, gain_db)))
    at_top = not gain_margins
    if at_top:
        gain_margins.append(-float(gain_db[-1]))

    return {
        "phase_margin_deg":   min(phase_margins),
        "unity_gain_hz":      float(10 ** unity[0]),
        "gain_margin_db":     min(gain_margins),
        "gain_margin_at_top": at_top,
        "unity_crossings":    len(unity),
    }


def corner_frequency(f, response, reference_hz):
    """First frequency above reference_hz where |response| falls 3 dB below its value there.

    The reference value and the crossing are interpolated in log f. A response
    that never falls that far within the record fails.
    """
    f = _log_frequency(f)
    f, response = _pair("f", f, "response", response, complex_y=True)
    if not f[0] <= reference_hz < f[-1]:
        raise MeasurementError(f"{reference_hz:g} Hz lies outside the record ({f[0]:g} to {f[-1]:g} Hz)")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response is zero at some frequency")
    log_f = np.log10(f)
    level_db = 20 * np.log10(magnitude)
    reference_db = float(np.interp(math.log10(reference_hz), log_f, level_db))
    above = f > reference_hz
    for point in _crossings(log_f[above], level_db[above], reference_db - 10 * math.log10(2)):
        return float(10 ** point)
    raise MeasurementError(f"|response| never falls 3 dB below its value at {reference_hz:g} Hz "
                           f"up to {f[-1]:g} Hz")


# ----------------------------------------------------------------------------
# Transient small signal
# ----------------------------------------------------------------------------

def tone_amplitude(t, v, frequency, start, stop):
    """Amplitude of the tone at frequency in v between start and stop.

    A least-squares fit of a sine, a cosine, an offset and a straight drift, so
    the window need not hold whole cycles exactly.
    """
    t, v = _pair("t", t, "v", v)
    _increasing("t", t)
    frequency = _scalar("frequency", frequency)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    if (stop - start) * frequency < 1:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds less than one cycle of {frequency:g} Hz")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds fewer than 8 samples")
    phase = 2 * np.pi * frequency * t[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), t[keep] - start])
    coefficients, *_ = np.linalg.lstsq(basis, v[keep], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

def worst(values, key=abs):
    """The element with the largest key, sign kept. The first one wins a tie."""
    values = _vector("values", list(values))
    if values.size == 0:
        raise MeasurementError("values is empty")
    keys = [key(value) for value in values]
    return float(values[int(np.argmax(keys))])
