# ----------------------------------------------------------------------------
# psrr_ac.py  Supply rejection against frequency at a Newton point
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner. The reference is first
settled by a transient from rest at the corner's temperature, at mid code. One
deck then finds its operating point by Newton's method from a nodeset of that
state and runs one AC analysis with the supply source as its input, with
nothing else in it that solves a point. ngspice writes the supply and the
output (psrr_ac_response.txt), and the rejection in dB is written here to
psrr_ac.txt for plots."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import newton_deck, run_at_point, settled
from cairn_vref.trimsearch import CODE_CENTRE
from cairn_vref.waveform import read_wrdata

# ---- Analysis -------------------------------------------------------------------
POINTS_PER_DECADE = 20
START_HZ = 1.0
STOP_HZ = 100e6

# ---- Figures ----------------------------------------------------------------------
SPOTS_HZ = {"psrr_1k_db": 1e3, "psrr_10k_db": 10e3, "psrr_100k_db": 100e3, "psrr_1meg_db": 1e6}

# ---- Files -------------------------------------------------------------------------
RESPONSE_FILE = "psrr_ac_response.txt"
CURVE_FILE = "psrr_ac.txt"


# ----------------------------------------------------------------------------
# Curve
# ----------------------------------------------------------------------------

def _frequencies(f, what):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise MeasurementError(f"{what} holds {f.size} frequencies, at least 2 are needed")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasurementError(f"{what} holds a frequency that is not positive and finite")
    if np.any(np.diff(f) <= 0):
        k = int(np.flatnonzero(np.diff(f) <= 0)[0])
        raise MeasurementError(f"{what}: the frequencies do not increase ({f[k]:g} then {f[k + 1]:g} Hz)")
    return f


def _levels(values, f, what):
    values = np.asarray(values, dtype=float)
    if values.shape != f.shape:
        raise MeasurementError(f"{what} has {values.size} values for {f.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} has a non-finite value at {f[~np.isfinite(values)][0]:g} Hz")
    return values


def rejection_db(f, supply, output):
    """PSRR in dB, -20 log10 |output / supply|, of complex responses at frequencies f."""
    f = _frequencies(f, "the record")
    supply = np.asarray(supply, dtype=complex)
    output = np.asarray(output, dtype=complex)
    if supply.shape != f.shape or output.shape != f.shape:
        raise MeasurementError(f"the record has {supply.size} supply and {output.size} output values "
                               f"for {f.size} frequencies")
    for name, values in (("supply", supply), ("output", output)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"the {name} has a non-finite value at {f[~np.isfinite(values)][0]:g} Hz")
        if np.any(values == 0):
            raise MeasurementError(f"the {name} is exactly zero at {f[values == 0][0]:g} Hz, "
                                   "so the rejection is not defined")
    return -20 * np.log10(np.abs(output / supply))


def read_response(path):
    """Frequencies and PSRR in dB from a wrdata file of v(vdd) and v(vref) of an AC plot."""
    record = read_wrdata(path, ["v(vdd)", "v(vref)"])
    if "frequency" not in record:
        raise MeasurementError(f"{path} is not an AC record: its scale is not frequency")
    for name in ("v(vdd)", "v(vref)"):
        if not np.iscomplexobj(record[name]):
            raise MeasurementError(f"{name} in {path} is real; an AC record writes real and imaginary columns")
    f = _frequencies(record["frequency"], str(path))
    return f, rejection_db(f, record["v(vdd)"], record["v(vref)"])


def value_at(f, values, at_hz):
    """values at at_hz, linear in log f between its neighbours. Outside the record fails."""
    f = _frequencies(f, "the record")
    values = _levels(values, f, "the curve")
    if not f[0] <= at_hz <= f[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the record ({f[0]:g} to {f[-1]:g} Hz)")
    k = min(int(np.searchsorted(f, at_hz, side="right")), f.size - 1)
    share = math.log(at_hz / f[k - 1]) / math.log(f[k] / f[k - 1])
    return float(values[k - 1] + share * (values[k] - values[k - 1]))


def smallest(f, values):
    """The smallest value of the curve and its frequency. The lowest frequency wins a tie."""
    f = _frequencies(f, "the record")
    values = _levels(values, f, "the curve")
    k = int(np.argmin(values))
    return float(values[k]), float(f[k])


def write_curve(path, f, values):
    lines = [f" {'frequency':<16} {'psrr_db':<16}"]
    lines += [f" {frequency:.10e} {value:.10e}" for frequency, value in zip(f, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def figures_of(f, values):
    figures = {"psrr_dc_db": float(values[0])}
    figures.update((name, value_at(f, values, at_hz)) for name, at_hz in SPOTS_HZ.items())
    figures["psrr_min_db"], figures["psrr_min_hz"] = smallest(f, values)
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def deck(state):
    return newton_deck(f"cairn-vref supply rejection at a Newton point, code {CODE_CENTRE}", state, [
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"wrdata {RESPONSE_FILE} v(vdd) v(vref)"])


def main():
    state = settled(None, CODE_CENTRE, "settle")
    run_at_point("psrr_ac", deck(state), state)

    folder = Path(os.environ["SIGNOFF_DIR"])
    f, values = read_response(folder / RESPONSE_FILE)
    if f[0] > START_HZ * (1 + 1e-9) or f[-1] < STOP_HZ * (1 - 1e-9):
        raise MeasurementError(f"the record runs from {f[0]:g} to {f[-1]:g} Hz, "
                               f"short of {START_HZ:g} to {STOP_HZ:g} Hz")
    write_curve(folder / CURVE_FILE, f, values)
    figures = figures_of(f, values)
    figures["vref_v"] = state["vref"]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"psrr_ac: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
