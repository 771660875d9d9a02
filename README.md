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
that `.ci/run` made on a clean clone of commit @@COMMIT@@ on 2026-12-25, verdict
@@VERDICT@@. The worst figure of each row is given with its corner. No figure
comes from a model, which is not built yet.

@@ROWS@@

@@TIMES@@ The open items are listed in signoff/pending.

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
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (about 25 minutes on 4 cores) |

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
