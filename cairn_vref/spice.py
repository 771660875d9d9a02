# ----------------------------------------------------------------------------
# spice.py  Settled states and Newton points for command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from cairn_vref.measure import MeasurementError
from cairn_vref.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 600

# ---- Settled transient ----------------------------------------------------------
# The supply ramps up as in the output bench and the figures are averaged over
# the last window. The run starts from rest (uic), since every source is at 0 V
# at the start.
RAMP_S = 10e-6
STOP_S = 100e-6
START_STEP_S = 0.25e-6     # step limit; at 0.5 us a mismatch sample stopped in start-up
MOVE_STEP_S = 0.5e-6       # step limit of a run that starts from a settled state
WINDOW_S = 20e-6
STEADY_V = 50e-6           # the output may move by no more than this in the window

# The line step of settled_line: the supply moves to the corner's in 5 us and
# the output settles again.
LINE_EDGE_S = 5e-6
LINE_SETTLE_S = 60e-6

# A state at another temperature starts from a settled state at the supply, with
# every net set by an initial condition, and settles within this time.
MOVE_STOP_S = 60e-6
MOVE_WINDOW_S = 10e-6

# The top cell as the benches place it. Every net of it and of the project's own
# cells below it makes up a settled state; the nodes inside the kit's device
# models do not, because nodesets on them slowed Newton's method down to minutes
# of source stepping.
TOP_CELL = "cairn_vref"
# The reference in its on state without the supply monitor (benches/newton_top.inc),
# for runs that judge VREF alone.
ON_CELL = "cairn_vref_on"
TOP_INSTANCE = "xdut"
TOP_PORTS = ("vdd", "0", "vref", "trim4", "trim3", "trim2", "trim1", "trim0", "pd", "ready")

# The ports that the benches drive from sources are not part of a state. The
# nets that the extraction leaves unnamed (the inner joints of the core's
# resistor strings) are kept out of the nodesets: with them, Newton's method at
# typical took twice as long and ran past two minutes in some runs.
DRIVEN = set(TOP_PORTS) - {"vref", "ready"}
UNNAMED = re.compile(r"\.net_\d")

# ---- Newton points ---------------------------------------------------------------
# Gmin stepping from the nodeset converges in seconds, where the default of no
# gmin steps fell through to source stepping. A tighter reltol than the sign-off
# options' 1e-4 made the first point fail in some mismatch samples.
NEWTON_OPTIONS = ".option itl1=50 gminsteps=10"
SAME_STATE_V = 100e-6      # a Newton point must land this close to the settled output
TRIM_RANGE_V = 60e-3       # a state at another temperature must stay this close to the target

FAILURES = re.compile(r"(?mi)^.*(?:error|aborted|singular matrix.*failed|timestep too small|simulation\(s\) aborted).*$")
FALLBACK = re.compile(r"(?i)transient op")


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


def header(temp_c=None):
    """The run's header, with its .temp line moved to temp_c where given."""
    text = _read("SIGNOFF_HEADER")
    if not re.search(r"(?m)^\.temp\s", text):
        raise MeasurementError("SIGNOFF_HEADER holds no .temp line")
    if temp_c is not None:
        text = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp_c:g}", text)
    return text


def netlist():
    return _read("SIGNOFF_NETLIST")


def node_key(node):
    return re.sub(r"\W", "_", node)


# ---- Nodes of the circuit --------------------------------------------------------

def _cards(text):
    """The netlist's lines with continuations joined, comments and $ remarks dropped."""
    cards = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def subcircuits(text):
    """Each .subckt of a netlist as (ports, cards), by lower-case name."""
    found, name = {}, None
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasurementError(f"subcircuit {name} has no .ends before {words[1]}")
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if name is None:
                raise MeasurementError(".ends without a .subckt")
            name = None
        elif name is not None:
            found[name][1].append(card.lower())
    if name is not None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return found


def _nets(card):
    """The instance name, nets and model of one element card."""
    words = [word for word in card.split() if "=" not in word]
    kind = words[0][0]
    if kind == "x":
        return words[0], words[1:-1], words[-1]
    if kind in "rclvi":
        return words[0], words[1:3], None
    raise MeasurementError(f"no rule for the nets of element {words[0]}")


def circuit_nodes(text, cell=TOP_CELL, prefix=TOP_INSTANCE, ports=TOP_PORTS):
    """Every node of one instance of cell and of the project's cells below it, by hierarchical name.

    Nodes inside subcircuits that the text does not define (the kit's devices) are left out.
    """
    cells = subcircuits(text)
    found = {port for port in ports if port != "0"}

    def walk(name, path, outside):
        if name not in cells:
            raise MeasurementError(f"subcircuit {name} is not in the netlist")
        formal, cards = cells[name]
        if len(formal) != len(outside):
            raise MeasurementError(f"{path} has {len(outside)} nets, subcircuit {name} has {len(formal)} ports")
        mapping = dict(zip(formal, outside))
        for card in cards:
            if card.startswith("."):
                continue
            instance, nets, model = _nets(card)
            names = [mapping.get(net, f"{path}.{net}") for net in nets]
            found.update(net for net in names if net != "0" and not net.endswith(".0"))
            if model in cells:
                walk(model, f"{path}.{instance}", names)

    walk(cell, prefix, list(ports))
    return sorted(found)


def run(tag, text):
    """Runs one deck in the run folder and returns ngspice's output.

    Any error line, a non-zero exit or a time-out fails the run. Nothing is retried.
    """
    folder = Path(_environment("SIGNOFF_DIR"))
    path = folder / f"{tag}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {TIMEOUT_S} s on {path}") from None
    output = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(output)
    errors = FAILURES.findall(output)
    if done.returncode or errors:
        raise MeasurementError(f"ngspice failed on {path}: exit {done.returncode}, {errors[:2]}")
    return output


def measures(output, names):
    """Values printed as 'name = number' for every one of names."""
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no value for {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise MeasurementError(f"a measure is not a number: { {name: found[name] for name in names} }") from None


# ----------------------------------------------------------------------------
# Settled transient
# ----------------------------------------------------------------------------

def _top_file(cell):
    return ROOT / "circuits" / f"{TOP_CELL}.spice" if cell == TOP_CELL else ROOT / "benches" / "newton_top.inc"


def _state(tag, title, temp_c, code, supply, trim, initial, stop, window, start_mode, max_step, options="", extra=(),
           pins="pd_low.inc", cell=TOP_CELL):
    """Runs one transient of the whole reference and returns its settled state.

    extra holds (name, .meas line) pairs whose values come back under 'extra'.
    cell is the top cell: TOP_CELL, or ON_CELL for a run that judges VREF alone.
    """
    start = stop - window
    top = _top_file(cell).read_text()
    every = [node for node in circuit_nodes(netlist() + "\n" + top, cell=cell) if node not in DRIVEN]
    saves = " ".join([f"v({node})" for node in every] + ["i(vsupply)"])
    lines = "\n".join(f".meas tran node_{node_key(node)} avg v({node}) from={start:g} to={stop:g}"
                      for node in every)
    text = f"""{title}
{header(temp_c)}
{options}
{netlist()}
.include {_top_file(cell)}
.include {ROOT}/benches/{trim}
.include {ROOT}/benches/{pins}
.param code = {code}

vsupply vdd 0 dc {{vdd}} {supply}
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready {cell}
cload vref 0 5p

{initial}
.save {saves}
.tran 0.5u {stop:g} 0 {max_step:g} {start_mode}
{lines}
.meas tran spread pp v(vref) from={start:g} to={stop:g}
{chr(10).join(line for _, line in extra)}
.end
"""
    names = [f"node_{node_key(node)}" for node in every]
    values = measures(run(tag, text), names + ["spread"] + [name for name, _ in extra])
    if values["spread"] > STEADY_V:
        raise MeasurementError(f"{tag}: the output still moves by {values['spread'] * 1e3:.3g} mV at the end of the run")
    nodes = {node: values[f"node_{node_key(node)}"] for node in every}
    return {"vref": nodes["vref"], "nodes": nodes, "extra": {name: values[name] for name, _ in extra}}


def settled(temp_c, code, tag, cell=TOP_CELL):
    """Settled output and every node at one temperature (None: the corner's) and code, in volts.

    The supply ramps up from rest. Returns a dict with 'vref' and 'nodes'.
    """
    where = "the corner's temperature" if temp_c is None else f"{temp_c:g} C"
    return _state(tag, f"cairn-vref settled output at {where}, code {code}", temp_c, code,
                  f"pwl(0 0 {RAMP_S:g} {{vdd}})", "trim_edges.inc", "", STOP_S, WINDOW_S, "uic", START_STEP_S,
                  cell=cell)


def settled_line(temp_c, code, tag, other_vdd):
    """As settled, but the supply first settles at other_vdd and then steps to the corner's.

    The extra figures are the output at other_vdd (vref_other) and the supply
    current in the final window (idd, in amperes).
    """
    first = STOP_S
    step_end = first + LINE_EDGE_S
    stop = step_end + LINE_SETTLE_S
    supply = f"pwl(0 0 {RAMP_S:g} {other_vdd:g} {first:g} {other_vdd:g} {step_end:g} {{vdd}})"
    extra = [("vref_other", f".meas tran vref_other avg v(vref) from={first - WINDOW_S:g} to={first:g}"),
             ("spread_other", f".meas tran spread_other pp v(vref) from={first - WINDOW_S:g} to={first:g}"),
             ("idd", f".meas tran idd avg par('-i(vsupply)') from={stop - WINDOW_S:g} to={stop:g}")]
    state = _state(tag, f"cairn-vref settled output and line step at {temp_c:g} C, code {code}", temp_c, code,
                   supply, "trim_edges.inc", "", stop, WINDOW_S, "uic", START_STEP_S, extra=extra)
    if state["extra"]["spread_other"] > STEADY_V:
        raise MeasurementError(f"{tag}: the output still moves by {state['extra']['spread_other'] * 1e3:.3g} mV "
                               f"at the end of the {other_vdd:g} V window")
    return state


def powered_down(tag):
    """Supply current in amperes with PD held high from the start, at mid code and the corner's temperature."""
    extra = [("idd_pd", f".meas tran idd_pd avg par('-i(vsupply)') from={STOP_S - WINDOW_S:g} to={STOP_S:g}")]
    state = _state(tag, "cairn-vref held in power-down", None, 16, f"pwl(0 0 {RAMP_S:g} {{vdd}})", "trim_edges.inc",
                   "", STOP_S, WINDOW_S, "uic", START_STEP_S, extra=extra, pins="pd_high.inc")
    return state["extra"]["idd_pd"]


def moved(state, temp_c, code, tag, target, cell=TOP_CELL):
    """The settled state of the same code at temp_c, reached from state.

    Every net starts at its value in state and the supply is up from the start,
    so the run never passes through start-up at the new temperature. The
    initial conditions hold the nets while ngspice solves the inner nodes of the
    devices, and the transient then releases them. Started with uic instead,
    those inner nodes began at 0 V and 8 of 14 mismatch samples stopped with
    "timestep too small". Above 27 C that first point needed two minutes of
    source stepping with the sign-off options alone, and gmin stepping finds it
    in seconds. A state that ends outside the trim range has left the working
    state and fails.
    """
    initial = "\n".join(f".ic v({node})={volts:.9g}" for node, volts in state["nodes"].items())
    new = _state(tag, f"cairn-vref output at {temp_c:g} C from a settled state, code {code}", temp_c, code,
                 "", "trim_static.inc", initial, MOVE_STOP_S, MOVE_WINDOW_S, "", MOVE_STEP_S, NEWTON_OPTIONS, cell=cell)
    if abs(new["vref"] - target) > TRIM_RANGE_V:
        raise MeasurementError(f"{tag}: the output reads {new['vref']:.4f} V at {temp_c:g} C, "
                               "outside the trim range, so the run left the working state")
    return new


# ----------------------------------------------------------------------------
# Temperature sweep
# ----------------------------------------------------------------------------
# One DC sweep from -40 to 125 C in 11 C steps replaces a settled run at each
# temperature, at a tenth of the time. The sweep must start cold: from the
# nodesets of a settled state, Newton's method converges directly at -40 C,
# while at 27 C and above it needed source stepping (about 45 s at typical),
# and each later point starts from the one before. A 5 C step failed its first
# point at typical and fell back to source stepping, where 11 C steps ran
# through. At the sign-off options' reltol the points agree with those of
# reltol = 1e-6 within about 10 uV; a tighter reltol is not used because the
# first point then needs source stepping.
SWEEP_START_C = -40
SWEEP_STOP_C = 125
SWEEP_STEP_C = 11
SWEEP_TEMPS_C = tuple(SWEEP_START_C + SWEEP_STEP_C * index
                      for index in range((SWEEP_STOP_C - SWEEP_START_C) // SWEEP_STEP_C + 1))
SWEEP_DECK = ROOT / "benches" / "temperature_sweep.sp"

# Over 30 mismatch samples at typical and at the three corners the second
# difference of a sweep's output over three neighbouring points stayed within
# 87 uV. A sweep that lands on another solution of the circuit, as one from
# 27 C did by 15 mV in one step and by 0.9 mV with 1 C steps (design notes,
# section 19), bends far more, and fails.
SWEEP_BEND_V = 0.3e-3


def read_sweep(path, temps_c):
    """The output at each of temps_c from a sweep's wrdata record, in volts."""
    record = read_wrdata(path, ["v(vref)"])
    temps = record["scale"]
    if "temp-sweep" not in record:
        raise MeasurementError(f"{path} is not a temperature sweep")
    if len(temps) != len(temps_c):
        raise MeasurementError(f"{path} holds {len(temps)} rows for {len(temps_c)} temperatures")
    for temp, expected in zip(temps, temps_c):
        if abs(temp - expected) > 1e-6:
            raise MeasurementError(f"{path} holds {temp:g} C where the sweep has {expected:g} C")
    return [float(volts) for volts in record["v(vref)"]]


def check_sweep(tag, volts, start, anchor, target):
    """Fails a sweep over SWEEP_TEMPS_C that left the working state.

    start is the settled output at the sweep's first temperature and anchor the
    temperature and settled output of another point inside it. The sweep must
    start within SAME_STATE_V of start, pass as close to anchor, stay inside
    the trim range and bend by no more than SWEEP_BEND_V.
    """
    if abs(volts[0] - start) > SAME_STATE_V:
        raise MeasurementError(f"{tag}: the sweep starts at {volts[0]:.6f} V against {start:.6f} V settled")
    outside = [temp for temp, value in zip(SWEEP_TEMPS_C, volts) if abs(value - target) > TRIM_RANGE_V]
    if outside:
        raise MeasurementError(f"{tag}: the output leaves the trim range at {outside[0]:g} C, "
                               "so the sweep left the working state")
    bends = np.abs(np.diff(volts, 2))
    if bends.max() > SWEEP_BEND_V:
        where = SWEEP_TEMPS_C[1 + int(np.argmax(bends))]
        raise MeasurementError(f"{tag}: the output bends by {bends.max() * 1e3:.3g} mV at {where:g} C, "
                               "so the sweep left the working state")
    temp_c, level = anchor
    between = float(np.interp(temp_c, SWEEP_TEMPS_C, volts))
    if abs(between - level) > SAME_STATE_V:
        raise MeasurementError(f"{tag}: the sweep reads {between:.6f} V at {temp_c:g} C against {level:.6f} V "
                               "settled, so it is not the same state")


def swept(state, temp_c, code, tag, target, cell=TOP_CELL):
    """Output of one code at every temperature of SWEEP_TEMPS_C, in volts.

    state is the code's state settled at temp_c inside the sweep. It is carried
    to SWEEP_START_C by a transient, the sweep starts from there, and
    check_sweep holds it to both settled states.
    """
    cold = moved(state, SWEEP_START_C, code, f"{tag}_start", target, cell=cell)
    fields = {
        "header":   header(SWEEP_START_C),
        "options":  NEWTON_OPTIONS,
        "netlist":  netlist(),
        "root":     str(ROOT),
        "top":      str(_top_file(cell)),
        "code":     code,
        "cell":     cell,
        "nodesets": nodesets(cold["nodes"]),
        "start":    f"{SWEEP_START_C:g}",
        "stop":     f"{SWEEP_STOP_C:g}",
        "step":     f"{SWEEP_STEP_C:g}",
        "record":   f"{tag}.txt",
    }
    try:
        text = SWEEP_DECK.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {SWEEP_DECK}: {error.strerror}") from None
    output = run(tag, Template(text).substitute(fields))
    check_newton(output, tag)
    volts = read_sweep(Path(_environment("SIGNOFF_DIR")) / f"{tag}.txt", SWEEP_TEMPS_C)
    check_sweep(tag, volts, cold["vref"], (temp_c, state["vref"]), target)
    return volts


# ----------------------------------------------------------------------------
# Newton points
# ----------------------------------------------------------------------------

def nodesets(nodes, rename=lambda node: node):
    return "\n".join(f".nodeset v({rename(node)})={volts:.9g}" for node, volts in nodes.items()
                     if not UNNAMED.search(node))


def check_newton(output, tag):
    """Fails a run whose operating point came from ngspice's transient method."""
    if FALLBACK.search(output):
        raise MeasurementError(f"{tag}: ngspice fell back to its transient method for the operating point, "
                               "whose small-signal response is not valid")


# The output at a Newton point, read from the follower's sink, whose drain is the
# base node and whose source is ground. Printed from the point itself, it shows
# that the point is the settled state and not another solution.
OUTPUT_AT_POINT = "@n.xdut.xamp.xmns.nsg13_hv_nmos[vds]"


def newton_deck(title, state, control):
    """The whole reference at mid code with the supply as the AC input, and one analysis.

    The top cell is the one of benches/newton_top.inc, whose reset lines sit at
    their on-state levels. Newton's method finds the operating point from a
    nodeset of state. control
    holds the lines of the .control block, which must run one analysis only,
    since each analysis solves its operating point again.
    """
    lines = "\n".join(control)
    return f"""{title}
{header()}
{NEWTON_OPTIONS}
{netlist()}
.include {ROOT}/benches/newton_top.inc
.include {ROOT}/benches/trim_static.inc
.include {ROOT}/benches/pd_low.inc
.param code = 16

* The supply's ac 1 is the input of an AC analysis and names that of a noise analysis.
vsupply vdd 0 dc {{vdd}} ac 1
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref_newton
cload vref 0 5p

{nodesets(state["nodes"])}

.control
set wr_singlescale
set wr_vecnames
{lines}
print {OUTPUT_AT_POINT}
.endc
.end
"""


def run_at_point(tag, text, state):
    """Runs a deck that prints OUTPUT_AT_POINT, and fails unless its point came from Newton's method at state."""
    output = run(tag, text)
    check_newton(output, tag)
    volts = measures(output.replace(OUTPUT_AT_POINT, "vref"), ["vref"])["vref"]
    if abs(volts - state["vref"]) > SAME_STATE_V:
        raise MeasurementError(f"{tag}: the Newton point reads {volts:.6f} V against {state['vref']:.6f} V settled, "
                               "so it is not the same state")
    return output
