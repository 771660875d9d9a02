# cairn-vref

cairn-vref is a curvature-corrected Brokaw bandgap reference on IHP SG13G2. It
runs from one 3.0 to 3.6 V supply and gives a 1.042 V reference at its base node,
which is the output pin, for the ADC, DAC, brown-out detector and LDOs of a
microcontroller. A diode-stacked branch injects current into the lower part of
R2 above about 60 C and lifts the falling hot end of the curve, and a 5-bit trim
on the R2 tap brings every part to the datasheet target at 27 C. A power-down
pin cuts every branch, and a supply monitor resets the reference through the
same path whenever the supply collapses, so that every fast supply return ends
as a wake.

## Block diagram

```
                      VDD
                       |
   +-------------------+--------+  X, Y  +-----------+  Z  +-----------+
   | load_mirror                +------->| error     +---->| follower  +--+-- VREF
   | MP2 (diode), MP1 on rppd   |        | amplifier |     | (5 uA)    |  |   5 pF
   | cascodes MC2, MC1 on vcg,  |        +-----+-----+     +-----------+  |
   | VCAS filtered to vcg       |              | Cc, Rz                   |
   +------+--------------+------+              |                          |
          | C2           | C1 <----------------+                          |
   +------+--------------+------------------------------------------+     |
   | brokaw_core: Q2 (32) Q1 (256) R1 R2a TAP R2b, 224 balance units |<----+
   | correction: VREF - Rfb - 32 diodes - 32 diodes - TAP            |
   | trim segments 16 8 4 2 1 at the grounded end of R2b             |<-- trim_switches <-- TRIM4..0
   +-----------------------------------------------------------------+
   startup: trickle from C1 and C2 (2:1) and a lift of vcg until a copy of
   the core current passes a weak reference; an always-on copy of that
   reference also feeds the VCAS replica

   PD --> supply_monitor --> rst, rstb to every block above; READY
          PD input with a weak pull-down, a Brokaw comparator on a divider
          of VDD with hysteresis, a 1.7 us hold and the reset logic
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| VREF | output | 1.0421 V | reference, for 5 pF and high-impedance loads; pulled to VSS in power-down |
| TRIM4..TRIM0 | input | 1.2 V logic | trim code, static after power-up |
| PD | input | VDD logic, from the always-on domain | power-down, active high; an undriven PD is held low inside by about 0.1 uA, so the reference starts by itself |
| READY | output | VDD logic, 1 pF | high while the reference is out of its reset (power-down, supply collapse and the 1.7 us hold after it) |

PD must come from the always-on domain: the 1.2 V domain's LDO and brown-out
detector start from VREF, so a PD from that domain would switch off the
reference of its own supply.

## Results

Every figure below comes from the whole reference with the drawn core extracted
(capacitance only) and the other blocks as schematics, unless it is marked as
coming from the model, from the sign-off run that `.ci/run` made on a clean
clone of commit 5ddd611, verdicts SIGNOFF PASS for brokaw_core and SIGNOFF OPEN
for cairn_vref, whose only open row is dip_overshoot (signoff/pending). The worst
figure of each row is given with its corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tempco_trimmed | at most 20 ppm/C | 4.42 ppm/C | fast_hot | met, extracted core |
| tempco_typical (stretch) | at most 10 ppm/C | 4.33 ppm/C | typical | met |
| sigma_untrimmed | at most 8 mV | 5.37 mV | typical, 30 samples | met |
| sigma_untrimmed_stretch (stretch) | at most 5 mV | 5.37 mV | typical, 30 samples | missed; a stretch row gates nothing (design notes, section 21) |
| trim_residual | within 1.5 mV | -0.927 mV | typical, sample 27 | met, with the model-driven search |
| output_typical | within 3 mV | +0.009 mV | typical | met |
| output_every_corner | within 24 mV | -3.66 mV | fast_hot, 10 us ramp | met |
| startup_settle | at most 50 us | 22.4 us | slow_cold, 10 us ramp | met |
| startup_zero_state | at most 50 us | 37.3 us | slow_cold | met |
| phase_margin | at least 50 deg | 87.9 deg | fast_hot | met |
| psrr_1k | at least 50 dB | 84.6 dB | slow_cold | met, extracted core |
| supply_current | at most 60 uA | 24.0 uA | typical | met |
| npn_vce | at most 1.2 V | 0.739 V | slow_cold process, 3.6 V, 125 C | met |
| model_agreement | at most 0.5 mV | 0.059 mV | typical, code 31 at -40 C | met, model against transistors |
| model_agreement_every_corner (own) | at most 0.5 mV | 0.101 mV | fast_hot, code 0 at 125 C | met, model against transistors |
| npn_vcb (own) | at least 0 V | 0.174 V | slow_cold | met |
| restart_output (own) | within 24 mV | -3.66 mV | fast_hot | met |
| load_step_recovery (own) | at most 5 us | 1.15 us | slow_cold | met |
| psrr_ac_1k (own) | at least 70 dB | 84.6 dB | slow_cold | met, AC analysis at a Newton point |
| noise_resistors (own) | at most 0 | 0 | every corner | met, all 73 checked poly resistors make noise |
| gain_margin (own) | at least 10 dB | 17.3 dB | slow_cold | met |
| tempco_over_mismatch (own) | at most 10 ppm/C | 8.82 ppm/C | typical, sample 20 | met |
| restart_over_mismatch (own) | at most 50 us | 40.3 us | slow_cold, sample 26 | met |
| supply_current_every_corner (own) | at most 60 uA | 35.1 uA | fast_hot | met |
| trim_every_corner (own) | within 1.5 mV | -0.733 mV | fast_hot | met |
| startup_overshoot (own) | at most 50 mV | 17.1 mV | fast_hot, 10 us ramp | met |
| restart_overshoot (own) | at most 50 mV | 8.1 mV | slow_cold | met |
| phase_margin_60 (own) | at least 60 deg | 87.9 deg | fast_hot | met, Newton points |
| mirror_pole (own) | at least 5 | 7.93 | fast_hot | met, pole at Y over the crossover |
| dip_settle (own) | at most 50 us | 23.6 us | slow_cold, 20 us dip | met |
| dip_overshoot (own) | at most 50 mV | 178 mV | typical, 2 us dip | missed; open in signoff/pending |
| psrr_1k_70 (own) | at least 70 dB | 84.6 dB | slow_cold | met, ripple transient |

The loop is compensated by Cc from Z to Q1's collector, so no compensation
current follows the supply. Its phase margin is 87.9, 90.4 and 93.3 degrees and
its gain margin 18.5, 17.7 and 17.3 dB at fast_hot, typical and slow_cold, and the
supply rejection at 1 kHz is 87.7, 84.6 and 90.5 dB at typical, slow_cold and
fast_hot in both the ripple transient and the AC analysis. The output overshoots
by at most 17.1 mV on the supply ramps, 8.1 mV from the zero-current state and
17.1 mV after a 20 us supply dip to 1.0 V. After a 2 us dip it overshoots by 178,
76 and 88 mV at typical, slow_cold and fast_hot, which misses the row of the
project's own (datasheet, section 11).

The model's own figures at typical (model bench, from the model): box tempco
92.5, 4.71 and 84.3 ppm/C at codes 0, 16 and 31, and a trim step of 1.40, 1.80
and 2.39 mV per code at -40, 27 and 125 C. Over 1000 model draws trimmed at
27 C by the model (make draws, on the records of the run above), the trimmed
tempco had a median of 5.0 ppm/C, a 99th percentile of 10.7 ppm/C and a worst of
12.4 ppm/C, and none passed 20 ppm/C. Over 200 transistor samples at typical
(make sigma, commit 8ed1a95, whose circuits are those of the run above) the
untrimmed sigma was 4.58 mV, with a 95 % interval of 4.17 to 5.08 mV (datasheet,
section 9).

The configuration brokaw_core signs off the drawn core alone: zero DRC errors,
an LVS match of 743 devices and 9 ports, 1966 fF of extracted wiring, a core
area of 43,240 um2, the ratio of the two collector currents from 0.994 to 1.009
over the corners (limits 0.95 to 1.05), and the project's own measure of two of
the kit's rules (layout/rules.py): LU.b met with 17.9 um to spare, and no space
beside a wide line under its limit, the smallest margins being 0.66 um on Metal4
and 0.56 um on Metal5. The planted faults are caught: the start-up fault by
startup_zero_state at every corner, the crossed trim bits by output_typical,
and the layout fault by LVS. signoff labels the whole reference's rows "on the
schematic" because four of its five blocks are not drawn yet (signoff/pending,
row extracted_label); every bench simulates the extracted core.

`.ci/run` took 12.9 minutes on 8 cores. The open items are listed in
signoff/pending. None of them is a row of the specification.

## Model

model/cairn_vref.va is the reference's behavioural model in Verilog-A, with the
pins of the top cell. It gives VREF from Q2's VBE at the core current, the
pair's delta VBE with the kit's NF(T), the gain of R2a over R1, the code's
segments and switches below the tap, the correction current above its knee
into that lower part of R2, and the line sensitivity. The trim code is read
from the pin levels. While PD is high, the model takes VREF to 0 V,
draws its power-down current and takes READY low. It uses
continuous-time operators only and is compiled by
OpenVAF (`make model`) and loaded by ngspice through signoff's `[spice] osdi`.

The model bench fits its parameters at the corner of the run from DC sweeps of
the core and the trim switches at their balance point, pins the pair's ratio,
the line sensitivity and the supply current on one transient of the whole
reference at 27 C, runs the model in ngspice, and compares it with the whole
reference on transistors from -40 to 125 C at codes 0, 16 and 31. The trim
bench pins the model on each sample's output at mid code, lets it predict the
code, and checks that code and its neighbours on the transistors. Every figure
that comes from the model says so, here, in the bench output and in the
datasheet.

The reference has no logic, since the trim code comes from pins, so there is no
logic bench and no OpenROAD flow.

## Running

The project needs ngspice, OpenVAF, Magic (through signoff's extraction), the
IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest
and the klayout module, a Python with the klayout module ($PYTHON_EXE) for the
kit's PCells, and `signoff`, the sign-off tool of the design flow. Only SIGNOFF
PASS, the last line of `signoff run`, is signed off.

| Command | Does |
|---|---|
| `make` | draws and extracts the core, compiles the model and runs the whole reference at typical, printing VREF (vref_v) and the supply current (idd_ua); a failed run fails |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make test` | runs pytest, then `signoff run` on each configuration in signoff/ |
| `make sigma` | runs the output bench on 200 mismatch samples at typical and gives the untrimmed sigma with its 95 % interval (about 8 minutes on 8 cores) |
| `make draws` | fits each mismatch sample of the last `make test` with the model's two mismatch terms and runs 1000 model draws through the trim and over temperature (about a minute) |
| `make plots` | draws the datasheet curves from the records of the last `make test` |
| `make crossings` | runs the start-up, restart, dip, shallow dip, power-down, monitor, output, headroom, loop, supply-rejection and trim switch benches at the 15 crossings of the specification's ranges, outside CI (CROSSING_JOBS runs at a time) |
| `make monitor_spread` | runs the supply monitor's bench on 100 mismatch samples at slow_cold with a seed that CI does not use, and gives the spread of its levels |

The test command is `python3 -m pytest`. Continuous integration runs `.ci/run`,
which installs the Python packages, rebuilds the generated netlist and checks it
against the committed copy, draws and extracts the core, compiles the model,
runs the test command, and then `signoff run` on each configuration in signoff/.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top cell, the datasheet target, and the script that types out the core's netlist |
| layout/ | the KLayout Python that draws the core, the script that puts selft=0 back into its extraction, and the project's own measure of the kit's rules LU.b and wide-line spacing |
| model/ | the Verilog-A model |
| benches/ | the ngspice decks of the benches, the trim pin drivers and the crossings configuration |
| cairn_vref/ | measurements, the model's fit, the trim search, the command benches and the long runs in Python |
| signoff/ | the sign-off configurations of the reference and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings and block notes |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
