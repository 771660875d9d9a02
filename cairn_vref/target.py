# ----------------------------------------------------------------------------
# target.py  Datasheet target read from the product file
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from cairn_vref.measure import MeasurementError

TARGET_FILE = Path(__file__).resolve().parents[1] / "circuits" / "target.spice"


def vref_target(path=TARGET_FILE):
    """The one .param vref_target of the target file, in volts."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the target file {path}: {error.strerror}") from None
    found = re.findall(r"(?im)^\s*\.param\s+vref_target\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{path} must hold exactly one '.param vref_target = VOLTS', it holds {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: vref_target {found[0]!r} is not a number") from None
