# ----------------------------------------------------------------------------
# test_spice.py  Tests of the ngspice output readers
# ----------------------------------------------------------------------------

import pytest

from cairn_vref.measure import MeasurementError
from cairn_vref.spice import FALLBACK, check_newton, circuit_nodes, measures, nodesets, subcircuits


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
