# ----------------------------------------------------------------------------
# test_crossings.py  Tests of the crossings record's tables
# ----------------------------------------------------------------------------

import pytest

from cairn_vref import crossings
from cairn_vref.measure import MeasurementError

LINES = """Not a sign-off: signoff sim runs benches, it signs nothing off.
output slow_cold: vref_v=1.0452, vref_mv=1045.2, error_mv=3.0802, idd_ua=17.6
startup slow_cold ramp=10u: settle_us=18.1, overshoot_mv=3.2
startup slow_cold ramp=1m: settle_us=0, overshoot_mv=14.7
dip slow_cold dip=2u: settle_us=15.6, overshoot_mv=12.8
dip slow_cold dip=20u: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-05
row dip_settle, met on the schematic: 15.6 us (at most 50) at slow_cold dip=2u
output typical: error_mv=0.01
"""


def test_lines_give_the_figures_of_each_run():
    lines = crossings.read_lines(LINES)
    assert lines[("startup", "slow_cold", " ramp=1m")] == {"settle_us": 0.0, "overshoot_mv": 14.7}
    assert ("dip", "slow_cold", " dip=20u") not in lines
    assert ("output", "typical", "") not in lines


def test_a_cell_takes_the_worst_of_the_runs_or_one_run():
    lines = crossings.read_lines(LINES)
    assert crossings.figure(lines, "slow_cold", "startup", None, "overshoot_mv", "max") == 14.7
    assert crossings.figure(lines, "slow_cold", "startup", " ramp=10u", "settle_us", "max") == 18.1
    assert crossings.figure(lines, "slow_cold", "dip", None, "settle_us", "max") == 15.6
    assert crossings.figure(lines, "fast_hot_low", "dip", None, "settle_us", "max") is None


def test_a_table_counts_its_empty_cells():
    text, empty = crossings.table(crossings.read_lines(LINES), crossings.STATIC[:2])
    assert "slow_cold" in text and "+3.08" in text and "17.6" in text
    assert empty == 2 * (len(crossings.CROSSINGS) - 1)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        crossings.main(["crossings", str(tmp_path / "none.txt")])
