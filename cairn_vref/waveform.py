# ----------------------------------------------------------------------------
# waveform.py  Reader for ngspice wrdata output files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from cairn_vref.measure import MeasurementError


def read_wrdata(path, names=None):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames set.

    The first header name is the scale, returned under its own name (time,
    frequency, v-sweep, temp-sweep) and under "scale". ngspice writes a
    complex vector as two columns, real then imaginary, both headed by the
    vector name, and these come back as one complex array. Keys are lower
    case. With names given, every one must be present, and only those and
    the scale are returned. Rows that repeat the time of the next row are
    dropped (see below).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read wrdata file {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"wrdata file {path} is empty")

    # header
    header = lines[0].lower().split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(
            f"wrdata file {path} has no header line; set wr_vecnames before wrdata")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"wrdata file {path} line {number} has {len(fields)} columns, "
                f"the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(
                f"wrdata file {path} line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(
                f"wrdata file {path} line {number} has a non-finite value: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"wrdata file {path} has {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    # A time scale written with ngspice's 11 significant digits repeats a value
    # where the steps fell below that resolution (steps of 1e-18 s near 60 us at
    # a power-down edge). Of each run of equal times the last row is kept, the
    # state that ngspice reached at that printed time. A time that falls is
    # left for the measurements to refuse.
    if header[0] == "time":
        keep = np.append(table[1:, 0] != table[:-1, 0], True)
        table = table[keep]
        if len(table) < 2:
            raise MeasurementError(f"wrdata file {path} has fewer than 2 distinct times")

    # columns to vectors
    scale = header[0]
    vectors = {scale: table[:, 0]}
    vectors["scale"] = vectors[scale]
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasurementError(
                f"wrdata file {path} repeats the column {name!r}; "
                "set wr_singlescale and write each vector once")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    if names is None:
        return vectors

    # requested vectors
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        present = ", ".join(name for name in vectors if name != "scale")
        raise MeasurementError(
            f"wrdata file {path} lacks {', '.join(missing)} (it holds {present})")
    selected = {scale: vectors[scale], "scale": vectors["scale"]}
    selected.update((name, vectors[name]) for name in wanted)
    return selected
