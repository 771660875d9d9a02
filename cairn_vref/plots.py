# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run folder
# ----------------------------------------------------------------------------
"""python3 -m cairn_vref.plots RUN_FOLDER writes the datasheet's PNG curves into
doc/figures from the records that a signoff run left in RUN_FOLDER/spec."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cairn_vref.measure import MeasurementError, tian_loop_gain  # noqa: E402
from cairn_vref.target import vref_target  # noqa: E402
from cairn_vref.waveform import read_wrdata  # noqa: E402

FIGURES = Path(__file__).resolve().parents[1] / "doc" / "figures"
CORNERS = ("typical", "slow_cold", "fast_hot")
STYLE = {"figsize": (5.6, 3.4), "dpi": 110}


def tempco_curve(folder):
    """Temperatures and settled outputs of the chosen code, from the tempco bench's logs."""
    logs = {}
    for log in folder.glob("op_*C_code*.log"):
        temp, code = re.fullmatch(r"op_(-?\d+)C_code(\d+)\.log", log.name).groups()
        found = re.search(r"(?m)^probe_vref\s*=\s*(\S+)", log.read_text())
        if found:
            logs.setdefault(int(code), {})[int(temp)] = float(found[1])
    if not logs:
        raise MeasurementError(f"no tempco records in {folder}")
    code = max(logs, key=lambda key: len(logs[key]))
    temps = sorted(logs[code])
    return code, np.array(temps), np.array([logs[code][temp] for temp in temps])


def plot_tempco(spec):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        code, temps, volts = tempco_curve(spec / "tempco" / corner)
        axes.plot(temps, volts * 1e3, marker="o", markersize=3, label=f"{corner}, code {code}")
    axes.axhline(vref_target() * 1e3, color="grey", linewidth=0.8, linestyle="--", label="target")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Output after trim at 27 C, schematic")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "tempco.png")


def plot_startup(spec):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        record = read_wrdata(spec / "startup" / f"{corner}_ramp_10u" / "startup.txt", ["v(vdd)", "v(vref)"])
        axes.plot(record["time"] * 1e6, record["v(vref)"], label=f"VREF, {corner}")
    axes.plot(record["time"] * 1e6, record["v(vdd)"], color="grey", linewidth=0.8, label="VDD, fast_hot")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(0, 60)
    axes.set_title("Start-up from a 10 us supply ramp, schematic")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "startup.png")


def plot_loop(spec):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.6), dpi=110)
    for corner in CORNERS:
        record = read_wrdata(spec / "stability" / corner / "stability.txt",
                             ["v(vb_drive_v)", "i(vprobe_v)", "v(vb_drive_i)", "i(vprobe_i)"])
        loop = tian_loop_gain(record["v(vb_drive_v)"], record["i(vprobe_v)"], record["v(vb_drive_i)"], record["i(vprobe_i)"])
        f = record["frequency"].real
        gain.semilogx(f, 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), label=corner)
    gain.set_ylabel("|T| (dB)")
    gain.set_title("Brokaw loop return ratio with 5 pF, schematic")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "loop.png")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cairn_vref.plots RUN_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    FIGURES.mkdir(parents=True, exist_ok=True)
    try:
        plot_tempco(spec)
        plot_startup(spec)
        plot_loop(spec)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
