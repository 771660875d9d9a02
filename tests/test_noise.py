# ----------------------------------------------------------------------------
# test_noise.py  Tests of the noise bench's integration, readers and checks
# ----------------------------------------------------------------------------

import math
import struct

import numpy as np
import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.noise import (
    CURVE_FILE, DEVICES_FILE, RAW_FILE, band_power, band_rms, check_poly, density_at, device_densities,
    figures_of, groups, instance_of, kit_instances, poly_resistors, read_density, read_raw, shares, strings,
)

KT4 = 4 * 1.380649e-23 * 300.15


def grid(start=0.05, stop=1e6, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def write_wrdata(path, f, columns):
    """A wrdata file of the noise1 plot, as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["frequency"] + list(columns)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for k, value in enumerate(f):
        lines.append(" " + " ".join(f"{number:.10e}" if isinstance(number, float) else str(number)
                                    for number in [float(value)] + [column[k] for column in columns.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_raw(path, names, table, flags="real", points=None, count=None):
    """A binary raw file as ngspice's write leaves it."""
    table = np.asarray(table, dtype=float)
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names) if count is None else count}",
            f"No. Points: {table.shape[0] if points is None else points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + struct.pack(f"<{table.size}d", *table.ravel())
    path.write_bytes(blob)
    return path


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_white_noise_band():
    f = grid()
    density = np.full(f.size, 100e-9)
    assert band_rms(f, density, 10, 100e3) == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-3)


def test_one_over_f_band_is_exact():
    f = grid()
    density = 1e-6 / np.sqrt(f)       # 1 uV/rtHz at 1 Hz
    assert band_rms(f, density, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-9)


def test_band_edges_between_points():
    # the trapezoid over ln f runs high on white noise by about h^2 / 12, h = ln(10) / 13
    f = grid(per_decade=13)
    density = np.full(f.size, 1.0)
    power = band_power(f, density ** 2, 0.1234, 56.78)
    assert power == pytest.approx((56.78 - 0.1234) * (1 + (math.log(10) / 13) ** 2 / 12), rel=2e-4)


def test_white_noise_error_at_the_bench_density():
    f = grid()
    assert band_power(f, np.ones(f.size), 10, 100e3) / (100e3 - 10) - 1 == pytest.approx(1.1e-3, abs=0.1e-3)


def test_first_order_lowpass_against_closed_form():
    # resistor thermal noise through a pole at 1 kHz, from 10 Hz to 100 kHz
    f = grid(per_decade=50)
    pole = 1e3
    power = KT4 * 10e3 / (1 + (f / pole) ** 2)
    exact = KT4 * 10e3 * pole * (math.atan(100e3 / pole) - math.atan(10 / pole))
    assert band_power(f, power, 10, 100e3) == pytest.approx(exact, rel=1e-3)


def test_density_at_interpolates_on_log_axes():
    f = grid()
    density = 1e-6 / np.sqrt(f)
    assert density_at(f, density, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-12)
    assert density_at(f, density, f[0]) == pytest.approx(density[0])
    assert density_at(f, density, f[-1]) == pytest.approx(density[-1])


@pytest.mark.parametrize("low, high, message", [
    (0.01, 10, "outside the record"),
    (10, 2e6, "outside the record"),
    (10, 10, "empty"),
    (100, 10, "empty"),
])
def test_band_outside_the_data_raises(low, high, message):
    f = grid()
    with pytest.raises(MeasurementError, match=message):
        band_rms(f, np.full(f.size, 1e-8), low, high)


def test_density_outside_the_data_raises():
    f = grid(start=10)
    with pytest.raises(MeasurementError, match="outside"):
        density_at(f, np.full(f.size, 1e-8), 1)


def test_sparse_record_raises():
    f = grid(per_decade=5)
    with pytest.raises(MeasurementError, match="points a decade"):
        band_rms(f, np.full(f.size, 1e-8), 0.1, 10)


def test_zero_noise_raises_and_never_returns_zero():
    f = grid()
    with pytest.raises(MeasurementError, match="zero"):
        band_rms(f, np.zeros(f.size), 0.1, 10)
    with pytest.raises(MeasurementError, match="zero"):
        density_at(f, np.zeros(f.size), 1e3)


@pytest.mark.parametrize("bad, message", [(math.nan, "non-finite"), (math.inf, "non-finite"), (-1e-9, "negative")])
def test_bad_density_raises(bad, message):
    f = grid()
    density = np.full(f.size, 1e-8)
    density[30] = bad
    with pytest.raises(MeasurementError, match=message):
        band_rms(f, density, 0.1, 10)


def test_frequencies_that_do_not_increase_raise():
    f = grid()
    f[10] = f[9]
    with pytest.raises(MeasurementError, match="do not increase"):
        band_rms(f, np.full(f.size, 1e-8), 0.1, 10)


# ----------------------------------------------------------------------------
# The wrdata curve
# ----------------------------------------------------------------------------

def test_read_density(tmp_path):
    f = grid()
    path = write_wrdata(tmp_path / "noise.txt", f, {"onoise_spectrum": 1e-6 / np.sqrt(f),
                                                    "inoise_spectrum": 1e-3 / np.sqrt(f)})
    g, density = read_density(path)
    assert np.allclose(g, f, rtol=1e-9)
    assert density_at(g, density, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-8)


def test_read_empty_density_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_density(path)


def test_read_nan_density_raises(tmp_path):
    f = grid()
    density = [f"{value:.10e}" for value in 1e-8 / np.sqrt(f)]
    density[5] = "nan"
    path = write_wrdata(tmp_path / "noise.txt", f, {"onoise_spectrum": density})
    with pytest.raises(MeasurementError, match="non-finite"):
        read_density(path)


def test_read_density_without_the_output_raises(tmp_path):
    f = grid()
    path = write_wrdata(tmp_path / "noise.txt", f, {"inoise_spectrum": np.full(f.size, 1e-8)})
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        read_density(path)


def test_read_density_of_another_analysis_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" time onoise_spectrum\n 0 1e-9\n 1e-9 1e-9\n")
    with pytest.raises(MeasurementError, match="not a noise record"):
        read_density(path)


# ----------------------------------------------------------------------------
# The raw file and the device totals
# ----------------------------------------------------------------------------

def noise_plot(f, devices):
    """Names and table of a noise1 plot: each device's total and two sources, then the output."""
    names, columns = ["frequency", "inoise_spectrum"], [f, np.zeros(f.size)]
    for device, density in devices.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal", f"onoise_{device}_flicker", f"onoise_{device}_flicker"]
        columns += [density, density / math.sqrt(2), density / 2, density / 2]
    names.append("onoise_spectrum")
    columns.append(np.sqrt(np.sum([density ** 2 for density in devices.values()], axis=0)))
    return names, np.column_stack(columns)


DEVICES = {
    "n.xdut.xcore.x5.nr1": 3e-9,            # a resistor
    "n.xdut.xcore.x50.nr1": 1e-9,           # a name that a sorted list puts among the sources of x5
    "n.xdut.xamp.xmnf.nsg13_hv_nmos": 20e-9,
    "q.xdut.xcore.x7.qnpn13g2": 5e-9,
    "r.xdut.xcore.x7.rsub": 0.5e-9,
    "rtrim4": 0.1e-9,
}


def test_raw_round_trip(tmp_path):
    f = grid(per_decade=2)
    names, table = noise_plot(f, {device: np.full(f.size, value) for device, value in DEVICES.items()})
    read_names, read_table = read_raw(write_raw(tmp_path / "noise.raw", names, table))
    assert read_names == names
    assert np.array_equal(read_table, table)


def test_device_totals_leave_out_the_sources():
    f = grid(per_decade=2)
    names, table = noise_plot(f, {device: np.full(f.size, value) for device, value in DEVICES.items()})
    g, total, devices = device_densities(names, table)
    assert set(devices) == set(DEVICES)
    assert np.allclose(devices["n.xdut.xcore.x50.nr1"], 1e-9)
    assert total[0] == pytest.approx(math.sqrt(sum(value ** 2 for value in DEVICES.values())))


def test_device_totals_that_miss_the_output_raise():
    f = grid(per_decade=2)
    names, table = noise_plot(f, {device: np.full(f.size, value) for device, value in DEVICES.items()})
    keep = [k for k, name in enumerate(names) if not name.startswith("onoise_n.xdut.xamp.xmnf")]
    with pytest.raises(MeasurementError, match="adds up to"):
        device_densities([names[k] for k in keep], table[:, keep])


def test_nan_device_total_raises():
    f = grid(per_decade=2)
    names, table = noise_plot(f, {device: np.full(f.size, value) for device, value in DEVICES.items()})
    table[3, names.index("onoise_q.xdut.xcore.x7.qnpn13g2")] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        device_densities(names, table)


def test_plot_without_contributions_raises():
    f = grid(per_decade=2)
    table = np.column_stack([f, np.zeros(f.size), np.full(f.size, 1e-8)])
    with pytest.raises(MeasurementError, match="no device contributions"):
        device_densities(["frequency", "inoise_spectrum", "onoise_spectrum"], table)


@pytest.mark.parametrize("damage, message", [
    (lambda blob: b"", "no binary section"),
    (lambda blob: blob[:-8], "bytes of data"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: complex"), "not a real plot"),
    (lambda blob: blob.replace(b"No. Variables: 4", b"No. Variables: 5"), "lists 4 variables"),
])
def test_damaged_raw_raises(tmp_path, damage, message):
    f = grid(per_decade=2)
    path = write_raw(tmp_path / "noise.raw", ["frequency", "inoise_spectrum", "onoise_r1", "onoise_spectrum"],
                     np.column_stack([f, f, f, f]))
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(MeasurementError, match=message):
        read_raw(path)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------------

NETLIST = """
.subckt core vref e vss
X0 vref mid vss rppd l=15.2u w=2u b=0
X1 mid e vss rppd l=15.2u w=2u
+ b=0
X2 vss vss vss rppd l=1u w=2u b=0
X3 e vref vref vss npn13G2 Nx=1 selft=0
C0 mid vss 1.2f
.ends core
.subckt amp vdd vss vref
xrfb vdd fb vss rhigh w=0.5u l=200u b=0 $ remark
xm1 fb vref vss vss sg13_hv_nmos w=1u l=1u
.ends amp
.subckt monitor vdd vss
xrd vdd vb vss rhigh w=0.5u l=200u b=0
xrb vb vss vss rhigh w=0.5u l=200u b=0
.ends monitor
.subckt top vdd vss vref
xcore vref e vss core
xamp vdd vss vref amp
xmon vdd vss monitor
.ends top
"""


def test_kit_instances_walk_the_hierarchy():
    found = kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref"))
    assert found["xdut.xcore.x0"] == ("rppd", ("vref", "xdut.xcore.mid", "0"))
    assert found["xdut.xcore.x2"] == ("rppd", ("0", "0", "0"))
    assert found["xdut.xamp.xrfb"] == ("rhigh", ("vdd", "xdut.xamp.fb", "0"))
    assert found["xdut.xcore.x3"][0] == "npn13g2"
    assert found["xdut.xmon.xrb"] == ("rhigh", ("xdut.xmon.vb", "0", "0"))
    assert len(found) == 8


def test_poly_resistors_mark_the_shorted_dummies_and_the_monitor():
    resistors = poly_resistors(kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))
    assert set(resistors) == {"n.xdut.xcore.x0.nr1", "n.xdut.xcore.x1.nr1", "n.xdut.xcore.x2.nr1", "n.xdut.xamp.xrfb.nr1",
                              "n.xdut.xmon.xrd.nr1", "n.xdut.xmon.xrb.nr1"}
    assert [device for device, (_, _, shorted, _) in resistors.items() if shorted] == ["n.xdut.xcore.x2.nr1"]
    assert sorted(device for device, (_, _, _, isolated) in resistors.items() if isolated) == [
        "n.xdut.xmon.xrb.nr1", "n.xdut.xmon.xrd.nr1"]


def poly_case(silent=(), absent=()):
    f = grid()
    resistors = poly_resistors(kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))
    devices = {device: np.zeros(f.size) if shorted or isolated or device in silent else np.full(f.size, 1e-9)
               for device, (_, _, shorted, isolated) in resistors.items() if device not in absent}
    return resistors, f, devices


def test_every_poly_resistor_makes_noise():
    assert check_poly(*poly_case()) == {"poly_resistors": 6, "poly_shorted": 1, "poly_isolated": 2, "poly_checked": 3,
                                          "poly_noisy": 3, "poly_silent": 0}


def test_poly_resistor_without_noise_raises():
    with pytest.raises(MeasurementError, match="1 of 3 poly resistors make no noise: n.xdut.xamp.xrfb.nr1"):
        check_poly(*poly_case(silent=["n.xdut.xamp.xrfb.nr1"]))


def test_poly_resistor_without_a_vector_raises():
    with pytest.raises(MeasurementError, match="no noise vector, first n.xdut.xcore.x2.nr1"):
        check_poly(*poly_case(absent=["n.xdut.xcore.x2.nr1"]))


def test_no_poly_resistor_raises():
    f = grid()
    with pytest.raises(MeasurementError, match="no poly resistor"):
        check_poly({}, f, {})


# ----------------------------------------------------------------------------
# Shares and groups
# ----------------------------------------------------------------------------

def test_instance_of():
    assert instance_of("n.xdut.xcore.x5.nr1") == "xdut.xcore.x5"
    assert instance_of("r.xdut.xcore.x7.rsub") == "xdut.xcore.x7"
    assert instance_of("rtrim4") == "rtrim4"


def test_shares_at_a_spot_and_over_a_band():
    f = grid()
    parts = {"white": np.full(f.size, 3e-9), "flicker": 4e-9 * np.sqrt(1e3 / f)}
    total = np.sqrt(parts["white"] ** 2 + parts["flicker"] ** 2)
    spot = shares(f, total, parts, 1e3)
    assert [name for name, _ in spot] == ["flicker", "white"]
    assert spot[0][1] == pytest.approx(16 / 25, rel=1e-4)    # 1 kHz lies between two points
    band = dict(shares(f, total, parts, 0.1, 10))
    assert band["white"] + band["flicker"] == pytest.approx(1, rel=1e-9)
    assert band["flicker"] > 0.99


def test_shares_of_a_silent_output_raise():
    f = grid()
    with pytest.raises(MeasurementError, match="no noise"):
        shares(f, np.zeros(f.size), {"a": np.zeros(f.size)}, 1e3)


def test_groups_add_instances_on_the_same_nets():
    instances = {"xdut.xcore.x3": ("npn13g2", ("e", "vref", "vref", "0")),
                 "xdut.xcore.x4": ("npn13g2", ("e", "vref", "vref", "0"))}
    devices = {"q.xdut.xcore.x3.qnpn13g2": np.array([3.0, 3.0]), "r.xdut.xcore.x3.rsub": np.array([4.0, 4.0]),
               "q.xdut.xcore.x4.qnpn13g2": np.array([5.0, 5.0]), "rtrim4": np.array([1.0, 1.0])}
    named, grouped = groups(devices, instances)
    assert named["xdut.xcore.x3"] == pytest.approx([5.0, 5.0])
    assert grouped["xcore npn13g2 (e vref vref 0) x2"] == pytest.approx([math.sqrt(50)] * 2)
    assert grouped["rtrim4 x1"] == pytest.approx([1.0, 1.0])


def test_strings_join_resistors_in_series_only():
    found = strings(kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))
    assert found["xdut.xcore.x0"] == found["xdut.xcore.x1"] == ("rppd", ("vref", "xdut.e"))
    assert found["xdut.xcore.x2"] == ("rppd", ("0", "0"))
    # fb also reaches xm1's drain, so rfb stands alone
    assert found["xdut.xamp.xrfb"] == ("rhigh", ("vdd", "xdut.xamp.fb"))
    assert "xdut.xcore.x3" not in found


def test_groups_name_a_string_by_its_ends():
    instances = kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref"))
    devices = {"n.xdut.xcore.x0.nr1": np.array([3.0]), "n.xdut.xcore.x1.nr1": np.array([4.0])}
    _, grouped = groups(devices, instances)
    assert grouped == {"xcore rppd (vref e) x2": pytest.approx([5.0])}



# ----------------------------------------------------------------------------
# A whole run's files
# ----------------------------------------------------------------------------

def run_folder(tmp_path, silent=None, curve_scale=1.0):
    """noise.txt and the raw file of a run on NETLIST: white resistors, a flicker MOS, a silent dummy
    and the silent resistors of the monitor."""
    f = grid()
    parts = {"n.xdut.xcore.x0.nr1": np.full(f.size, 30e-9), "n.xdut.xcore.x1.nr1": np.full(f.size, 40e-9),
             "n.xdut.xcore.x2.nr1": np.zeros(f.size), "n.xdut.xamp.xrfb.nr1": np.full(f.size, 1e-9),
             "n.xdut.xmon.xrd.nr1": np.zeros(f.size), "n.xdut.xmon.xrb.nr1": np.zeros(f.size),
             "q.xdut.xcore.x3.qnpn13g2": np.full(f.size, 5e-9),
             "n.xdut.xamp.xm1.nsg13_hv_nmos": 1e-6 / np.sqrt(f)}
    if silent:
        parts[silent] = np.zeros(f.size)
    names, table = noise_plot(f, parts)
    write_raw(tmp_path / RAW_FILE, names, table)
    write_wrdata(tmp_path / CURVE_FILE, f, {"onoise_spectrum": table[:, -1] * curve_scale})
    return tmp_path


def test_figures_of_a_run(tmp_path):
    figures, tops = figures_of(run_folder(tmp_path), kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))
    white = math.sqrt(30e-9 ** 2 + 40e-9 ** 2 + 1e-9 ** 2 + 5e-9 ** 2)
    assert figures["density_1k_nv"] == pytest.approx(math.sqrt(white ** 2 + 1e-15) * 1e9, rel=1e-4)
    low = math.sqrt(1e-12 * math.log(100) + white ** 2 * (10 - 0.1))
    assert figures["rms_0p1_10_uv"] == pytest.approx(low * 1e6, rel=1e-3)
    assert figures["pp_0p1_10_uv"] == pytest.approx(6.6 * figures["rms_0p1_10_uv"])
    wide = math.sqrt(1e-12 * math.log(1e4) + white ** 2 * (100e3 - 10))
    assert figures["rms_10_100k_uv"] == pytest.approx(wide * 1e6, rel=2e-3)
    assert figures["poly_checked"] == figures["poly_noisy"] == 3
    assert figures["poly_isolated"] == 2
    assert tops["instances from 0.1 to 10 Hz"][0][0] == "xdut.xamp.xm1"
    name, share = tops["groups at 1000 Hz"][0]
    assert name == "xcore rppd (vref e) x2"
    assert share == pytest.approx(2500e-18 / (white ** 2 + 1e-15), rel=1e-4)
    assert (tmp_path / DEVICES_FILE).read_text().startswith("instance ")


def test_figures_of_a_run_with_a_silent_resistor_fail(tmp_path):
    with pytest.raises(MeasurementError, match="make no noise: n.xdut.xamp.xrfb.nr1"):
        figures_of(run_folder(tmp_path, silent="n.xdut.xamp.xrfb.nr1"),
                   kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))


def test_figures_of_a_run_whose_files_differ_fail(tmp_path):
    with pytest.raises(MeasurementError, match="different curves"):
        figures_of(run_folder(tmp_path, curve_scale=1.01), kit_instances(NETLIST, "top", "xdut", ("vdd", "0", "vref")))
