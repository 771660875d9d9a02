# cairn-vref

cairn-vref is a curvature-corrected Brokaw bandgap reference on IHP SG13G2. It
runs from one 3.0 to 3.6 V supply and gives a 1.042 V reference at its base node,
which is the output pin, for the ADC, DAC, brown-out detector and LDOs of a
microcontroller. A diode-stacked branch injects current into the lower part of
R2 above about 60 C and lifts the falling hot end of the curve, and a 5-bit trim
on the R2 tap brings every part to the datasheet target at 27 C.

## Block diagram

```
                      VDD
                       |
   +-------------------+--------+  X, Y  +-----------+  Z  +-----------+
   | load_mirror                +------->| error     +---->| follower  +--+-- VREF
   | MP2 (diode), MP1 on rppd   |<-- Cc -+ amplifier |     | (5 uA)    |  |   5 pF
   | cascodes MC2, MC1 (VCAS)   |        +-----------+     +-----------+  |
   +------+--------------+------+                                         |
          | C2           | C1                                  base node  |
   +------+--------------+------------------------------------------+     |
   | brokaw_core: Q2 (32) Q1 (256) R1 R2a TAP R2b, 224 balance units |<----+
   | correction: VREF - Rfb - 32 diodes - 32 diodes - TAP            |
   | trim segments 16 8 4 2 1 at the grounded end of R2b             |<-- trim_switches <-- TRIM4..0
   +-----------------------------------------------------------------+
   startup: trickle on X until a copy of the core current passes a weak
   reference; an always-on copy of that reference also feeds the VCAS replica
```

## Results

Every figure below comes from the whole reference with the drawn core extracted
(capacitance only) and the other blocks as schematics, from the sign-off run
that `.ci/run` made on a clean clone of commit 491e24a on 2026-12-25, verdicts
SIGNOFF OPEN for cairn_vref (model_agreement alone is open) and SIGNOFF PASS for
brokaw_core. The worst figure of each row is given with its corner. No figure
comes from a model, which is not built yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tempco_trimmed | at most 20 ppm/C | 4.42 ppm/C | fast_hot | met, extracted core |
| tempco_typical (stretch) | at most 10 ppm/C | 4.33 ppm/C | typical | met |
| sigma_untrimmed | at most 8 mV | 5.30 mV | typical, 30 samples | met |
| sigma_untrimmed_stretch (stretch) | at most 5 mV | 5.30 mV | typical, 30 samples | missed; a stretch row gates nothing (design notes, section 21) |
| trim_residual | within 1.5 mV | -0.912 mV | typical, sample 14 | met |
| output_typical | within 3 mV | +0.009 mV | typical | met |
| output_every_corner | within 24 mV | -3.66 mV | fast_hot, 10 us ramp | met |
| startup_settle | at most 50 us | 2.06 us | fast_hot, 10 us ramp | met |
| startup_zero_state | at most 50 us | 6.46 us | slow_cold | met |
| phase_margin | at least 50 deg | 88.8 deg | fast_hot | met |
| psrr_1k | at least 50 dB | 61.4 dB | slow_cold | met, extracted core |
| supply_current | at most 60 uA | 23.8 uA | typical | met |
| npn_vce | at most 1.2 V | 0.741 V | slow_cold process, 3.6 V, 125 C | met |
| model_agreement | at most 0.5 mV | none | | pending: the model is not built |
| npn_vcb (own) | at least 0 V | 0.175 V | slow_cold | met |
| restart_output (own) | within 24 mV | -3.66 mV | fast_hot | met |
| gain_margin (own) | at least 10 dB | 17.9 dB | slow_cold | met |
| load_step_recovery (own) | at most 5 us | 1.00 us | fast_hot | met |
| tempco_over_mismatch (own) | at most 20 ppm/C | 10.6 ppm/C | typical, sample 16 | met |
| restart_over_mismatch (own) | at most 50 us | 6.84 us | slow_cold, sample 1 | met |
| supply_current_every_corner (own) | at most 60 uA | 34.9 uA | fast_hot | met |
| trim_every_corner (own) | within 1.5 mV | -0.734 mV | fast_hot | met |

The configuration brokaw_core signs off the drawn core alone: zero DRC errors,
an LVS match of 743 devices and 9 ports, 1966 fF of extracted wiring, a core
area of 43,240 um2, and the ratio of the two collector currents from 0.994 to
1.009 over the corners (limits 0.95 to 1.05). The planted start-up fault is
caught at every corner by startup_zero_state, and the planted layout fault by
LVS. signoff labels the whole reference's rows "on the schematic", although
every bench there simulates the extracted core (signoff/pending, row
extracted_label).

`.ci/run` took 23.6 minutes on 8 cores, of which the tests and the two sign-off
runs took 1395 s. The benches' run times, from the first to the last file of
each run folder and summed over the runs, were tempco 120 min (33 runs, 219 s a
run), trim 27 min (33 runs), restart 8.5 min (33 runs), output 6.5 min (33 runs),
stability 2.8 min (3 runs), headroom 1.8 min (6 runs), psrr 1.5 min (3 runs),
startup 1.5 min (6 runs) and step 0.6 min (3 runs). The configuration
brokaw_core took about 40 s. The open items are listed in signoff/pending.

## Running

The project needs ngspice, Magic (through signoff's extraction), the IHP SG13G2
kit under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, a Python with
the klayout module ($PYTHON_EXE), and `signoff`, the sign-off tool of the design
flow. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

| Command | Does |
|---|---|
| `make` | regenerates the core's netlist and runs the whole reference at typical, printing VREF (vref_v) and the supply current (idd_ua) |
| `make test` | runs pytest, then `signoff run` on each configuration in signoff/ |
| `make plots` | draws the datasheet curves from the records of the last `make test` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (about 18 minutes when held to 2 cores) |

The test command is `python3 -m pytest`. Continuous integration runs `.ci/run`,
which installs the Python packages, rebuilds the generated netlist and checks it
against the committed copy, draws and extracts the core, runs the test command,
and then `signoff run` on each configuration in signoff/.

The specification names scipy for the Python work. No measurement uses it yet,
so it is not installed.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top cell, the datasheet target, and the script that types out the core's netlist |
| layout/ | the KLayout Python that draws the core, and the script that puts selft=0 back into its extraction |
| benches/ | the ngspice decks of the benches, the trim pin drivers and the crossings configuration |
| cairn_vref/ | measurements, trim search and the command benches in Python |
| signoff/ | the sign-off configurations of the reference and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings and block notes |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
