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
| TRIM4..TRIM0 | input | 1.2 V logic | trim offset from mid code in two's complement (TRIM4 the sign), static once loaded; every pin low, as the pins sit while the 1.2 V domain is off, gives mid code |
| PD | input | VDD logic, from the always-on domain | power-down, active high; an undriven PD is held low inside by about 0.1 uA, so the reference starts by itself |
| READY | output | VDD logic, 1 pF | high while the reference is out of its reset (power-down, supply collapse and the 1.7 us hold after it) |

PD must come from the always-on domain: the 1.2 V domain's LDO and brown-out
detector start from VREF, so a PD from that domain would switch off the
reference of its own supply.

## Results

Every figure below comes from the whole reference with the drawn core extracted
(capacitance only) and the other blocks as schematics, unless it is marked as
coming from the model, from the sign-off run of commit 0831e59 (`signoff run`
on each configuration in a checkout of that commit, after `make`): SIGNOFF PASS
for brokaw_core and SIGNOFF PASS for cairn_vref, 48 of 48 rows met and the three
planted faults caught. The worst figure of each row is given with its corner; rows marked
(own) are the project's own.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tempco_trimmed | at most 20 | 4.272 ppm/C | slow_cold | met |
| sigma_untrimmed | at most 8 | 5.321 mV | typical, sigma of 30 samples | met |
| trim_residual | at least -1.5, at most 1.5 | -1.032 mV | typical sample 6 | met |
| output_typical | at least -3, at most 3 | -0.01217 mV | typical | met |
| output_every_corner | at least -24, at most 24 | -3.763 mV | fast_hot ramp=10u | met |
| startup_settle | at most 50 | 17.79 us | slow_cold ramp=10u | met |
| startup_zero_state | at most 50 | 12.46 us | slow_cold | met |
| phase_margin | at least 50 | 84.39 deg | fast_hot | met |
| psrr_1k | at least 50 | 83.24 dB | slow_cold | met |
| supply_current | at most 60 | 25.05 uA | typical | met |
| npn_vce | at most 1.2 | 1.160 V | slow_cold temp=125 vdd=3.6 | met |
| model_agreement | at most 0.5 | 0.07383 mV | typical | met |
| npn_vcb (own) | at least 0 | 0.1732 V | slow_cold | met |
| restart_output (own) | at least -24, at most 24 | -3.775 mV | fast_hot | met |
| load_step_recovery (own) | at most 5 | 1.827 us | fast_hot | met |
| psrr_ac_1k (own) | at least 70 | 83.24 dB | slow_cold | met |
| model_agreement_every_corner (own) | at most 0.5 | 0.09564 mV | fast_hot | met |
| noise_resistors (own) | at most 0 | 0 | typical | met |
| gain_margin (own) | at least 10 | 15.39 dB | slow_cold | met |
| tempco_over_mismatch (own) | at most 10 | 8.805 ppm/C | typical sample 20 | met |
| restart_over_mismatch (own) | at most 50 | 12.77 us | slow_cold sample 9 | met |
| supply_current_every_corner (own) | at most 60 | 36.86 uA | fast_hot | met |
| trim_every_corner (own) | at least -1.5, at most 1.5 | -0.73 mV | fast_hot | met |
| startup_overshoot (own) | at most 50 | 24.88 mV | fast_hot ramp=1m | met |
| restart_overshoot (own) | at most 50 | 16.16 mV | slow_cold | met |
| phase_margin_60 (own) | at least 60 | 84.39 deg | fast_hot | met |
| mirror_pole (own) | at least 5 | 5.702 | fast_hot | met |
| dip_settle (own) | at most 50 | 15.38 us | slow_cold dip=20u | met |
| dip_overshoot (own) | at most 50 | 16.17 mV | slow_cold dip=20u | met |
| psrr_1k_70 (own) | at least 70 | 83.24 dB | slow_cold | met |
| code_load_settle (own) | at most 50 | 1.783 us | fast_hot code=6 ramp=10u | met |
| code_load_overshoot (own) | at most 50 | 1.917 mV | fast_hot code=6 ramp=10u | met |
| dip_shallow_settle (own) | at most 50 | 15.2 us | slow_cold depth=1.8 | met |
| dip_shallow_overshoot (own) | at most 50 | 16.14 mV | slow_cold depth=1.8 | met |
| restart_settle_25 (own) | at most 25 | 12.46 us | slow_cold | met |
| restart_rails (own) | at most 50 | 0.4775 mV | slow_cold | met |
| pd_current_typical (own) | at most 0.1 | 0.01123 uA | typical pulse=100u | met |
| pd_current (own) | at most 2 | 0.02106 uA | fast_hot pulse=100u | met |
| pd_output (own) | at most 10 | 0.05403 mV | fast_hot pulse=100u | met |
| wake_settle (own) | at most 25 | 15.44 us | slow_cold pulse=100u | met |
| wake_overshoot (own) | at most 50 | 16.17 mV | slow_cold pulse=100u | met |
| pd_pulse (own) | at least -1, at most 1 | -0.0004246 mV | slow_cold pulse=1u | met |
| lv_stress (own) | at most 1.32 | 0.414 V | slow_cold pulse=1u | met |
| wake_over_mismatch (own) | at most 25 | 15.84 us | slow_cold sample 16 | met |
| npn_vce_wake (own) | at most 1.2 | 1.160 V | slow_cold temp=125 vdd=3.6 | met |
| release_level (own) | at most 2.95 | 2.838 V | slow_cold | met |
| hysteresis (own) | at least 50 | 64.6 mV | fast_hot | met |
| headroom_margin (own) | at least 0.1 | 0.3737 V | slow_cold | met |
| tempco_typical (stretch) | at most 10 ppm/C | 4.234 ppm/C | typical | met |
| sigma_untrimmed_stretch (stretch) | at most 5 mV | 5.321 mV | typical, 30 samples | missed; a stretch row gates nothing (design notes, section 21) |

The power-down current is 11.2 nA at typical, 9.1 nA at slow_cold and 21.1 nA at
fast_hot, and the output in power-down stays within 0.054 mV of ground. The wake
from PD falling settles within 1 mV in 4.9, 15.4 and 3.4 us at typical,
slow_cold and fast_hot, and within 15.8 us over 30 samples at slow_cold (wake
bench, powered up into power-down), with at most 16.2 mV of overshoot; 50 us after PD pulses of 1 and 100 us the output is
back within 0.001 mV. The supply monitor trips at 2.746, 2.766 and 2.726 V and
releases at 2.815, 2.838 and 2.791 V (hysteresis 64.6 to 72.1 mV), holds the
reset for about 1.7 us after the supply reads good, and draws 0.8 to 2.2 uA,
which the supply current includes; over 100 mismatch samples at slow_cold (make
monitor_spread, outside CI) its release level reads at most 2.909 V, with a
sigma of 23.3 mV. Every supply dip and start-up settles within
17.8 us at every corner: 2 and 20 us dips to 1.0 V and 2 us dips to 1.8 V and to
30 mV above the trip level overshoot by at most 16.2 mV, the restart from the
zero-current state by at most 16.2 mV and the ramps by at most 24.9 mV. At
3.6 V and 125 C the largest collector to emitter voltage of any npn is 1.160 V
(slow devices and passives), reached as the core turns on at power-up and on
the wake; the settled value is 0.738 V. A trim
code loaded 30 us after the ramp (code 6) settles within 1.8 us with at most
1.9 mV of overshoot. The loop keeps 84.4 to 89.8 degrees of phase margin and
15.4 to 17.0 dB of gain margin, the pole at Y stands 5.70 to 6.23 times above
the crossover, and the supply rejection at 1 kHz is 83.2 to 87.4 dB (datasheet,
sections 4 and 12). In the on state the power-down devices move VREF by less
than 0.01 uV at fast_hot (design notes, section 50).

Power-up: the trim pins are low until the 1.2 V domain has loaded its trim
register, and every pin low is mid code, so the output meanwhile is the
untrimmed one. The start-up bench models that domain: after a 10 us supply ramp
the pins stay low for 30 us, then code 6 is loaded. Before the load the output
reads -0.011, +3.10 and -3.81 mV against the target at typical, slow_cold and
fast_hot; the load steps it by 18.1, 13.9 and 24.7 mV and it settles within
1 mV in 1.6, 0.7 and 1.8 us.

The model's own figures at typical (model bench, from the model): box tempco
92.5, 4.71 and 84.4 ppm/C at codes 0, 16 and 31.

Trimmed tempco over a population (make tempco_groups, 100 mismatch samples at
typical with seed 11, which CI does not use, each trimmed by the trim search at
27 C; transistors): before MP1 and MP2 took 1.5 times their area, their
threshold mismatch was 71 % of the variance of the trimmed slope, the npn pair
11 % and the trim step's quantisation 25 %, every other group below 0.5 %, and
two samples lay above 10 ppm/C. On the final circuits (commit 809ee5d) the
trimmed tempco reads 3.44 to 13.13 ppm/C, median 4.45, 90th percentile 6.33,
99th 9.30 ppm/C, with one sample of the 100 (sample 110036, 13.13 ppm/C) above
10 ppm/C, which is the bound of at most 1 %. The model's 1000 draws fitted to
that population (make draws, from the model) read 7.08 and 9.99 ppm/C at the
90th and 99th percentiles, with 1.0 % above 10 ppm/C (datasheet, section 9;
design note 63).

make sigma (200 samples at typical, CI's seed, transistors, commit 809ee5d)
gives an untrimmed sigma of 4.54 mV, 4.14 to 5.04 mV at 95 %, against the goal
of 4.0 mV.

The configuration brokaw_core signs off the drawn core alone: zero DRC errors,
an LVS match of 743 devices and 9 ports, a core area of 43,240 um2, and the
project's own measure of two of the kit's rules (layout/rules.py). The planted
faults are caught: the start-up fault by startup_zero_state, the crossed trim
pins by model_agreement (57.5 mV against at most 0.5 mV), the hysteresis switch
on the wrong phase by hysteresis (-18.9 to 9.7 mV against at least 50 mV), and
the layout fault by LVS. signoff
labels the whole reference's rows "on the schematic" because five of its six
blocks are not drawn yet (signoff/pending, row extracted_label); every bench
simulates the extracted core.

`.ci/run` took 31.7 minutes on 8 cores on commit 2b6c709 (tests and sign-off
1844 s, the reference's rows 1554 s, its faults 237 s), over the 30 minutes
that the project allows (signoff/pending, row ci_time; design notes, section
63). The open items are listed in signoff/pending. None
of them is a row of the specification.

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
| `make tempco_groups` | runs the tempco bench on 100 mismatch samples at typical (seed 11) with every device varied, and again with each device group's mismatch alone, and gives each group's share of the trimmed slope's spread (about 1 h 45 min on 8 cores) |
| `make draws` | fits each sample of the population of `make tempco_groups` with the model's two mismatch terms, using the model's typical parameters from the last `make test` (DRAWS_RECORDS), runs 1000 model draws through the trim and over temperature, and prints the percentiles of both (about a minute) |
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
