# ----------------------------------------------------------------------------
# test_spice.py  Tests of the ngspice output readers
# ----------------------------------------------------------------------------

import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import (
    FALLBACK, SWEEP_TEMPS_C, check_newton, check_sweep, circuit_nodes, measures, nodesets, read_sweep, subcircuits,
)


# ----------------------------------------------------------------------------
# Measures and Newton points
# ----------------------------------------------------------------------------

def test_measures_reads_named_values():
    output = "vref_v              =  1.077311e+00 from=  1.800000e-04 to=  2.000000e-04\nspread = 2e-06\n"
    assert measures(output, ["vref_v", "spread"]) == {"vref_v": 1.077311, "spread": 2e-6}


def test_measures_with_a_missing_value_fails():
    with pytest.raises(MeasurementError, match="spread"):
        measures("vref_v = 1.04\n", ["vref_v", "spread"])


def test_measures_with_a_failed_measure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measures("vref_v = failed\n", ["vref_v"])


def test_transient_fallback_is_rejected():
    output = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    assert FALLBACK.search(output)
    with pytest.raises(MeasurementError, match="transient method"):
        check_newton(output, "loop")
    check_newton("Note: Starting spice3 gmin stepping\nNote: spice3 gmin stepping completed\n", "loop")


def test_nodesets_are_one_line_a_node():
    text = nodesets({"vref": 1.0421, "xdut.xcore.e": 0.4234}, lambda node: node.upper())
    assert text.splitlines() == [".nodeset v(VREF)=1.0421", ".nodeset v(XDUT.XCORE.E)=0.4234"]


def test_nodesets_leave_out_unnamed_nets():
    text = nodesets({"vref": 1.0421, "xdut.xcore.net_41_n11_8": 0.3, "xdut.xcore.e": 0.4234})
    assert text.splitlines() == [".nodeset v(vref)=1.0421", ".nodeset v(xdut.xcore.e)=0.4234"]


# ----------------------------------------------------------------------------
# Nodes of the circuit
# ----------------------------------------------------------------------------

NETLIST = """
.subckt pair a b vss
xr1 a mid vss rppd w=1u l=10u b=0 $ remark
xr2 mid b vss rppd w=1u
+ l=10u b=0
cw mid vss 1f
.ends pair
.subckt top vdd vss out
xp1 vdd out vss pair
xp2 out inner vss pair
xm1 inner out vss vss sg13_hv_nmos w=1u l=1u
.ends top
"""


def test_circuit_nodes_walks_the_project_cells_only():
    nodes = circuit_nodes(NETLIST, "top", "xdut", ("vdd", "0", "vref"))
    assert nodes == ["vdd", "vref", "xdut.inner", "xdut.xp1.mid", "xdut.xp2.mid"]


def test_circuit_nodes_with_a_missing_cell_fails():
    with pytest.raises(MeasurementError, match="not in the netlist"):
        circuit_nodes(NETLIST, "cairn_vref", "xdut", ("vdd", "0", "vref"))


def test_circuit_nodes_with_a_wrong_port_count_fails():
    with pytest.raises(MeasurementError, match="2 nets"):
        circuit_nodes(NETLIST.replace("xp2 out inner vss pair", "xp2 out vss pair"), "top", "xdut", ("vdd", "0", "vref"))


def test_subcircuits_without_ends_fails():
    with pytest.raises(MeasurementError, match="no .ends"):
        subcircuits(".subckt pair a b\nxr1 a b vss rppd\n")


def test_circuit_nodes_of_an_unknown_element_fails():
    with pytest.raises(MeasurementError, match="no rule"):
        circuit_nodes(NETLIST.replace("cw mid vss 1f", "q1 mid a vss npn"), "top", "xdut", ("vdd", "0", "vref"))


# ----------------------------------------------------------------------------
# Temperature sweep record
# ----------------------------------------------------------------------------

def _sweep_record(path, temps, volts, names="temp-sweep v(vref)"):
    rows = [f" {temp:.10e}  {value:.10e}" for temp, value in zip(temps, volts)]
    path.write_text("\n".join([f" {names}"] + rows) + "\n")
    return path


def test_sweep_reads_each_temperature_in_order(tmp_path):
    volts = [1.04 + 1e-5 * index for index in range(len(SWEEP_TEMPS_C))]
    record = _sweep_record(tmp_path / "sweep.txt", SWEEP_TEMPS_C, volts)
    assert read_sweep(record, SWEEP_TEMPS_C) == pytest.approx(volts, abs=1e-12)


def test_sweep_of_the_wrong_temperatures_fails(tmp_path):
    temps = list(SWEEP_TEMPS_C)
    temps[3], temps[4] = temps[4], temps[3]
    record = _sweep_record(tmp_path / "sweep.txt", temps, [1.04] * len(temps))
    with pytest.raises(MeasurementError, match=f"{temps[3]:g} C where the sweep has {SWEEP_TEMPS_C[3]:g} C"):
        read_sweep(record, SWEEP_TEMPS_C)


def test_sweep_that_stopped_early_fails(tmp_path):
    record = _sweep_record(tmp_path / "sweep.txt", SWEEP_TEMPS_C[:5], [1.04] * 5)
    with pytest.raises(MeasurementError, match="5 rows"):
        read_sweep(record, SWEEP_TEMPS_C)


@pytest.mark.parametrize("names, value, match", [
    ("temp-sweep v(out)", "1.04", r"lacks v\(vref\)"),
    ("temp-sweep v(vref)", "1.0x4", "not numeric"),
], ids=["of_another_vector", "with_a_garbled_value"])
def test_garbled_sweep_fails(tmp_path, names, value, match):
    rows = [f"{temp:g} {value}" for temp in SWEEP_TEMPS_C]
    (tmp_path / "sweep.txt").write_text("\n".join([names] + rows) + "\n")
    with pytest.raises(MeasurementError, match=match):
        read_sweep(tmp_path / "sweep.txt", SWEEP_TEMPS_C)


def test_record_of_another_scale_fails(tmp_path):
    rows = [f"{index * 1e-6:g} 1.04" for index in range(len(SWEEP_TEMPS_C))]
    (tmp_path / "sweep.txt").write_text("\n".join(["time v(vref)"] + rows) + "\n")
    with pytest.raises(MeasurementError, match="not a temperature sweep"):
        read_sweep(tmp_path / "sweep.txt", SWEEP_TEMPS_C)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_sweep(tmp_path / "sweep.txt", SWEEP_TEMPS_C)


# The typical part's sweep at typical (tempco bench, code 16), in volts.
TYPICAL_SWEEP = [1.04138425, 1.04165846, 1.0418673, 1.04201304, 1.04207905, 1.04211155, 1.04209208, 1.04202911,
                 1.04193547, 1.0418288, 1.04173057, 1.04166237, 1.04164104, 1.04167457, 1.04175883, 1.04187187]
TARGET = 1.0421


def test_working_sweep_passes():
    check_sweep("sweep", TYPICAL_SWEEP, 1.04138, (27, 1.042101), TARGET)


@pytest.mark.parametrize("offset", [0.9e-3, -0.4e-3])
def test_sweep_that_steps_onto_another_solution_fails(offset):
    volts = [value + (offset if index >= 9 else 0) for index, value in enumerate(TYPICAL_SWEEP)]
    with pytest.raises(MeasurementError, match=r"bends by \S+ mV at (48|59) C") as caught:
        check_sweep("sweep", volts, 1.04138, (27, 1.042101), TARGET)
    bend_mv = float(str(caught.value).split("bends by ")[1].split()[0])
    assert bend_mv == pytest.approx(abs(offset) * 1e3, abs=0.1)


def test_sweep_that_starts_elsewhere_fails():
    with pytest.raises(MeasurementError, match="starts at 1.041384 V against 1.041584 V"):
        check_sweep("sweep", TYPICAL_SWEEP, 1.041584, (27, 1.042101), TARGET)


@pytest.mark.parametrize("level", [1.042301, 1.041901])
def test_sweep_that_misses_its_anchor_fails(level):
    with pytest.raises(MeasurementError, match=f"at 27 C against {level:.6f} V settled"):
        check_sweep("sweep", TYPICAL_SWEEP, 1.04138, (27, level), TARGET)


def test_sweep_that_leaves_the_trim_range_fails():
    volts = [value - 0.07 for value in TYPICAL_SWEEP]
    with pytest.raises(MeasurementError, match="leaves the trim range at -40 C"):
        check_sweep("sweep", volts, volts[0], (27, 1.042101 - 0.07), TARGET)
