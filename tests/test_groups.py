# ----------------------------------------------------------------------------
# test_groups.py  One device group's mismatch alone
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from cairn_vref.groups import GROUPS, only
from cairn_vref.measure import MeasurementError

CELLS = (Path(__file__).parent / "cases" / "groups_cells.spice").read_text()


def varied(text):
    """Instance names (cell, name) that keep their mismatch."""
    found, cell = set(), None
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0][0] in "xX" and "mm_ok=0" not in words:
            found.add((cell, words[0]))
    return found


@pytest.mark.parametrize("group, members", [
    ("npn_pair", {("brokaw_core", "X1"), ("brokaw_core", "X2")}),
    ("resistors", {("brokaw_core", "X5")}),
    ("correction", {("brokaw_core", "X3"), ("brokaw_core", "X6")}),
    ("mirror", {("load_mirror", "xmp2"), ("load_mirror", "xrs2_0")}),
    ("cascodes", {("load_mirror", "xmc2"), ("load_mirror", "xrsc_0")}),
    ("sense_pair", {("error_amplifier", "xma1_0"), ("error_amplifier", "xmn1")}),
])
def test_only_the_group_keeps_its_mismatch(group, members):
    text, kept, cut = only(CELLS, group)
    assert varied(text) == members
    assert kept == len(members)
    assert kept + cut == 15


def test_only_keeps_remarks_and_other_cards():
    text, _, _ = only(CELLS, "npn_pair")
    assert "xmp2 y y s2 vdd sg13_hv_pmos w=14u l=3.5u mm_ok=0 $ a remark" in text
    assert "Cw0 c1 c2 1.9e-14" in text
    assert len(text.split("\n")) == len(CELLS.split("\n"))


def test_every_group_has_a_member_in_the_case():
    for group in GROUPS:
        assert only(CELLS, group)[1] > 0


def test_unknown_group_raises():
    with pytest.raises(MeasurementError, match="no device group 'nokit'"):
        only(CELLS, "nokit")


def test_group_without_devices_raises():
    with pytest.raises(MeasurementError, match="no device of group 'mirror'"):
        only(re.sub(r"xmp2 .*\n|xrs2_0 .*\n", "", CELLS), "mirror")


def test_continued_instance_raises():
    with pytest.raises(MeasurementError, match="continues on the next line"):
        only(CELLS.replace("w=6u l=4u", "w=6u\n+ l=4u"), "mirror")
