# ----------------------------------------------------------------------------
# crossings.py  Tables of the crossings record from the lines of make crossings
# ----------------------------------------------------------------------------
"""python3 -m cairn_vref.crossings build/crossings/results.txt types out the two
tables of the crossings record (doc/crossings.rst) in reStructuredText. Each
cell is one figure of the bench lines that signoff sim printed for that
crossing; a figure that no line gave is printed as "none", and the script then
exits with 1 after the tables."""

import re
import sys
from pathlib import Path

from cairn_vref.measure import MeasurementError

CROSSINGS = ("slow_cold", "slow_cold_high", "fast_hot_low", "slow_fast_passives_low", "slow_fast_passives_high",
             "fast_slow_passives_low", "fast_slow_passives_high", "slow_hot_low", "slow_hot_high",
             "slow_hot_fast_passives_low", "slow_hot_fast_passives_high", "fast_cold_low", "fast_cold_high",
             "fast_cold_slow_passives_low", "fast_cold_slow_passives_high")

# A bench line: bench, crossing, the run's parameters, then name=value pairs.
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[\w.]+)*): (.*)$")
PAIR = re.compile(r"(\w+)=(-?[0-9][0-9.e+-]*)")

# (heading, unit line, bench, run parameters or None for the worst over the runs, figure, worst, format)
STATIC = (
    ("VREF err", "(mV)", "output", "", "error_mv", "max_abs", "{:+.2f}"),
    ("Supply", "(uA)", "output", "", "idd_ua", "max", "{:.1f}"),
    ("Vcb min", "(V)", "headroom", None, "vcb_min_v", "min", "{:.3f}"),
    ("Margin", "(V)", "headroom", None, "margin_min_v", "min", "{:.3f}"),
    ("PM", "(deg)", "stability", "", "phase_margin_deg", "min", "{:.1f}"),
    ("GM", "(dB)", "stability", "", "gain_margin_db", "min", "{:.1f}"),
    ("Y pole", "ratio", "stability", "", "y_pole_ratio", "min", "{:.2f}"),
    ("PSRR", "(dB)", "psrr", "", "psrr_1k_db", "min", "{:.1f}"),
    ("Trip", "(V)", "monitor", "", "trip_v", "min", "{:.3f}"),
    ("Release", "(V)", "monitor", "", "release_v", "max", "{:.3f}"),
    ("Hyst", "(mV)", "monitor", "", "hysteresis_mv", "min", "{:.1f}"),
)
STARTS = (
    ("Ramp", "(us)", "startup", " ramp=10u", "settle_us", "max", "{:.1f}"),
    ("Ramp ov", "(mV)", "startup", None, "overshoot_mv", "max", "{:.1f}"),
    ("Restart", "(us)", "restart", "", "settle_us", "max", "{:.1f}"),
    ("Rst ov", "(mV)", "restart", "", "overshoot_mv", "max", "{:.1f}"),
    ("Dip", "(us)", "dip", None, "settle_us", "max", "{:.1f}"),
    ("Dip ov", "(mV)", "dip", None, "overshoot_mv", "max", "{:.1f}"),
    ("Shallow", "(us)", "dip_shallow", None, "settle_us", "max", "{:.1f}"),
    ("Shal ov", "(mV)", "dip_shallow", None, "overshoot_mv", "max", "{:.1f}"),
    ("Wake", "(us)", "powerdown", None, "wake_settle_us", "max", "{:.1f}"),
    ("Wake ov", "(mV)", "powerdown", None, "wake_overshoot_mv", "max", "{:.1f}"),
    ("PD", "(nA)", "powerdown", " pulse=100u", "idd_pd_ua", "max", "{:.0f}"),
    ("LV", "(V)", "powerdown", None, "lv_stress_raw_v", "max", "{:.4f}"),
)
SCALE = {"idd_pd_ua": 1e3}


def read_lines(text):
    """{(bench, crossing, parameters): {figure: value}} of every bench line that gave figures."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[2] not in CROSSINGS:
            continue
        pairs = {name: float(value) for name, value in PAIR.findall(match[4])}
        if pairs:
            found[(match[1], match[2], match[3])] = pairs
    return found


def figure(lines, crossing, bench, parameters, name, worst):
    """The figure of one cell, or None where no line gave it."""
    values = [pairs[name] for (b, c, p), pairs in lines.items()
              if b == bench and c == crossing and (parameters is None or p == parameters) and name in pairs]
    if not values:
        return None
    if worst == "max_abs":
        return max(values, key=abs)
    return max(values) if worst == "max" else min(values)


def table(lines, columns):
    """One reStructuredText table of the crossings and columns, and the count of empty cells."""
    width = max(len(crossing) for crossing in CROSSINGS) + 2
    cells, empty = [], 0
    for crossing in CROSSINGS:
        row = []
        for _, _, bench, parameters, name, worst, form in columns:
            value = figure(lines, crossing, bench, parameters, name, worst)
            if value is None:
                empty += 1
                row.append("none")
            else:
                row.append(form.format(value * SCALE.get(name, 1)))
        cells.append(row)
    sizes = [max(len(heading), len(unit), *(len(row[k]) for row in cells)) for k, (heading, unit, *_) in
             enumerate(columns)]
    rule = "=" * (width - 2) + "  " + "  ".join("=" * size for size in sizes)
    out = [rule, "Crossing".ljust(width) + "  ".join(c[0].ljust(s) for c, s in zip(columns, sizes)),
           " " * width + "  ".join(c[1].ljust(s) for c, s in zip(columns, sizes)), rule]
    out += [crossing.ljust(width) + "  ".join(v.ljust(s) for v, s in zip(row, sizes)) for crossing, row in
            zip(CROSSINGS, cells)]
    out.append(rule)
    return "\n".join(line.rstrip() for line in out), empty


def main(argv):
    if len(argv) != 2:
        raise MeasurementError("usage: python3 -m cairn_vref.crossings RESULTS_FILE")
    try:
        text = Path(argv[1]).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {argv[1]}: {error.strerror}") from None
    lines = read_lines(text)
    first, empty_first = table(lines, STATIC)
    second, empty_second = table(lines, STARTS)
    print(first)
    print()
    print(second)
    return empty_first + empty_second


if __name__ == "__main__":
    try:
        empty = main(sys.argv)
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
    if empty:
        print(f"crossings: {empty} cells had no figure", file=sys.stderr)
        sys.exit(1)
