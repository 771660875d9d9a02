# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run folder
# ----------------------------------------------------------------------------
"""python3 -m cairn_vref.plots RUN_FOLDER writes the datasheet's PNG curves into
doc/figures from the records that a signoff run left in RUN_FOLDER/spec."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cairn_vref.measure import MeasurementError, box_tempco_ppm, tian_loop_gain  # noqa: E402
from cairn_vref.model import COMPARE_FILE, MODEL_FILE  # noqa: E402
from cairn_vref.tempco import CURVE_FILE, read_curve  # noqa: E402
from cairn_vref.target import vref_target  # noqa: E402
from cairn_vref.waveform import read_wrdata  # noqa: E402

FIGURES = Path(__file__).resolve().parents[1] / "doc" / "figures"
CORNERS = ("typical", "slow_cold", "fast_hot")
STYLE = {"figsize": (5.6, 3.4), "dpi": 110}


def plot_tempco(spec):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        code, temps, volts = read_curve(spec / "tempco" / corner / CURVE_FILE)
        axes.plot(temps, volts * 1e3, marker="o", markersize=3, label=f"{corner}, code {code}")
    axes.axhline(vref_target() * 1e3, color="grey", linewidth=0.8, linestyle="--", label="target")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Output after trim at 27 C, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "tempco.png")


def plot_startup(spec):
    figure, panels = plt.subplots(3, 1, figsize=(5.6, 6.6), dpi=110)
    runs = (("10 us supply ramp", "startup", "_ramp_10u", "startup.txt", 1e6, "us", (0, 60)),
            ("1 ms supply ramp", "startup", "_ramp_1m", "startup.txt", 1e3, "ms", (0, 1.2)),
            ("zero-current state, supply up", "restart", "", "restart.txt", 1e6, "us", (0, 50)))
    for axes, (title, bench, suffix, name, scale, unit, limits) in zip(panels, runs):
        for corner in CORNERS:
            record = read_wrdata(spec / bench / f"{corner}{suffix}" / name, ["v(vdd)", "v(vref)"])
            axes.plot(record["time"] * scale, record["v(vref)"], label=f"VREF, {corner}")
        axes.plot(record["time"] * scale, record["v(vdd)"], color="grey", linewidth=0.8, label="VDD, fast_hot")
        axes.set_xlim(*limits)
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("Voltage (V)")
        axes.set_title(f"Start-up from a {title}, extracted core" if bench == "startup" else
                       f"Start-up from the {title}, extracted core", fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(FIGURES / "startup.png")


def _time_panel(axes, spec, folders, name, other, scale_other, label_other, limits, title):
    """VREF of each corner and one other vector of fast_hot against time in us."""
    for corner, folder in zip(CORNERS, folders):
        record = read_wrdata(spec / folder / name, [other, "v(vref)"])
        axes.plot(record["time"] * 1e6, record["v(vref)"], label=f"VREF, {corner}")
    axes.plot(record["time"] * 1e6, record[other] * scale_other, color="grey", linewidth=0.8,
              label=f"{label_other}, fast_hot")
    axes.set_xlim(*limits)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"{title}, extracted core", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6)


def plot_dip(spec):
    figure, panels = plt.subplots(4, 1, figsize=(5.6, 8.8), dpi=110)
    runs = (("dip", "dip_2u", "to 1.0 V for 2 us"), ("dip", "dip_20u", "to 1.0 V for 20 us"),
            ("dip_shallow", "depth_1.8", "to 1.8 V for 2 us"),
            ("dip_shallow", "depth_0", "to 30 mV above the trip level for 2 us"))
    for axes, (bench, suffix, title) in zip(panels, runs):
        folders = [f"{bench}/{corner}_{suffix}" for corner in CORNERS]
        _time_panel(axes, spec, folders, "dip.txt", "v(vdd)", 1, "VDD", (55, 110), f"Supply dip {title}")
    figure.tight_layout()
    figure.savefig(FIGURES / "dip.png")


def plot_powerdown(spec):
    figure, panels = plt.subplots(2, 1, figsize=(5.6, 4.8), dpi=110)
    folders = [f"powerdown/{corner}_pulse_100u" for corner in CORNERS]
    for axes, (limits, title) in zip(panels, (((50, 260), "PD pulse of 100 us"), ((155, 185), "Wake after it"))):
        _time_panel(axes, spec, folders, "powerdown.txt", "v(pd)", 1 / 3, "PD / 3", limits, title)
    figure.tight_layout()
    figure.savefig(FIGURES / "powerdown.png")


def plot_loop(spec):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.6), dpi=110)
    for corner in CORNERS:
        folder = spec / "stability" / corner
        first = read_wrdata(folder / "stability_run1.txt", ["v_run1", "i_run1"])
        second = read_wrdata(folder / "stability_run2.txt", ["v_run2", "i_run2"])
        loop = tian_loop_gain(first["v_run1"], first["i_run1"], second["v_run2"], second["i_run2"])
        f = first["frequency"].real
        gain.semilogx(f, 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), label=corner)
    gain.set_ylabel("|T| (dB)")
    gain.set_title("Brokaw loop return ratio with 5 pF, extracted core")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "loop.png")


def plot_step(spec):
    record = read_wrdata(spec / "step" / "fast_hot" / "step.txt", ["v(vref)"])
    t, vref = record["time"], record["v(vref)"]
    keep = (t >= 59e-6) & (t <= 65e-6)
    figure, axes = plt.subplots(**STYLE)
    axes.plot((t[keep] - 60e-6) * 1e6, vref[keep] * 1e3, marker=".", markersize=2, linewidth=0.8)
    axes.set_xlabel("Time from the load step (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("2 uA load step at fast_hot, 5 pF, extracted core")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "step.png")


def plot_code(spec):
    folder = spec / "model" / "typical"
    model = np.loadtxt(folder / MODEL_FILE, skiprows=1, ndmin=2)
    compare = np.loadtxt(folder / COMPARE_FILE, skiprows=1, ndmin=2)
    figure, axes = plt.subplots(**STYLE)
    for temp in (-40, 27, 125):
        rows = model[model[:, 1] == temp]
        line, = axes.plot(rows[:, 0], rows[:, 2] * 1e3, label=f"model, {temp} C")
        points = compare[compare[:, 1] == temp]
        axes.plot(points[:, 0], points[:, 2] * 1e3, "o", color=line.get_color(), markersize=4,
                  label=f"transistors, {temp} C")
    axes.axhline(vref_target() * 1e3, color="grey", linewidth=0.8, linestyle="--", label="target")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Output against trim code at typical", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(FIGURES / "code.png")


def plot_mismatch(spec):
    tempcos = []
    for folder in sorted((spec / "tempco").glob("typical_sample_*")):
        _, temps, volts = read_curve(folder / CURVE_FILE)
        tempcos.append(box_tempco_ppm(temps, volts))
    if not tempcos:
        raise MeasurementError("the run holds no mismatch sample of the tempco bench")
    figure, axes = plt.subplots(**STYLE)
    axes.hist(tempcos, bins=np.arange(0, 12, 0.5), edgecolor="black", linewidth=0.5)
    axes.axvline(10, color="red", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("Box tempco after trim at 27 C (ppm/C)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Trimmed tempco of {len(tempcos)} mismatch samples at typical, extracted core", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "mismatch.png")


def plot_psrr(spec):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        record = read_wrdata(spec / "psrr_ac" / corner / "psrr_ac.txt", ["psrr_db"])
        axes.semilogx(record["frequency"], record["psrr_db"], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection with 5 pF, extracted core", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "psrr.png")


def plot_noise(spec):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        record = read_wrdata(spec / "noise" / corner / "noise.txt", ["onoise_spectrum"])
        axes.loglog(record["frequency"], record["onoise_spectrum"] * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title("Output noise density at mid code, extracted core", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "noise.png")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cairn_vref.plots RUN_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    FIGURES.mkdir(parents=True, exist_ok=True)
    try:
        plot_tempco(spec)
        plot_startup(spec)
        plot_dip(spec)
        plot_powerdown(spec)
        plot_loop(spec)
        plot_step(spec)
        plot_code(spec)
        plot_mismatch(spec)
        plot_psrr(spec)
        plot_noise(spec)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
