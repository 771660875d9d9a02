# ----------------------------------------------------------------------------
# vamodel.py  The compiled Verilog-A model run in ngspice
# ----------------------------------------------------------------------------

import re

from cairn_vref import fit
from cairn_vref.blocks import pins as trim_pins
from cairn_vref.measure import MeasurementError
from cairn_vref.spice import run

MIRROR_TOLERANCE_V = 2e-6  # Verilog-A against the fit's own equations
CARD = "cairn_vref_fit"


def deck(p, temps_c, codes, vdd, logic_high, title="cairn-vref model output"):
    """One deck with an instance of the model per code, solved at every temperature."""
    lines = [title, fit.card(p, CARD), f"vsupply vdd 0 {vdd:g}"]
    for code in codes:
        for index, level in enumerate(trim_pins(code)):
            lines.append(f"vtrim{4 - index}_{code} trim{4 - index}_{code} 0 {logic_high * level:g}")
        pins = " ".join(f"trim{4 - index}_{code}" for index in range(5))
        lines.append(f"nmodel{code} vdd 0 vref{code} {pins} 0 ready{code} {CARD}")
    control = []
    for number, temp in enumerate(temps_c):
        control += [f"set temp = {temp:g}", "op",
                    "print " + " ".join(f"v(vref{code})" for code in codes) + f" > model_point{number}.txt"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_point(text, codes):
    found = dict(re.findall(r"(?m)^v\(vref(\d+)\)\s*=\s*(\S+)", text))
    missing = [code for code in codes if str(code) not in found]
    if missing:
        raise MeasurementError(f"the model printed no output for codes {missing}")
    try:
        return {code: float(found[str(code)]) for code in codes}
    except ValueError:
        raise MeasurementError("the model printed an output that is not a number") from None


def outputs(p, temps_c, codes, vdd, logic_high, folder, tag="model"):
    """The model's output at every (code, temp_c), from ngspice, checked against the fit's equations."""
    run(tag, deck(p, temps_c, codes, vdd, logic_high))
    found = {}
    for number, temp in enumerate(temps_c):
        path = folder / f"model_point{number}.txt"
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        for code, volts in _read_point(text, codes).items():
            expected = fit.vref(p, temp, code, vdd)
            if abs(volts - expected) > MIRROR_TOLERANCE_V:
                raise MeasurementError(f"the compiled model gives {volts:.6f} V at code {code} and {temp:g} C, "
                                       f"its equations {expected:.6f} V")
            found[(code, temp)] = volts
    return found
