# ----------------------------------------------------------------------------
# noise.py  Output noise of the whole reference at a Newton point of the corner
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner. The reference is first
settled by a transient from rest at the corner's temperature, at mid code. One
deck then finds its operating point by Newton's method from a nodeset of that
state and runs one noise analysis from the output to the supply source, with
nothing else in it that solves a point. The output density is written by
wrdata (noise.txt, kept for plots) and every device's contribution by write
(a binary raw file of the noise1 plot, read here and then replaced by the
smaller noise_devices.txt).

The densities are integrated here, not by ngspice: ngspice 45 sums the r3_cmc
(OSDI) resistors' contributions wrongly in its noise2 plot (a device's total
there reads the input-referred value of one of its sources). Its noise1
curves, which are read here, add up to the output density.

Every rppd and rhigh instance must make noise at the output. An instance whose
two ends the netlist puts on one net (the extraction's dummies, both ends on
vss) makes none by construction, and is counted apart as shorted. So are the
supply monitor's resistors, counted apart as isolated: in the Newton decks'
top cell the monitor's outputs sit on nets of their own, so its noise has no
path to the output. The noise vectors of both kinds must still be there."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import (
    ROOT, TOP_CELL, TOP_INSTANCE, TOP_PORTS, netlist, newton_deck, run_at_point, settled, subcircuits,
)
from cairn_vref.trimsearch import CODE_CENTRE
from cairn_vref.waveform import read_wrdata

# ---- Analysis -------------------------------------------------------------------
POINTS_PER_DECADE = 20     # the trapezoid in log frequency is exact on 1/f noise and 0.06 % high in rms on white
START_HZ = 0.05            # below the 0.1 Hz band edge, so that edge lies inside the data
STOP_HZ = 1e6
MIN_POINTS_PER_DECADE = 10  # an integration over sparser data fails

# ---- Figures ----------------------------------------------------------------------
SPOT_HZ = 1e3
LOW_BAND_HZ = (0.1, 10.0)
WIDE_BAND_HZ = (10.0, 100e3)
PEAK_FACTOR = 6.6          # peak-to-peak taken as 6.6 times rms (0.1 % of the time outside, Gaussian)
TOP = 5

# ---- Files -------------------------------------------------------------------------
CURVE_FILE = "noise.txt"
RAW_FILE = "noise_devices.raw"
DEVICES_FILE = "noise_devices.txt"

# The device totals must add up to the output density within this share of its power.
SUM_TOLERANCE = 1e-3

# The r3_cmc instance inside each of the kit's poly resistor subcircuits (resistors_mod.lib).
POLY_DEVICE = {"rppd": "n{path}.nr1", "rhigh": "n{path}.nr1"}



# ----------------------------------------------------------------------------
# Densities and their integrals
# ----------------------------------------------------------------------------

def _frequencies(f, what):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise MeasurementError(f"{what} holds {f.size} frequencies, at least 2 are needed")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasurementError(f"{what} holds a frequency that is not positive and finite")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError(f"{what}: the frequencies do not increase")
    return f


def _densities(values, f, what):
    values = np.asarray(values, dtype=float)
    if values.shape != f.shape:
        raise MeasurementError(f"{what} has {values.size} values for {f.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} has a non-finite value at {f[~np.isfinite(values)][0]:g} Hz")
    if np.any(values < 0):
        raise MeasurementError(f"{what} is negative at {f[values < 0][0]:g} Hz")
    return values


def read_density(path):
    """Frequencies and output density (V/rtHz) of a wrdata file of the noise1 plot."""
    record = read_wrdata(path, ["onoise_spectrum"])
    if "frequency" not in record:
        raise MeasurementError(f"{path} is not a noise record: its scale is not frequency")
    f = _frequencies(record["frequency"], str(path))
    return f, _densities(record["onoise_spectrum"], f, f"onoise_spectrum of {path}")


def _at(f, values, at_hz):
    """values at at_hz, on log-log axes between its neighbours, or linearly in log f next to a zero."""
    if not f[0] <= at_hz <= f[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the record ({f[0]:g} to {f[-1]:g} Hz)")
    k = min(int(np.searchsorted(f, at_hz, side="right")), f.size - 1)
    low, high = values[k - 1], values[k]
    share = math.log(at_hz / f[k - 1]) / math.log(f[k] / f[k - 1])
    if low > 0 and high > 0:
        return float(math.exp(math.log(low) + share * math.log(high / low)))
    return float(low + share * (high - low))


def density_at(f, density, at_hz):
    """The density at at_hz, interpolated on log-log axes between its neighbours. Zero fails."""
    f = _frequencies(f, "the record")
    value = _at(f, _densities(density, f, "the density"), at_hz)
    if not value > 0:
        raise MeasurementError(f"the density is zero at {at_hz:g} Hz")
    return value


def band_power(f, power, low_hz, high_hz):
    """Integral of a power density (V^2/Hz) from low_hz to high_hz, in V^2.

    The trapezoid runs over ln f on power * f, which is exact for 1/f noise; the
    band edges are interpolated linearly in ln f. The band must lie inside the
    record, with at least MIN_POINTS_PER_DECADE points a decade in it. A zero
    result is returned as it is, for one device's share; band_rms fails on it.
    """
    f = _frequencies(f, "the record")
    power = _densities(power, f, "the power density")
    if not 0 < low_hz < high_hz:
        raise MeasurementError(f"the band {low_hz:g} to {high_hz:g} Hz is empty")
    if low_hz < f[0] or high_hz > f[-1]:
        raise MeasurementError(f"the band {low_hz:g} to {high_hz:g} Hz reaches outside the record "
                               f"({f[0]:g} to {f[-1]:g} Hz)")
    u = np.log(f)
    inner = (f > low_hz) & (f < high_hz)
    steps = np.diff(np.concatenate(([math.log(low_hz)], u[inner], [math.log(high_hz)])))
    if steps.max() > math.log(10) / MIN_POINTS_PER_DECADE * (1 + 1e-9):
        raise MeasurementError(f"the record has fewer than {MIN_POINTS_PER_DECADE} points a decade "
                               f"between {low_hz:g} and {high_hz:g} Hz")
    g = power * f
    edges = np.interp([math.log(low_hz), math.log(high_hz)], u, g)
    uu = np.concatenate(([math.log(low_hz)], u[inner], [math.log(high_hz)]))
    gg = np.concatenate(([edges[0]], g[inner], [edges[1]]))
    return float(np.sum(np.diff(uu) * (gg[1:] + gg[:-1]) / 2))


def band_rms(f, density, low_hz, high_hz):
    """Rms noise in V from low_hz to high_hz of a density in V/rtHz. A zero result fails."""
    f = _frequencies(f, "the record")
    density = _densities(density, f, "the density")
    power = band_power(f, density ** 2, low_hz, high_hz)
    if not power > 0:
        raise MeasurementError(f"the noise from {low_hz:g} to {high_hz:g} Hz is zero")
    return math.sqrt(power)


# ----------------------------------------------------------------------------
# Device contributions
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and table (points x variables) of a real binary raw file that ngspice wrote."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read raw file {path}: {error.strerror}") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasurementError(f"raw file {path} holds no binary section")
    fields, names, listing = {}, [], False
    for line in blob[:mark].decode("utf-8", "replace").split("\n"):
        if listing and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or parts[1] != str(len(names)):
                raise MeasurementError(f"raw file {path}: variable line {line.strip()!r} is out of order")
            names.append(parts[2])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
            listing = key.strip().lower() == "variables"
    if "real" not in fields.get("flags", "").split():
        raise MeasurementError(f"raw file {path} is not a real plot (flags {fields.get('flags')!r})")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"raw file {path} does not give its variable and point counts") from None
    if count != len(names) or count < 2:
        raise MeasurementError(f"raw file {path} lists {len(names)} variables, its header says {count}")
    data = blob[mark + len(b"Binary:\n"):]
    if points < 2 or len(data) != 8 * count * points:
        raise MeasurementError(f"raw file {path} holds {len(data)} bytes of data, "
                               f"{count} variables at {points} points need {8 * count * points}")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count).copy()
    return names, table


def device_densities(names, table):
    """Frequencies, output density and each device's total density from the noise1 plot.

    A vector onoise_D is a device's total unless it begins with another such
    name and an underscore, which makes it one of that device's sources (those
    are not read, and some repeat). The totals must add up to the output.
    """
    if not names or names[0] != "frequency":
        raise MeasurementError("the noise plot's scale is not frequency")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    if "onoise_spectrum" not in columns:
        raise MeasurementError("the noise plot holds no onoise_spectrum")
    f = _frequencies(table[:, 0], "the noise plot")
    total = _densities(table[:, columns["onoise_spectrum"][0]], f, "onoise_spectrum")
    candidates = {name[len("onoise_"):] for name in columns
                  if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in sorted(candidates):
        if any(name[:k] in candidates for k, letter in enumerate(name) if letter == "_"):
            continue
        indices = columns["onoise_" + name]
        if len(indices) > 1:
            raise MeasurementError(f"the noise plot repeats the device total onoise_{name}")
        devices[name] = _densities(table[:, indices[0]], f, f"onoise_{name}")
    if not devices:
        raise MeasurementError("the noise plot holds no device contributions; give noise its points per summary")
    summed = np.sum([density ** 2 for density in devices.values()], axis=0)
    error = np.abs(summed - total ** 2) / np.maximum(total ** 2, np.finfo(float).tiny)
    if error.max() > SUM_TOLERANCE:
        k = int(np.argmax(error))
        raise MeasurementError(f"the devices' noise adds up to {math.sqrt(summed[k]):.4g} V/rtHz at {f[k]:g} Hz, "
                               f"the output reads {total[k]:.4g}")
    return f, total, devices


def instance_of(device):
    """The netlist instance that holds an ngspice device: n.xdut.xcore.x5.nr1 is in xdut.xcore.x5."""
    parts = device.split(".")
    return device if len(parts) < 3 else ".".join(parts[1:-1])


def kit_instances(text, cell=TOP_CELL, prefix=TOP_INSTANCE, ports=TOP_PORTS):
    """Every instance below prefix of a subcircuit that text does not define (the kit's devices).

    Returns {path: (model, nets)}, with the nets by hierarchical name and ground as 0.
    """
    cells = subcircuits(text)
    found = {}

    def walk(name, path, outside):
        if name not in cells:
            raise MeasurementError(f"subcircuit {name} is not in the netlist")
        formal, cards = cells[name]
        if len(formal) != len(outside):
            raise MeasurementError(f"{path} has {len(outside)} nets, subcircuit {name} has {len(formal)} ports")
        mapping = dict(zip(formal, outside))
        for card in cards:
            words = [word for word in card.split() if "=" not in word]
            if card.startswith(".") or words[0][0] != "x":
                continue
            nets = [mapping.get(net, f"{path}.{net}") for net in words[1:-1]]
            nets = ["0" if net == "0" or net.endswith(".0") else net for net in nets]
            instance, model = f"{path}.{words[0]}", words[-1]
            if model in cells:
                walk(model, instance, nets)
            else:
                found[instance] = (model, tuple(nets))

    walk(cell, prefix, list(ports))
    return found


# The supply monitor's instance path; see the module's text.
ISOLATED_PREFIX = f"{TOP_INSTANCE}.xmon."


def poly_resistors(instances):
    """The rppd and rhigh instances, as {ngspice device: (path, model, shorted, isolated)}."""
    found = {}
    for path, (model, nets) in instances.items():
        if model in POLY_DEVICE:
            found[POLY_DEVICE[model].format(path="." + path)] = (path, model, nets[0] == nets[1],
                                                                   path.startswith(ISOLATED_PREFIX))
    return found


def check_poly(resistors, f, devices):
    """Counts of poly resistors: all, shorted, isolated, and those of the rest that make noise.

    Fails when a resistor's noise is missing, or zero over the whole analysis
    while its two ends are on different nets outside the supply monitor.
    """
    if not resistors:
        raise MeasurementError("the netlist holds no poly resistor")
    missing = sorted(device for device in resistors if device not in devices)
    if missing:
        raise MeasurementError(f"{len(missing)} poly resistors have no noise vector, first {missing[0]}")
    checked = [device for device, (_, _, short, isolated) in resistors.items() if not (short or isolated)]
    isolated = [device for device, (_, _, short, isolated) in resistors.items() if isolated and not short]
    noisy = [device for device in checked if band_power(f, devices[device] ** 2, f[0], f[-1]) > 0]
    if len(noisy) < len(checked):
        silent = sorted(set(checked) - set(noisy))
        raise MeasurementError(f"{len(silent)} of {len(checked)} poly resistors make no noise: {', '.join(silent[:5])}")
    return {"poly_resistors": len(resistors), "poly_shorted": len(resistors) - len(checked) - len(isolated),
            "poly_isolated": len(isolated), "poly_checked": len(checked), "poly_noisy": len(noisy),
            "poly_silent": len(checked) - len(noisy)}


def shares(f, total, parts, low_hz, high_hz=None):
    """Each part's share of the output noise power, largest first.

    With high_hz the shares are of the band from low_hz to high_hz, otherwise
    of the density at low_hz (interpolated on log-log axes).
    """
    if high_hz is None:
        whole = _at(f, total ** 2, low_hz)
        found = {name: _at(f, density ** 2, low_hz) for name, density in parts.items()}
    else:
        whole = band_power(f, total ** 2, low_hz, high_hz)
        found = {name: band_power(f, density ** 2, low_hz, high_hz) for name, density in parts.items()}
    if not whole > 0:
        raise MeasurementError("the output makes no noise there")
    return sorted(((name, float(power / whole)) for name, power in found.items()), key=lambda item: -item[1])


def strings(instances):
    """The poly resistors joined in series, as {path: (model, end nets)} of the string each is in.

    Two resistors of one model are in series where a net inside the cells
    reaches their ends and no other device's pin. A lone resistor is a string
    of its own.
    """
    pins = {}
    for path, (model, nets) in instances.items():
        for pin, net in enumerate(nets):
            pins.setdefault(net, []).append((path, pin))
    parent = {path: path for path, (model, _) in instances.items() if model in POLY_DEVICE}

    def root(path):
        while parent[path] != path:
            parent[path] = parent[parent[path]]
            path = parent[path]
        return path

    for net, touching in pins.items():
        if "." not in net or len(touching) != 2:
            continue
        (one, pin_one), (two, pin_two) = touching
        if one != two and one in parent and two in parent and pin_one < 2 and pin_two < 2 \
                and instances[one][0] == instances[two][0]:
            parent[root(one)] = root(two)
    ends = {}
    for path in parent:
        for net in instances[path][1][:2]:
            ends.setdefault(root(path), {}).setdefault(net, 0)
            ends[root(path)][net] += 1
    found = {}
    for path in parent:
        outer = tuple(sorted(net for net, count in ends[root(path)].items() if count == 1))
        found[path] = (instances[path][0], outer or instances[path][1][:2])   # a shorted dummy has no ends
    return found


def groups(devices, instances):
    """The devices' densities summed by instance, and by model and nets.

    An extracted core names its devices X0, X1 and so on, so instances of one
    model on the same nets (the 256 units of Q1) are one group, named by them,
    and so are the resistors of one string, named by its ends. Devices outside
    the walked cells (the bench's own resistors) are their own group.
    """
    series = strings(instances)
    by_instance, by_group, counts = {}, {}, {}
    for device, density in devices.items():
        instance = instance_of(device)
        by_instance[instance] = by_instance.get(instance, 0) + density ** 2
    for instance, power in by_instance.items():
        if instance in instances:
            model, nets = series.get(instance, instances[instance])
            block = instance.split(".")[1] if instance.count(".") > 1 else instance
            label = f"{block} {model} ({' '.join(net.rsplit('.', 1)[-1] for net in nets)})"
        else:
            label = instance
        by_group[label] = by_group.get(label, 0) + power
        counts[label] = counts.get(label, 0) + 1
    named = {instance: np.sqrt(power) for instance, power in by_instance.items()}
    grouped = {f"{label} x{counts[label]}": np.sqrt(power) for label, power in by_group.items()}
    return named, grouped


def write_devices(path, f, total, named):
    """Each instance's share at SPOT_HZ and in LOW_BAND_HZ, for a later look at the run."""
    spot = dict(shares(f, total, named, SPOT_HZ))
    low = dict(shares(f, total, named, *LOW_BAND_HZ))
    lines = [f"instance share_power_{SPOT_HZ:g}hz share_power_{LOW_BAND_HZ[0]:g}_{LOW_BAND_HZ[1]:g}hz"]
    lines += [f"{name} {spot[name]:.6g} {low[name]:.6g}" for name in sorted(named, key=lambda name: -low[name])]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def deck(state):
    return newton_deck(f"cairn-vref output noise at a Newton point, code {CODE_CENTRE}", state, [
        f"noise v(vref) vsupply dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1",
        "setplot noise1",
        f"wrdata {CURVE_FILE} onoise_spectrum",
        f"write {RAW_FILE}"])


def figures_of(folder, instances):
    """Figures, poly resistor counts and the top contributors of a finished noise run."""
    f, density = read_density(folder / CURVE_FILE)
    names, table = read_raw(folder / RAW_FILE)
    g, total, devices = device_densities(names, table)
    if g.size != f.size or not np.allclose(g, f, rtol=1e-6, atol=0) or not np.allclose(total, density, rtol=1e-6, atol=0):
        raise MeasurementError(f"{CURVE_FILE} and {RAW_FILE} hold different curves")
    low = band_rms(f, density, *LOW_BAND_HZ)
    figures = {
        "density_1k_nv":    density_at(f, density, SPOT_HZ) * 1e9,
        "rms_0p1_10_uv":    low * 1e6,
        "pp_0p1_10_uv":     PEAK_FACTOR * low * 1e6,
        "rms_10_100k_uv":   band_rms(f, density, *WIDE_BAND_HZ) * 1e6,
    }
    figures.update(check_poly(poly_resistors(instances), f, devices))
    named, grouped = groups(devices, instances)
    write_devices(folder / DEVICES_FILE, f, total, named)
    tops = {
        f"instances at {SPOT_HZ:g} Hz": shares(f, total, named, SPOT_HZ)[:TOP],
        f"instances from {LOW_BAND_HZ[0]:g} to {LOW_BAND_HZ[1]:g} Hz": shares(f, total, named, *LOW_BAND_HZ)[:TOP],
        f"groups at {SPOT_HZ:g} Hz": shares(f, total, grouped, SPOT_HZ)[:TOP],
        f"groups from {LOW_BAND_HZ[0]:g} to {LOW_BAND_HZ[1]:g} Hz": shares(f, total, grouped, *LOW_BAND_HZ)[:TOP],
    }
    return figures, tops


def main():
    state = settled(None, CODE_CENTRE, "settle")
    run_at_point("noise", deck(state), state)
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = (ROOT / "circuits" / f"{TOP_CELL}.spice").read_text()
    figures, tops = figures_of(folder, kit_instances(netlist() + "\n" + top))
    (folder / RAW_FILE).unlink()    # about 20 MB; noise_devices.txt keeps each instance's share
    figures["vref_v"] = state["vref"]
    return figures, tops


if __name__ == "__main__":
    try:
        figures, tops = main()
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"peak-to-peak taken as {PEAK_FACTOR:g} times rms")
    for title, top in tops.items():
        print(f"largest shares of the output noise power, {title}:")
        for name, share in top:
            print(f"    {100 * share:6.2f} %  {name}")
