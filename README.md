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

Every figure below comes from the schematic (no layout is drawn and no model is
built yet), from the sign-off run that `.ci/run` made on a clean clone of commit
c0d3d3f on 2026-12-25, verdict SIGNOFF OPEN. The worst figure of each row is
given with its corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tempco_trimmed | at most 20 ppm/C | 4.46 ppm/C | fast_hot | met on the schematic; binding on the extracted core, which is not drawn yet |
| tempco_typical (stretch) | at most 10 ppm/C | 4.31 ppm/C | typical | met |
| sigma_untrimmed | at most 8 mV | 4.35 mV | typical, 30 samples | met |
| sigma_untrimmed_stretch (stretch) | at most 5 mV | 4.35 mV | typical, 30 samples | met |
| trim_residual | within 1.5 mV | +0.867 mV | typical, sample 29 | met |
| output_typical | within 3 mV | +0.004 mV | typical | met |
| output_every_corner | within 24 mV | -3.67 mV | fast_hot, 10 us ramp | met |
| startup_settle | at most 50 us | 2.50 us | fast_hot, 10 us ramp | met |
| startup_zero_state | at most 50 us | 8.96 us | slow_cold | met |
| phase_margin | at least 50 deg | 50.7 deg | slow_cold | met, but the slow_cold point came from ngspice's transient fallback and is not trusted (pending) |
| psrr_1k | at least 50 dB | 58.2 dB | slow_cold | met on the schematic; binding on the extracted core |
| supply_current | at most 60 uA | 31.8 uA | typical | met |
| npn_vce | at most 1.2 V | 0.744 V | slow_cold process, 3.6 V, 125 C | met |
| model_agreement | at most 0.5 mV | none | | pending: the model is not built |
| npn_vcb (own) | at least 0 V | 0.177 V | slow_cold | met |
| restart_output (own) | within 24 mV | -3.67 mV | fast_hot | met |
| supply_current_every_corner (own) | at most 60 uA | 46.7 uA | fast_hot | met |
| trim_every_corner (own) | within 1.5 mV | -0.739 mV | fast_hot | met |

The tests and the sign-off run took 237 s on 8 cores. The benches' wall times in that run,
taken from their run folders, were output 184 s (31 runs), trim 171 s (33 runs),
tempco 95 s, stability 81 s, headroom 23 s, startup 21 s, psrr 17 s and restart
11 s. The open items are listed in signoff/pending.

## Running

The project needs ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with
numpy, matplotlib and pytest, and `signoff`, the sign-off tool of the design
flow. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

| Command | Does |
|---|---|
| `make` | regenerates the core's netlist and runs the whole reference at typical, printing VREF (vref_v) and the supply current (idd_ua) |
| `make test` | runs pytest, then `signoff run` on each configuration in signoff/ |
| `make plots` | draws the datasheet curves from the records of the last `make test` |

The test command is `python3 -m pytest`. Continuous integration runs `.ci/run`,
which installs the Python packages, rebuilds the generated netlist and checks it
against the committed copy, runs the test command, and then `signoff run` on
each configuration in signoff/.

The specification names scipy for the Python work. No measurement uses it yet,
so it is not installed.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top cell, the datasheet target, and the script that types out the core's netlist |
| benches/ | the ngspice decks of the benches and the trim pin drivers |
| cairn_vref/ | measurements, trim search and the command benches in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and block notes |
| tests/ | pytest tests, with their inputs in tests/cases/ |
