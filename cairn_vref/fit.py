# ----------------------------------------------------------------------------
# fit.py  Model parameters fitted from the core's balance states
# ----------------------------------------------------------------------------
"""The equations of model/cairn_vref.va in Python, and the fits that give its
parameters. Resistances are in units of R2a, so the correction current appears
as the voltage u that it would drop across R2a."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from cairn_vref.measure import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_0 = 273.15
TNOM_C = 27.0
CENTRE = 16

# Starting values, and the values held where the data cannot set them. The
# emission coefficient and its tempco are the kit's npn13G2 figures, and the
# string's values are those that the model bench fitted at typical.
DEFAULTS = {
    "vg": 1.0, "vbe0": 0.62, "xti": 3.0,
    "nf": 1.018, "tnf": 1.5e-4, "area": 8.0, "ratio": 1.0, "vos": 0.0,
    "gain": 3.2, "tgain": 0.0,
    "r2b": 1.25, "lsb": 0.010256, "tlsb": -2.3e-4, "ron": 3.2e-4, "tron": 1.2e-3,
    "rfb": 36.0, "tfb1": 0.0, "tfb2": 0.0, "share": 0.5, "vstack": 0.0, "nstack": 1.0,
    "vdd0": 3.3, "line": 0.0, "idd": 0.0, "idd_pd": 0.0, "rready": 1e3,
}
FEED_FLOOR_V = 1e-3        # drop across the feed resistor above which the stacks' law is fitted
STACK_WEIGHT = 0.1         # the stacks' law only steers the fit, the tap voltage sets the output


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + CELSIUS_0) / CHARGE


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def core(p, temp_c):
    """Q2's base-emitter voltage, the pair's delta VBE and the drop across R2a."""
    t = (temp_c + CELSIUS_0) / (TNOM_C + CELSIUS_0)
    dt = temp_c - TNOM_C
    vt = thermal_voltage(temp_c)
    n = p["nf"] * (1 + p["tnf"] * dt)
    vbe = p["vg"] - (p["vg"] - p["vbe0"]) * t - p["xti"] * n * vt * math.log(t)
    dvbe = n * vt * math.log(p["area"] * p["ratio"]) + p["vos"]
    return vbe, dvbe, p["gain"] * (1 + p["tgain"] * dt) * dvbe


def lower_string(p, temp_c, code):
    """R2b and the segments left in the string at code, with each high bit's switch across its segment."""
    dt = temp_c - TNOM_C
    ron = p["ron"] * (1 + p["tron"] * dt)
    total = p["r2b"]
    for bit in range(5):
        segment = (1 << bit) * p["lsb"] * (1 + p["tlsb"] * dt)
        total += segment * ron / (segment + ron) if (code >> bit) & 1 else segment
    return total


def correction(p, temp_c):
    """The correction current times R2a, from the feed resistor and the two diode stacks."""
    vbe, _, a = core(p, temp_c)
    vt = thermal_voltage(temp_c)
    dt = temp_c - TNOM_C
    n = p["nf"] * (1 + p["tnf"] * dt)
    branch = vbe + a
    weight = p["rfb"] * (1 + p["tfb1"] * dt + p["tfb2"] * dt * dt)
    if weight <= 0:
        raise MeasurementError(f"the feed resistor comes out at {weight:.4g} R2a at {temp_c:g} C")

    def diode(stack):
        return p["share"] * a * math.exp(min((stack - p["vstack"] - 2 * vbe) / (2 * p["nstack"] * n * vt), 80.0))

    def residual(stack):
        return diode(stack) - (branch - stack) / weight

    stack = brentq(residual, branch - 1.0, branch, xtol=1e-12)
    return diode(stack)


def vref(p, temp_c, code, vdd=None):
    vbe, _, a = core(p, temp_c)
    supply = p["vdd0"] if vdd is None else vdd
    return vbe + a + lower_string(p, temp_c, code) * (a + correction(p, temp_c)) + p["line"] * (supply - p["vdd0"])


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def _solve(names, p, residuals, bounds=None):
    start = np.array([p[name] for name in names])
    scale = np.where(start != 0, np.abs(start), 1e-3)
    if bounds is None:
        options = {"method": "lm"}
    else:
        low, high = zip(*(bounds[name] for name in names))
        options = {"method": "trf", "bounds": (np.array(low) / scale, np.array(high) / scale)}
    result = least_squares(lambda x: residuals(dict(p, **dict(zip(names, x * scale)))), start / scale,
                           xtol=1e-14, ftol=1e-14, max_nfev=20000, **options)
    if not result.success:
        raise MeasurementError(f"the fit of {', '.join(names)} did not converge: {result.message}")
    return dict(p, **dict(zip(names, result.x * scale)))


def fit(states):
    """Parameters from the core's balance states, {(code, temp_c): state}.

    With one temperature only the values at 27 C are set: the laws in
    temperature and the correction branch keep their starting values, which
    do not act at 27 C. Returns the parameters and the fit's residuals in volts.
    """
    p = dict(DEFAULTS)
    temps = sorted(temp for code, temp in states if code == CENTRE)
    if not temps:
        raise MeasurementError("the fit needs the core at code 16")
    if len(temps) == 1 and temps[0] != TNOM_C:
        raise MeasurementError("a fit at one temperature must be made at 27 C")
    centre = [states[(CENTRE, temp)] for temp in temps]
    several = len(temps) > 2

    # delta VBE, which sets the emission coefficient that the VBE law uses
    def dvbe_error(q):
        return [core(q, temp)[1] - state["dvbe"] for temp, state in zip(temps, centre)]

    p = _solve(["nf", "tnf"] if several else ["nf"], p, dvbe_error)

    # Q2's VBE at the core current
    def vbe_error(q):
        return [core(q, temp)[0] - state["vbe2"] for temp, state in zip(temps, centre)]

    p = _solve(["vbe0", "vg", "xti"] if several else ["vbe0"], p, vbe_error)

    # R2a over R1
    def gain_error(q):
        return [core(q, temp)[2] - state["a"] for temp, state in zip(temps, centre)]

    p = _solve(["gain", "tgain"] if several else ["gain"], p, gain_error)

    # Trim string: each code's tap voltage over code 16's at the same temperature.
    # At balance both codes carry the same core and correction currents. With
    # code 16 alone, the segments and switches keep their starting values, which
    # are the typical fit's.
    pairs = sorted(pair for pair in states if pair[0] != CENTRE)
    if any((CENTRE, temp) not in states for _, temp in pairs):
        raise MeasurementError("every code of the string's ratios needs code 16 at the same temperature")
    string_temps = sorted({temp for _, temp in pairs})
    string_names = (["lsb", "ron"] if pairs else []) + ["r2b"] + (["tlsb", "tron"] if len(string_temps) > 1 else [])
    coldest = temps[0]
    cold = states[(CENTRE, coldest)]

    # R2b from the tap at the coldest temperature, where the correction is off
    def string_error(q):
        return [states[(code, temp)]["tap"] / states[(CENTRE, temp)]["tap"]
                - lower_string(q, temp, code) / lower_string(q, temp, CENTRE) for code, temp in pairs] + \
               [lower_string(q, coldest, CENTRE) * cold["a"] / cold["tap"] - 1]

    p = _solve(string_names, p, string_error)

    # Correction branch. The drop across the feed resistor and across the
    # stacks are both measured, so the stacks' law is fitted where they carry
    # a current that matters, together with what the tap carries above R2a's
    # current at every temperature.
    if several:
        hottest = centre[-1]
        excess = hottest["tap"] / lower_string(p, temps[-1], CENTRE) - hottest["a"]
        if excess <= 0 or hottest["feed"] <= 0:
            raise MeasurementError(f"the correction branch carries no current at {temps[-1]:g} C")
        p["rfb"] = hottest["feed"] / excess * (1 - p["tfb1"] * (temps[-1] - TNOM_C))
        conducting = [(temp, state) for temp, state in zip(temps, centre) if state["feed"] > FEED_FLOOR_V]

        def lift_error(q):
            taps = [lower_string(q, temp, CENTRE) * (core(q, temp)[2] + correction(q, temp)) - state["tap"]
                    for temp, state in zip(temps, centre)]
            stacks = []
            for temp, state in conducting:
                vbe, _, a = core(q, temp)
                n = q["nf"] * (1 + q["tnf"] * (temp - TNOM_C))
                dt = temp - TNOM_C
                u = state["feed"] / (q["rfb"] * (1 + q["tfb1"] * dt + q["tfb2"] * dt * dt))
                law = 2 * vbe + 2 * q["nstack"] * n * thermal_voltage(temp) * math.log(u / (q["share"] * a)) + q["vstack"]
                stacks.append(law - (state["vb"] - state["feed"] - state["tap"]))
            return taps + [STACK_WEIGHT * error for error in stacks]

        p = _solve(["rfb", "tfb1", "tfb2", "vstack", "nstack"], p, lift_error,
                   {"rfb": (1.0, 1e4), "tfb1": (-0.01, 0.01), "tfb2": (-1e-4, 1e-4), "vstack": (-0.3, 0.3),
                    "nstack": (0.5, 2.0)})

    residuals = {(code, temp): vref(p, temp, code) - state["vb"] for (code, temp), state in states.items()}
    return p, residuals


def pin(p, temp_c, code, measured, vdd=None):
    """The pair's ratio that puts the model on one output measured on the whole reference."""
    def error(ratio):
        return vref(dict(p, ratio=ratio), temp_c, code, vdd) - measured

    try:
        ratio = brentq(error, 0.8, 1.25, xtol=1e-12)
    except ValueError:
        raise MeasurementError(f"no ratio between 0.8 and 1.25 puts the model on {measured:.5f} V") from None
    return dict(p, ratio=ratio)


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

def card(p, name="cairn_vref_fit"):
    words = " ".join(f"{key}={p[key]:.10g}" for key in DEFAULTS)
    return f".model {name} cairn_vref {words}"


def write_parameters(path, p):
    width = max(len(key) for key in DEFAULTS)
    path.write_text("".join(f"{key:<{width}}  {p[key]:.10g}\n" for key in DEFAULTS))


def read_parameters(path):
    p = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in DEFAULTS:
            raise MeasurementError(f"{path}, line {number}: not a parameter and its value")
        try:
            p[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {words[1]!r} is not a number") from None
    missing = sorted(set(DEFAULTS) - set(p))
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return p
