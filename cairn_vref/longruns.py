# ----------------------------------------------------------------------------
# longruns.py  Records too long for CI: sigma and model draws
# ----------------------------------------------------------------------------
"""Run by make sigma, make monitor_spread, make tempco_groups and make draws,
never by signoff.

groups reads the tempco bench's mismatch samples with every device varied and
with each device group alone (make tempco_groups) and apportions the spread of
the trimmed residual slope among the groups and the trim's quantisation.

monitor reads the supply monitor's trip and release levels and hysteresis of
every mismatch sample of a monitor bench run and gives their mean, sigma with a
95 % interval, and the worst sample. sigma reads the untrimmed output of every mismatch sample of an output bench run
and gives its sigma with a 95 % interval. draws fits each transistor sample of a
tempco bench run (the population of make tempco_groups) with the model's two
mismatch terms (the pair's ratio, which adds a PTAT part to delta VBE, and vos,
a constant part), after taking off the nominal part's shape (its curve on
transistors less the model's), draws 1000 pairs from their spread, trims every
draw at 27 C with the model, runs it from -40 to 125 C in ngspice and adds the
shape back, and compares the percentiles of the draws' tempco with the
samples'."""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.stats import chi2

from cairn_vref import fit
from cairn_vref.blocks import pins as trim_pins
from cairn_vref.groups import GROUPS
from cairn_vref.measure import MeasurementError, box_tempco_ppm
from cairn_vref.spice import run
from cairn_vref.target import vref_target
from cairn_vref.tempco import CURVE_FILE, TEMPS_C, read_curve
from cairn_vref.trimsearch import CODE_CENTRE, CODE_MAX, CODE_MIN, TRIM_TEMP_C

SAMPLE_FOLDER = re.compile(r"^typical_sample_(\d+)$")
MONITOR_FOLDER = re.compile(r"^slow_cold_sample_(\d+)$")
MONITOR_FIGURES = ("trip_v", "release_v", "hysteresis_mv")
DRAWS = 1000
DRAW_SEED = 1
CONFIDENCE = 0.95
LOGIC_HIGH = 1.2
PRINT_GROUP = 50


def _samples(folder, pattern=SAMPLE_FOLDER):
    """Sample folders of one bench run, by sample number."""
    found = {}
    if not Path(folder).is_dir():
        raise MeasurementError(f"{folder} holds no folder like {pattern.pattern}: it is not a folder")
    for path in Path(folder).iterdir():
        match = pattern.match(path.name)
        if match and path.is_dir():
            found[int(match[1])] = path
    if not found:
        raise MeasurementError(f"{folder} holds no folder like {pattern.pattern}")
    return dict(sorted(found.items()))


# ----------------------------------------------------------------------------
# Untrimmed sigma
# ----------------------------------------------------------------------------

def _sample_logs(folder, pattern=SAMPLE_FOLDER, log="run.log"):
    """The log text of every sample folder of one bench run, by sample number."""
    logs = {}
    for number, path in _samples(folder, pattern).items():
        try:
            logs[number] = (path / log).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read the log of sample {number}: {error.strerror}") from None
    return logs


def _printed(number, text, name):
    """The one value that a sample's log printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasurementError(f"sample {number} printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"sample {number}: {name} {found[0]!r} is not a number") from None


def sample_outputs(folder):
    """The untrimmed output in mV of every sample folder of an output bench run."""
    return {number: _printed(number, text, "vref_mv") for number, text in _sample_logs(folder).items()}


def sigma_interval(values, confidence=CONFIDENCE):
    """Sample sigma and its confidence interval, from the chi-square law of the variance."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sigma needs at least three finite values")
    count = values.size
    sigma = float(values.std(ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * np.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = sigma * np.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return sigma, float(low), float(high)


def sigma_main(folder, expected):
    outputs = sample_outputs(Path(folder) / "spec" / "output")
    if len(outputs) != expected:
        raise MeasurementError(f"the run holds {len(outputs)} samples, {expected} were asked for")
    values = np.array(list(outputs.values()))
    sigma, low, high = sigma_interval(values)
    target = vref_target() * 1e3
    return {
        "samples":         len(values),
        "mean_error_mv":   float(values.mean() - target),
        "sigma_mv":        sigma,
        "sigma_low_mv":    low,
        "sigma_high_mv":   high,
        "worst_error_mv":  float(values[np.argmax(np.abs(values - target))] - target),
    }


# ----------------------------------------------------------------------------
# Supply monitor's levels
# ----------------------------------------------------------------------------

def monitor_levels(folder):
    """Each sample's trip level, release level (V) and hysteresis (mV), by sample number."""
    return {number: [_printed(number, text, name) for name in MONITOR_FIGURES]
            for number, text in _sample_logs(folder, MONITOR_FOLDER).items()}


def monitor_main(folder, expected):
    levels = monitor_levels(Path(folder) / "spec" / "monitor")
    if len(levels) != expected:
        raise MeasurementError(f"the run holds {len(levels)} samples, {expected} were asked for")
    table = np.array(list(levels.values()))
    figures = {"samples": len(table)}
    for column, name in enumerate(MONITOR_FIGURES):
        sigma, low, high = sigma_interval(table[:, column])
        figures[f"{name}_mean"] = float(table[:, column].mean())
        figures[f"{name}_sigma"] = sigma
        figures[f"{name}_sigma_low"] = low
        figures[f"{name}_sigma_high"] = high
    figures["release_v_max"] = float(table[:, 1].max())
    figures["trip_v_min"] = float(table[:, 0].min())
    figures["hysteresis_mv_min"] = float(table[:, 2].min())
    return figures


# ----------------------------------------------------------------------------
# Trimmed tempco by device group
# ----------------------------------------------------------------------------

GROUP_NAMES = tuple(GROUPS)
TRIM_TEMP_K = TRIM_TEMP_C + fit.CELSIUS_0


def trimmed_samples(folder):
    """Each sample's box tempco (ppm/C), trim error (mV), least-squares slope (uV/C)
    and the box tempco and slope that a continuous trim would leave, by sample number.

    The trim step is PTAT, so a trim error e at 27 C carries a slope of e over
    the absolute temperature of the trim; a continuous trim would remove both."""
    logs = _sample_logs(folder, log="command.log")
    found = {}
    for number, path in _samples(folder).items():
        _, temps, volts = read_curve(path / CURVE_FILE)
        error = _printed(number, logs[number], "trim_error_mv") * 1e-3
        continuous = volts - error * (temps + fit.CELSIUS_0) / TRIM_TEMP_K
        found[number] = (box_tempco_ppm(temps, volts), error * 1e3, np.polyfit(temps, volts, 1)[0] * 1e6,
                         box_tempco_ppm(temps, continuous), np.polyfit(temps, continuous, 1)[0] * 1e6)
    return found


def _population(folder, expected):
    samples = trimmed_samples(folder)
    if len(samples) != expected:
        raise MeasurementError(f"{folder} holds {len(samples)} samples, {expected} were asked for")
    return np.array(list(samples.values()))


def groups_main(folder, expected, seed, names=GROUP_NAMES):
    """The table of shares, one row a group, then the quantisation and every device."""
    folder = Path(folder)
    unknown = [name for name in names if name not in GROUP_NAMES]
    if unknown or not names:
        raise MeasurementError(f"no device group {', '.join(unknown)}; the groups are {', '.join(GROUP_NAMES)}")
    every = _population(folder / "all" / "spec" / "tempco", expected)
    quantisation = every[:, 1] * 1e3 / TRIM_TEMP_K
    total = float(every[:, 2].var(ddof=1))
    gain = float(np.polyfit(every[:, 1] * 1e-3, every[:, 2] * 1e-6, 1)[0])
    rows = []
    for name in names:
        table = _population(folder / name / "spec" / f"tempco_{name}", expected)
        rows.append((name, table))
    lines = [f"samples a group: {expected} at typical, seed {seed}",
             f"slope variance with every device: sigma {np.sqrt(total):.3f} uV/C",
             f"slope per mV of trim error over every device: {gain:.4g} /K (a PTAT step gives 1/{TRIM_TEMP_K:.2f} K = {1 / TRIM_TEMP_K:.4g} /K)",
             "",
             "group        tempco_p50  tempco_p90  tempco_max  cont_p90  slope_sigma_uv_c  share_pct"]

    def row(name, table, sigma):
        return (f"{name:<12} {np.percentile(table[:, 0], 50):10.2f}  {np.percentile(table[:, 0], 90):10.2f}  "
                f"{table[:, 0].max():10.2f}  {np.percentile(table[:, 3], 90):8.2f}  {sigma:16.3f}  "
                f"{100 * sigma ** 2 / total:9.1f}")

    shares = 0.0
    for name, table in rows:
        sigma = float(table[:, 4].std(ddof=1))
        shares += sigma ** 2 / total
        lines.append(row(name, table, sigma))
    sigma_q = float(quantisation.std(ddof=1))
    shares += sigma_q ** 2 / total
    lines.append(f"{'quantisation':<12} {'':10}  {'':10}  {'':10}  {'':8}  {sigma_q:16.3f}  {100 * sigma_q ** 2 / total:9.1f}")
    lines.append(row("all", every, float(every[:, 2].std(ddof=1))))
    lines.append(f"sum of the shares: {100 * shares:.1f} % ({', '.join(names)} and the quantisation)")
    worst = int(np.argmax(every[:, 0]))
    lines.append(f"all: worst {every[worst, 0]:.2f} ppm/C, p99 {np.percentile(every[:, 0], 99):.2f}, "
                 f"p90 {np.percentile(every[:, 0], 90):.2f}, above 10 ppm/C {int(np.sum(every[:, 0] > 10))} "
                 f"of {len(every)}")
    return lines


# ----------------------------------------------------------------------------
# Model draws
# ----------------------------------------------------------------------------

def sample_terms(typical, curves, shape=None):
    """Each sample's ratio and vos that put the model on its trimmed curve on transistors.

    shape, where given, is the nominal part's curve less the model's at the
    same temperatures, taken off every sample's curve before the fit."""
    terms = []
    for code, temps, volts in curves:
        volts = np.asarray(volts) - (0 if shape is None else shape)

        def error(x):
            p = dict(typical, ratio=x[0], vos=x[1])
            return [fit.vref(p, temp, code) - volt for temp, volt in zip(temps, volts)]

        result = least_squares(error, [1.0, 0.0], x_scale=[1e-2, 1e-4], method="lm")
        if not result.success:
            raise MeasurementError(f"the mismatch terms of a sample did not converge: {result.message}")
        terms.append((result.x[0], result.x[1], float(np.max(np.abs(result.fun)))))
    return np.array(terms)


def draw_terms(terms, count=DRAWS, seed=DRAW_SEED):
    """Pairs of ratio and vos from a normal law with the samples' mean and covariance."""
    if len(terms) < 3:
        raise MeasurementError("the spread of the mismatch terms needs at least three samples")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(terms[:, :2].mean(axis=0), np.cov(terms[:, :2].T), size=count)


def _draw_deck(cards, instances, temps_c, vdd, title):
    lines = [title, *cards, f"vsupply vdd 0 {vdd:g}", f"vhigh high 0 {LOGIC_HIGH:g}"]
    for name, card, code in instances:
        pins = " ".join("high" if level else "0" for level in trim_pins(code))
        lines.append(f"n{name} vdd 0 out_{name} {pins} 0 ready_{name} {card}")
    probes = [f"v(out_{name})" for name, _, _ in instances]
    control = []
    for number, temp in enumerate(temps_c):
        control += [f"set temp = {temp:g}", "op"]
        # ngspice's print takes a limited number of vectors, so they go in groups
        for start in range(0, len(probes), PRINT_GROUP):
            redirect = ">" if start == 0 else ">>"
            control.append(f"print {' '.join(probes[start:start + PRINT_GROUP])} {redirect} draw_point{number}.txt")
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def _read_points(folder, temps_c, names):
    found = {}
    for number, temp in enumerate(temps_c):
        text = (Path(folder) / f"draw_point{number}.txt").read_text()
        values = dict(re.findall(r"(?m)^v\(out_(\w+)\)\s*=\s*(\S+)", text))
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasurementError(f"the model printed no output for {len(missing)} draws at {temp:g} C")
        for name in names:
            found[(name, temp)] = float(values[name])
    return found


def model_draws(typical, drawn, target, vdd, shape=0):
    """Trim code, trimmed error at 27 C and trimmed box tempco of every draw, from the compiled model.

    shape is added to every draw's trimmed curve (see sample_terms)."""
    cards = [fit.card(dict(typical, ratio=ratio, vos=vos), f"draw{index}") for index, (ratio, vos) in enumerate(drawn)]
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = [f"d{index}" for index in range(len(drawn))]

    # One deck per code, because ngspice slowed down badly with 32,000 instances in one deck
    trim = {}
    for code in range(CODE_MIN, CODE_MAX + 1):
        instances = [(name, f"draw{index}", code) for index, name in enumerate(names)]
        run(f"draws_code{code}", _draw_deck(cards, instances, [TRIM_TEMP_C], vdd, f"cairn-vref model draws at code {code}"))
        points = _read_points(folder, [TRIM_TEMP_C], names)
        for name in names:
            trim[(name, code)] = points[(name, TRIM_TEMP_C)]
    codes = range(CODE_MIN, CODE_MAX + 1)
    chosen = [min(codes, key=lambda c: (abs(trim[(name, c)] - target), abs(c - CODE_CENTRE)))
              for name in names]
    instances = [(f"d{index}", f"draw{index}", code) for index, code in enumerate(chosen)]
    run("draws_curve", _draw_deck(cards, instances, TEMPS_C, vdd, "cairn-vref model draws, trimmed curves"))
    curves = _read_points(folder, TEMPS_C, [name for name, _, _ in instances])
    results = []
    for index, code in enumerate(chosen):
        volts = np.array([curves[(f"d{index}", temp)] for temp in TEMPS_C]) + shape
        results.append((code, (trim[(f"d{index}", code)] - target) * 1e3, box_tempco_ppm(np.array(TEMPS_C), volts)))
    return np.array(results)


def nominal_shape(typical, path):
    """The nominal part's trimmed curve on transistors less the model's at its code, at TEMPS_C.

    The model's typical parameters come from the core's balance states and
    leave a few tens of uV of shape that the box tempco still sees; the draws
    carry the nominal part's own shape on top of the model's mismatch terms."""
    code, temps, volts = read_curve(path)
    if len(temps) != len(TEMPS_C) or not np.allclose(temps, TEMPS_C):
        raise MeasurementError(f"{path} is not on the tempco bench's temperatures")
    return np.asarray(volts) - np.array([fit.vref(typical, temp, code) for temp in TEMPS_C])


def draws_main(records, population):
    """records: a whole run's records, for the model's typical parameters;
    population: a tempco bench run's folder of transistor samples, to fit the draws to."""
    typical = fit.read_parameters(Path(records) / "spec" / "model" / "typical" / "parameters.txt")
    folders = _samples(population)
    curves = [read_curve(path / CURVE_FILE) for path in folders.values()]
    transistors = np.array([box_tempco_ppm(temps, volts) for _, temps, volts in curves])
    shape = nominal_shape(typical, Path(population) / "typical" / CURVE_FILE)
    terms = sample_terms(typical, curves, shape)
    drawn = draw_terms(terms)
    results = model_draws(typical, drawn, vref_target(), typical["vdd0"], shape)
    codes, errors, tempcos = results[:, 0], results[:, 1], results[:, 2]
    return {
        "samples":                len(terms),
        "samples_p90_ppm":        float(np.percentile(transistors, 90)),
        "samples_p99_ppm":        float(np.percentile(transistors, 99)),
        "samples_worst_ppm":      float(transistors.max()),
        "samples_over_10":        int(np.sum(transistors > 10)),
        "sample_fit_worst_mv":    float(terms[:, 2].max() * 1e3),
        "nominal_shape_worst_mv": float(np.abs(shape).max() * 1e3),
        "ratio_mean":             float(terms[:, 0].mean()),
        "ratio_sigma":            float(terms[:, 0].std(ddof=1)),
        "vos_mean_uv":            float(terms[:, 1].mean() * 1e6),
        "vos_sigma_uv":           float(terms[:, 1].std(ddof=1) * 1e6),
        "draws":                  len(results),
        "code_min":               int(codes.min()),
        "code_max":               int(codes.max()),
        "trimmed_error_worst_mv": float(errors[np.argmax(np.abs(errors))]),
        "trimmed_error_sigma_mv": float(errors.std(ddof=1)),
        "tempco_median_ppm":      float(np.median(tempcos)),
        "tempco_p90_ppm":         float(np.percentile(tempcos, 90)),
        "tempco_p99_ppm":         float(np.percentile(tempcos, 99)),
        "tempco_worst_ppm":       float(tempcos.max()),
        "tempco_over_10_pct":     float(100 * np.mean(tempcos > 10)),
        "p90_draws_less_samples": float(np.percentile(tempcos, 90) - np.percentile(transistors, 90)),
        "p99_draws_less_samples": float(np.percentile(tempcos, 99) - np.percentile(transistors, 99)),
        "tempco_over_20":         int(np.sum(tempcos > 20)),
    }


def main(argv):
    if len(argv) >= 2 and argv[0] == "sigma":
        expected = int(argv[2]) if len(argv) > 2 else 200
        return sigma_main(argv[1], expected)
    if len(argv) >= 2 and argv[0] == "monitor":
        expected = int(argv[2]) if len(argv) > 2 else 100
        return monitor_main(argv[1], expected)
    if len(argv) >= 4 and argv[0] == "groups":
        return groups_main(argv[1], int(argv[2]), int(argv[3]), tuple(argv[4:]) or GROUP_NAMES)
    if len(argv) == 3 and argv[0] == "draws":
        return draws_main(argv[1], argv[2])
    raise MeasurementError("usage: python3 -m cairn_vref.longruns sigma RUN_FOLDER [SAMPLES] | "
                           "monitor RUN_FOLDER [SAMPLES] | groups RUN_FOLDER SAMPLES SEED [GROUP ...] | draws RECORDS_FOLDER TEMPCO_RUN_FOLDER")


if __name__ == "__main__":
    try:
        figures = main(sys.argv[1:])
    except MeasurementError as error:
        print(f"longruns: {error}", file=sys.stderr)
        sys.exit(1)
    if isinstance(figures, list):
        print("\n".join(figures))
    else:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
