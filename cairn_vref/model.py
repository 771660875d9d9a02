# ----------------------------------------------------------------------------
# model.py  Fit of the Verilog-A model and its check on transistors
# ----------------------------------------------------------------------------
"""Command bench, run by signoff once for each corner. The parameters come from
the core's balance states over temperature and code, and from one transient of
the whole reference at 27 C, which pins the pair's ratio and gives the line
sensitivity and the supply current, and from one held in power-down, which gives
the power-down current. The model then runs in ngspice and is
compared with the whole reference on transistors at codes 0, 16 and 31, at
27 C, where mid code is settled from rest and the other two codes are reached
from it by a transient, and over the temperature sweep from -40 to 125 C."""

import os
import sys
from pathlib import Path

import numpy as np

from cairn_vref import blocks, fit, vamodel
from cairn_vref.measure import MeasurementError, box_tempco_ppm
from cairn_vref.spice import SWEEP_TEMPS_C, header, moved, powered_down, settled_line, swept
from cairn_vref.target import vref_target
from cairn_vref.tempco import TEMPS_C
from cairn_vref.trimmodel import corner_vdd, fitted
from cairn_vref.trimsearch import CODE_CENTRE, CODE_MAX, CODE_MIN, TRIM_TEMP_C

# ---- Block fits -----------------------------------------------------------------
FIT_TEMPS_C = (-40, -20, 0, 27, 45, 65, 85, 105, 125)
STRING_PAIRS = ((0, -40), (31, -40), (0, 27), (15, 27), (31, 27), (0, 125), (31, 125))

# ---- Comparison on transistors -------------------------------------------------------
COMPARE_TEMPS_C = tuple(sorted(set(SWEEP_TEMPS_C) | {TRIM_TEMP_C}))
COMPARE_CODES = (CODE_MIN, CODE_CENTRE, CODE_MAX)
LINE_STEP_V = 0.3
MODEL_FILE = "model_curves.txt"
COMPARE_FILE = "compare.txt"
HIGHEST_VDD = 3.6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    target = vref_target()
    vdd = corner_vdd()
    high = blocks.logic_level(header())

    # ---- Fit from the blocks -----------------------------------------------------
    parameters, residuals, _ = fitted(FIT_TEMPS_C, STRING_PAIRS, target)

    # ---- Pin, line and current from the whole reference -----------------------------
    other = vdd + LINE_STEP_V if vdd + LINE_STEP_V <= HIGHEST_VDD + 1e-9 else vdd - LINE_STEP_V
    centre = settled_line(TRIM_TEMP_C, CODE_CENTRE, f"settle_code{CODE_CENTRE}", other)
    line = (centre["vref"] - centre["extra"]["vref_other"]) / (vdd - other)
    parameters = fit.pin(dict(parameters, vdd0=vdd, line=line, idd=centre["extra"]["idd"],
                              idd_pd=powered_down("powered_down")), TRIM_TEMP_C, CODE_CENTRE, centre["vref"])
    fit.write_parameters(folder / "parameters.txt", parameters)
    (folder / "model.card").write_text(fit.card(parameters) + "\n")

    # ---- Model over temperature and code -------------------------------------------------
    temps = sorted(set(TEMPS_C) | set(COMPARE_TEMPS_C))
    model = vamodel.outputs(parameters, temps, range(CODE_MIN, CODE_MAX + 1), vdd, high, folder)
    (folder / MODEL_FILE).write_text("code temp_c vref_v\n" + "".join(
        f"{code} {temp:g} {volts:.7f}\n" for (code, temp), volts in sorted(model.items())))

    # ---- Whole reference on transistors ----------------------------------------------------
    states = {CODE_CENTRE: centre}
    for code in COMPARE_CODES:
        if code not in states:
            states[code] = moved(centre, TRIM_TEMP_C, code, f"code{code}_at_27c", target)
    transistors = {}
    for code in COMPARE_CODES:
        transistors[(code, TRIM_TEMP_C)] = states[code]["vref"]
        volts = swept(states[code], TRIM_TEMP_C, code, f"sweep_code{code}", target)
        transistors.update({(code, temp): value for temp, value in zip(SWEEP_TEMPS_C, volts)})

    differences = {key: model[key] - volts for key, volts in transistors.items()}
    worst = max(differences, key=lambda key: abs(differences[key]))
    rows = ["code temp_c transistors_v model_v difference_mv"] + \
           [f"{code} {temp:g} {transistors[(code, temp)]:.7f} {model[(code, temp)]:.7f} "
            f"{differences[(code, temp)] * 1e3:+.4f}" for code, temp in sorted(transistors)]
    (folder / COMPARE_FILE).write_text("\n".join(rows) + "\n")

    figures = {
        "error_mv":          abs(differences[worst]) * 1e3,
        "error_signed_mv":   differences[worst] * 1e3,
        "error_code":        worst[0],
        "error_temp_c":      worst[1],
        "fit_residual_mv":   max(abs(value) for value in residuals.values()) * 1e3,
        "ratio":             parameters["ratio"],
        "line_uv_per_v":     line * 1e6,
        "idd_ua":            parameters["idd"] * 1e6,
        "idd_pd_ua":         parameters["idd_pd"] * 1e6,
    }

    # ---- The model's own figures ----------------------------------------------------------------
    curve_temps = np.array(TEMPS_C)
    for code in COMPARE_CODES:
        curve = np.array([model[(code, temp)] for temp in TEMPS_C])
        figures[f"tempco_code{code}_ppm"] = box_tempco_ppm(curve_temps, curve)
    for temp in (-40, TRIM_TEMP_C, 125):
        figures[f"step_{temp:g}c_mv".replace("-", "minus_")] = \
            (model[(CODE_MIN, temp)] - model[(CODE_MAX, temp)]) / (CODE_MAX - CODE_MIN) * 1e3
    trim = min(range(CODE_MIN, CODE_MAX + 1),
               key=lambda code: (abs(model[(code, TRIM_TEMP_C)] - target), abs(code - CODE_CENTRE)))
    figures["range_high_mv"] = (model[(CODE_MIN, TRIM_TEMP_C)] - target) * 1e3
    figures["range_low_mv"] = (model[(CODE_MAX, TRIM_TEMP_C)] - target) * 1e3
    figures["trim_code"] = trim
    figures["tempco_trimmed_ppm"] = box_tempco_ppm(curve_temps, np.array([model[(trim, temp)] for temp in TEMPS_C]))
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print("model: every figure below comes from the Verilog-A model, except error_mv, error_signed_mv, "
          "ratio, line_uv_per_v, idd_ua and idd_pd_ua, which compare with or come from the whole reference on transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
