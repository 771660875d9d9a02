# ----------------------------------------------------------------------------
# spice.py  Settled outputs of the whole reference for command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from cairn_vref.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 600

# The supply ramps up as in the output bench and the figures are averaged over
# the last window. A transient is used because the kit's poly resistor models
# make a plain operating point of the whole reference take up to minutes. The run
# starts from rest (uic), since every source is at 0 V at the start.
RAMP_S = 10e-6
STOP_S = 150e-6
WINDOW_S = 20e-6
STEADY_V = 50e-6           # the output may move by no more than this in the window

PROBES = {
    "vref":  "v(vref)",
    "icorr": "@n.xdut.xcore.xrfb.nr1[ibody]",
}


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def _read(name):
    path = Path(_environment(name))
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {name} ({path}): {error.strerror}") from None


def deck(temp_c, code, title):
    """A deck of the top cell at one temperature and trim code, at the corner's supply."""
    header = _read("SIGNOFF_HEADER")
    if not re.search(r"(?m)^\.temp\s", header):
        raise MeasurementError("SIGNOFF_HEADER holds no .temp line")
    header = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp_c:g}", header)
    netlist = _read("SIGNOFF_NETLIST")
    start = STOP_S - WINDOW_S
    saves = " ".join(PROBES.values())
    measures = "\n".join(f".meas tran probe_{name} avg {expression} from={start:g} to={STOP_S:g}"
                         for name, expression in PROBES.items())
    return f"""{title}
{header}
{netlist}
.include {ROOT}/circuits/cairn_vref.spice
.include {ROOT}/benches/trim_edges.inc
.param code = {code}

vsupply vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cairn_vref
cload vref 0 5p

.save {saves}
.tran 0.5u {STOP_S:g} 0 0.5u uic
{measures}
.meas tran probe_spread pp v(vref) from={start:g} to={STOP_S:g}
.end
"""


def settled(temp_c, code, tag):
    """Settled probe values at one temperature and code, each in volts or amperes."""
    folder = Path(_environment("SIGNOFF_DIR"))
    path = folder / f"{tag}.sp"
    path.write_text(deck(temp_c, code, f"cairn-vref settled output at {temp_c:g} C, code {code}"))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {TIMEOUT_S} s on {path}") from None
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^probe_(\w+)\s*=\s*(\S+)", done.stdout))
    errors = re.findall(r"(?mi)^.*(?:error|aborted|singular matrix.*failed|timestep too small).*$", done.stdout + done.stderr)
    if done.returncode or errors or set(found) != {*PROBES, "spread"}:
        missing = sorted({*PROBES, "spread"} - set(found))
        raise MeasurementError(f"ngspice failed on {path}: exit {done.returncode}, "
                               f"missing {missing}, {errors[:2]}")
    try:
        values = {name: float(value) for name, value in found.items()}
    except ValueError:
        raise MeasurementError(f"{path}: a probe is not a number: {found}") from None
    if values.pop("spread") > STEADY_V:
        raise MeasurementError(f"{path}: the output is not settled at the end of the run")
    return values
