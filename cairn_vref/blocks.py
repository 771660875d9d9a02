# ----------------------------------------------------------------------------
# blocks.py  Brokaw core at its balance point, by DC sweeps
# ----------------------------------------------------------------------------
"""The core and the trim switches alone, with the base node driven by a source
and both collectors held 0.21 V above it, as the mirror's cascodes hold them.
The balance point is the base voltage at which the two collector currents are
equal, which is the state that the error amplifier sets in the whole reference."""

import re
from pathlib import Path

import numpy as np

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import _environment, header, netlist, run
from cairn_vref.trimsearch import CODE_CENTRE

# Newton's method with ngspice's dynamic gmin stepping (gminsteps=1) for the
# core's DC sweeps; see _deck.
BLOCK_OPTIONS = ".option itl1=50 gminsteps=1"

COLLECTOR_V = 0.21         # collectors above the base, as in the whole reference at typical
WIDE_SPAN_V = 40e-3        # first search for the balance, either side of the target
SPAN_V = 9e-3              # later sweeps, either side of the predicted balance
STEP_V = 3e-3
FIT_POINTS = 5             # points about the crossing that the balance is interpolated on
WIDE_STEP_V = 4e-3
LSB_27C_V = 1.8e-3         # trim step used only to place the sweeps

PROBES = ("i(vc1)", "i(vc2)", "v(xcore.e)", "v(xcore.e1)", "v(xcore.tap)", "v(xcore.d1)")
COLUMNS = ("vb", "i1", "i2", "e", "e1", "tap", "d1")


def bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def pins(code):
    """The trim pins' levels from trim4 down: the code less mid code in two's complement, so mid code is every pin low."""
    return bits(code ^ CODE_CENTRE)


def logic_level(text):
    """The trim pins' high level, the .param vdd_core of the run's header."""
    found = re.findall(r"(?im)^\.param\s+vdd_core\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"the header must set vdd_core once, it sets it {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"vdd_core {found[0]!r} is not a number") from None


def _deck(title, sweeps, step=STEP_V):
    """One deck of DC sweeps of the base, each (code, temp_c, start, stop, file).

    A new temperature costs a fresh operating point of several seconds, and a
    new code at the same temperature does not, so the sweeps should come in
    order of temperature. Gmin stepping finds those points, where source
    stepping took minutes, and a nested sweep with temperature outside fell
    back to source stepping at every point. The gmin stepping is ngspice's
    dynamic one (BLOCK_OPTIONS): with the sign-off options' rshunt, the fixed
    ladder failed the first point of one mismatch sample at typical.
    """
    high = logic_level(header())
    lines = []
    for code, temp_c, start, stop, name in sweeps:
        lines += [f"alter vt{4 - index} dc = {high * level:g}" for index, level in enumerate(pins(code))]
        lines += [f"set temp = {temp_c:g}",
                  f"dc vb {start:.6f} {stop + step / 4:.6f} {step:g}",
                  f"wrdata {name} {' '.join(PROBES)}"]
    return f"""{title}
{header()}
{BLOCK_OPTIONS}
{netlist()}

vb vref 0 1
ecollector c lift vref 0 1
vlift lift 0 {COLLECTOR_V}
vc1 c c1 0
vc2 c c2 0
xcore c1 c2 vref g5 g4 g3 g2 g1 0 brokaw_core
xtrim g5 g4 g3 g2 g1 vdrive 0 t4 t3 t2 t1 t0 0 trim_switches
vdrive vdrive 0 {{vdd}}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
.endc
.end
"""


def read_sweep(path):
    """The columns of one sweep's wrdata file as a dict of arrays."""
    try:
        text = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text[1:] if line.strip()]
    if len(rows) < FIT_POINTS or any(len(row) != len(COLUMNS) for row in rows):
        raise MeasurementError(f"{path} does not hold a sweep of {len(COLUMNS)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return dict(zip(COLUMNS, table.T))


def balance(sweep):
    """The state at equal collector currents, interpolated on a quadratic in the base voltage.

    The quadratic runs through the points nearest the crossing. Returns vb,
    vbe2 (Q2's base-emitter voltage), dvbe (across R1), a (across R2a), tap
    and feed (across the correction branch's resistor), in volts. A balance
    outside the swept range fails.
    """
    vb = sweep["vb"]
    i1, i2 = sweep["i1"], sweep["i2"]
    if np.any(np.diff(vb) <= 0):
        raise MeasurementError("the base voltage of a sweep does not rise")
    if np.any(i1 <= 0) or np.any(i2 <= 0):
        raise MeasurementError("a collector carries no current in the sweep")
    error = np.log(i1 / i2)
    crossings = np.flatnonzero(np.diff(np.sign(error)) != 0)
    if len(crossings) != 1:
        raise MeasurementError(f"the collector currents do not cross once between {vb[0]:.4f} and {vb[-1]:.4f} V")
    first = int(min(max(crossings[0] - FIT_POINTS // 2 + 1, 0), max(len(vb) - FIT_POINTS, 0)))
    near = slice(first, first + FIT_POINTS)
    centre = vb[near].mean()
    fit = np.polynomial.Polynomial.fit(vb[near] - centre, error[near], 2)
    roots = [root.real + centre for root in fit.roots() if abs(root.imag) < 1e-12]
    roots = [root for root in roots if vb[crossings[0]] <= root <= vb[crossings[0] + 1]]
    if len(roots) != 1:
        raise MeasurementError(f"no single balance point between {vb[0]:.4f} and {vb[-1]:.4f} V")
    point = roots[0]

    def at(name):
        return float(np.polynomial.Polynomial.fit(vb[near] - centre, sweep[name][near], 2)(point - centre))

    return {"vb": point, "vbe2": point - at("e"), "dvbe": at("e1") - at("e"),
            "a": at("e") - at("tap"), "tap": at("tap"), "feed": point - at("d1")}


def measure(temps_c, pairs, target, tag="core"):
    """Balance states of the core: code 16 at 27 C and at temps_c, and each (code, temp_c) of pairs.

    Returns {(code, temp_c): state}. The first sweep finds the balance at 27 C
    over a wide range and also gives code 16 at 27 C. The others span the
    balance that it and the trim step predict.
    """
    folder = Path(_environment("SIGNOFF_DIR"))
    run(f"{tag}_wide", _deck("cairn-vref core balance, wide sweep",
                             [(CODE_CENTRE, 27, target - WIDE_SPAN_V, target + WIDE_SPAN_V, f"{tag}_wide.txt")],
                             WIDE_STEP_V))
    wide = balance(read_sweep(folder / f"{tag}_wide.txt"))
    centre = wide["vb"]

    plan = sorted({(CODE_CENTRE, temp) for temp in temps_c} | set(pairs), key=lambda pair: (pair[1], pair[0]))
    plan = [pair for pair in plan if pair != (CODE_CENTRE, 27)]
    sweeps = []
    for index, (code, temp) in enumerate(plan):
        predicted = centre + (CODE_CENTRE - code) * LSB_27C_V * (temp + 273.15) / 300.15
        sweeps.append((code, temp, predicted - SPAN_V, predicted + SPAN_V, f"{tag}_{index}.txt"))
    if sweeps:
        run(tag, _deck("cairn-vref core balance over temperature and code", sweeps))
    states = {(code, temp): balance(read_sweep(folder / f"{tag}_{index}.txt")) for index, (code, temp) in enumerate(plan)}
    states[(CODE_CENTRE, 27)] = wide
    return states
