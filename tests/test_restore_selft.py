# ----------------------------------------------------------------------------
# test_restore_selft.py  Tests of the extracted core's selft restore
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path


SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "restore_selft.py"
SPEC = importlib.util.spec_from_file_location("restore_selft", SCRIPT)
restore_selft = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(restore_selft)

EXTRACTED = """* brokaw_core, extracted by Magic
.subckt brokaw_core c1 c2 vref g5 g4 g3 g2 g1 vss
X0 net_90 net_86 vss rppd l=1u w=2u b=0
X59 c1 vref e1 vss npn13g2 nx=1
X60 c2 vref e vss npn13G2 nx=1 selft=1
X61 vss vss vss vss npn13g2 nx=1 SELFT = 1 dtemp=0
Cw0 c1 c2 1.1e-14
.ends
"""


def test_every_npn_gets_selft_off_once():
    text, count = restore_selft.restore(EXTRACTED)
    lines = text.splitlines()
    assert count == 3
    assert lines[3] == "X59 c1 vref e1 vss npn13g2 nx=1 selft=0"
    assert lines[4] == "X60 c2 vref e vss npn13G2 nx=1 selft=0"
    assert lines[5] == "X61 vss vss vss vss npn13g2 nx=1 dtemp=0 selft=0"
    assert text.lower().count("selft") == 3


def test_other_lines_are_kept():
    text, _ = restore_selft.restore(EXTRACTED)
    for line in ("X0 net_90 net_86 vss rppd l=1u w=2u b=0", "Cw0 c1 c2 1.1e-14", ".ends"):
        assert line in text.splitlines()


def test_missing_extraction_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(restore_selft, "SOURCE", tmp_path / "absent.spice")
    assert restore_selft.main() == 1
    assert "cannot read" in capsys.readouterr().err


def test_extraction_without_npn_fails(tmp_path, monkeypatch, capsys):
    source = tmp_path / "brokaw_core.spice"
    source.write_text(".subckt brokaw_core a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setattr(restore_selft, "SOURCE", source)
    monkeypatch.setattr(restore_selft, "TARGET", tmp_path / "out.spice")
    assert restore_selft.main() == 1
    assert "no npn13G2" in capsys.readouterr().err
