.. ----------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the cairn-vref bandgap reference
.. ----------------------------------------------------------------------------

============================
cairn-vref bandgap reference
============================

1. Description
==============

cairn-vref is a curvature-corrected Brokaw bandgap reference on IHP SG13G2 for
the ADC, DAC, brown-out detector and LDOs of a microcontroller. A 1:8 pair of
npn13G2 arrays (32 and 256 unit devices) sits on sg13_hv NMOS cascodes under an
sg13_hv PMOS mirror whose devices stand on 45.6 kOhm rppd source resistors. A
PMOS sense pair of three units a side on one tail resistor drives the base node
through an sg13_hv NMOS source follower. The base node is the output. The loop is
compensated by a 1.6 pF capacitor from the amplifier's output to Q1's collector,
the source of a cascode, so that no compensation current follows the supply, and
the cascode gates are driven through an RC filter so that this collector stays
still. Above about 60 C two stacks of 32 diode-connected npn13G2 units pass a
current from the output through Rfb into the tap of R2, which lifts the falling
hot end of the curve. A 5-bit trim of binary-weighted rppd segments at the
grounded end of R2 brings every part to the target at 27 C.

A power-down input, PD, at VDD level from the always-on domain, cuts every
branch and pulls VREF to VSS. A supply monitor asserts the same internal reset
while the supply is below about 2.75 V and for about 1.7 us after it returns,
so that every fast supply return ends as a wake from power-down, and its READY
output tells the always-on domain when the reference is out of that reset
(section 12).

The Brokaw core (the npn arrays with their dummies, R1, R2 with the trim
segments, and the correction branch) is drawn. Every figure of this datasheet
comes from the whole reference with the extracted core in ngspice, with the
other blocks as schematics with estimated wire loads and junction areas, unless
it is marked as coming from the Verilog-A model. The runs are named with each
table.

The block diagram below shows the six blocks and their nets.

.. code-block:: text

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



2. Pins
=======

The pins are listed in the following table.

=============  =========  ===============  ============================================
Pin            Direction  Level            Function
=============  =========  ===============  ============================================
VDD            supply     3.0 to 3.6 V     analog supply
VSS            supply     0 V              ground and substrate
VREF           output     1.0421 V         reference, for 5 pF and high-impedance loads
TRIM4..TRIM0   input      1.2 V logic      trim offset from mid code in two's
                                           complement, TRIM4 the sign (section 5);
                                           every pin low gives mid code
PD             input      VDD logic        power-down, active high; held low inside
                                           by about 0.1 uA when undriven (section 12)
READY          output     VDD logic        high while the reference is out of its
                                           reset; buffered for 1 pF (section 12)
=============  =========  ===============  ============================================

3. Operating conditions
=======================

The corners of the sign-off run are given in the following table. The trim pins
are driven through 1 kOhm from a source at vdd_core.

==========  =======  ======  ======  ============  =========
Corner      Process  VDD     Temp    Passives      vdd_core
==========  =======  ======  ======  ============  =========
typical     tt       3.3 V   27 C    typical       1.2 V
slow_cold   ss       3.0 V   -40 C   wcs           1.08 V
fast_hot    ff       3.6 V   125 C   bcs           1.32 V
==========  =======  ======  ======  ============  =========

The blocks were also run at six crossings of these ranges (slow devices with
fast passives, fast devices at 3.0 V and more), and every block worked there.
The crossings document gives that run.

4. Electrical characteristics
=============================

The figures of the following table come from the sign-off run of commit 0831e59
(`signoff run` on each configuration in a checkout of that commit, after `make`;
verdicts SIGNOFF PASS for brokaw_core and for cairn_vref). Each gives the least
and the greatest value over the three corners, or over the 30 mismatch samples
where noted. The source column says whether a figure comes from the whole
reference with the extracted core (ext) or from the Verilog-A model (model). The
power-down current's limit is 0.1 uA at typical and 2 uA at every corner.

=====================================  =========  =========  =======  ======  ==========================
Parameter                              Least      Greatest   Unit     Source  Limit
=====================================  =========  =========  =======  ======  ==========================
Output at mid code, typical            1042.09    1042.09    mV       ext     target 1042.1
Output at mid code, corners            1038.34    1045.16    mV       ext     within 24 of target
Output sigma before trim, 30 samples   5.32                  mV       ext     at most 8
Residual after trim, 30 samples        -1.032     +1.023     mV       ext     within 1.5
Chosen code, 30 samples                11         22                  ext
Box tempco after trim                  3.60       4.27       ppm/C    ext     at most 20
Box tempco after trim, 30 samples      3.51       8.81       ppm/C    ext     at most 10 (own row)
Model less transistors, -40 to 125 C   -0.096     -0.067     mV       both    at most 0.5
Settling from a 10 us or 1 ms ramp     0          17.8       us       ext     at most 50
Overshoot from a 10 us or 1 ms ramp    0.00       24.9       mV       ext     at most 50 (own row)
Settling from the zero-current state   1.5        12.5       us       ext     at most 25 (own row)
Same, 30 samples at slow_cold          12.1       12.8       us       ext     at most 50 (own row)
Overshoot from the zero-current state  0.00       16.2       mV       ext     at most 50 (own row)
Settling after any supply dip          0.17       15.4       us       ext     at most 50 (own rows)
Overshoot after any supply dip         0.00       16.2       mV       ext     at most 50 (own rows)
Wake from power-down                   3.4        15.4       us       ext     at most 25 (own row)
Same, 30 samples at slow_cold          14.9       15.8       us       ext     at most 25 (own row)
Overshoot of the wake                  0.00       16.2       mV       ext     at most 50 (own row)
Supply current in power-down           9.1        21.0       nA       ext     at most 100 typical, 2000
VREF in power-down                     0.002      0.054      mV       ext     at most 10 (own row)
Phase margin, 5 pF                     84.4       89.8       deg      ext     at least 60 (own row)
Gain margin, 5 pF                      15.4       17.0       dB       ext     at least 10 (own row)
Unity-gain frequency                   0.91       1.13       MHz      ext
Pole at Y over unity-gain frequency    5.70       6.23                ext     at least 5 (own row)
Recovery from a 2 uA load step         1.18       1.83       us       ext     at most 5 (own row)
PSRR at 1 kHz, supply ripple           83.2       87.3       dB       ext     at least 70 (own row)
PSRR at 1 kHz, AC analysis             83.2       87.4       dB       ext     at least 70 (own row)
PSRR at 10 kHz, AC analysis            63.4       68.4       dB       ext
PSRR at DC, AC analysis                94.0       100.8      dB       ext
Line regulation, 3.0 to 3.6 V          -0.0251    -0.0071    mV/V     ext
Supply current                         17.7       36.9       uA       ext     at most 60 (own row)
Supply current, typical                25.1                  uA       ext     at most 60
Largest npn Vce, 3.6 V and 125 C       0.999      1.160      V        ext     at most 1.2
Same, settled                          0.736      0.738      V        ext
Smallest npn Vcb                       0.173      0.273      V        ext     at least 0
Least saturation margin                0.374      0.568      V        ext     at least 0.1 (own row)
Noise density at 1 kHz                 153        201        nV/rtHz  ext
Noise from 0.1 to 10 Hz, rms           8.6        13.5       uV       ext
Noise from 10 Hz to 100 kHz, rms       44.0       53.5       uV       ext
=====================================  =========  =========  =======  ======  ==========================

The largest npn Vce is the peak over the power-up (headroom bench) and over the
wake from power-down (wake bench), which both reach it as the core turns on;
the settled value is given below it.

The stretch goal of 5 mV on the untrimmed sigma is missed on these 30 samples
(5.32 mV), and the stretch goal of 10 ppm/C at typical is met (4.23 ppm/C). The
rows marked as the project's own are held by the sign-off configuration in
addition to the specification's. The agreement of the model is held at typical
by the specification and at every corner by a row of the project's own. The
untrimmed sigma over 200 samples is given in section 9.

5. Trim
=======

The code runs from 0 to 31, and a set bit of the code shorts its segment, so
code 0 gives the highest output and code 31 the lowest. Mid code 16 is the
untrimmed setting. The pins carry the code less 16 as a two's-complement offset
from -16 to +15: TRIM4 is the inverse of the code's top bit and TRIM3 to TRIM0
are its lower bits, so every pin low gives mid code. The pins are low from
power-up until the 1.2 V domain has loaded its trim register, and the 1.2 V
LDO, which starts from VREF, then sees the untrimmed output, not that of code 0
(26 to 67 mV higher). The MSB's switch is an sg13_hv device whose gate a ratioed
stage drives to VDD while TRIM4 is low; the stage draws about 1.1 uA from VDD
while TRIM4 is high, which the supply current includes, and it is cut in
power-down. Some codes and their pins are given in the following table.

=====  ============  ============  ================================
Code   Offset        TRIM4..0      Output against mid code
=====  ============  ============  ================================
0      -16           10000         about +16 steps, the highest
15     -1            11111         about +1 step
16     0             00000         untrimmed
17     +1            00001         about -1 step
31     +15           01111         about -15 steps, the lowest
=====  ============  ============  ================================

The trim is made at 27 C.
The model is fitted from the core at 27 C and pinned on the part's own output
at mid code, it predicts the code, and that code and its two neighbours are
measured on the transistors. Where the best measured code lies at an end of the
measured run, the next code out is measured too.

The range, the step and the chosen code at each corner are given in the
following table, from the same run. The range is the output at codes 0 and 31
less the target, and the step is the mean of one code at 27 C.

==========  ============  ============  ==========  ===========  ===============  ======
Corner      Code 0        Code 31       Step        Chosen code  Residual         Runs
==========  ============  ============  ==========  ===========  ===============  ======
typical     +28.85 mV     -26.87 mV     1.798 mV    16           -0.012 mV        3
slow_cold   +33.28 mV     -21.42 mV     1.764 mV    19           -0.258 mV        4
fast_hot    +26.72 mV     -30.20 mV     1.836 mV    15           -0.731 mV        3
==========  ============  ============  ==========  ===========  ===============  ======

The range and the step come from the model and the residual from the
transistors. Over the 30 mismatch samples at typical the model predicted the
chosen code in 29 samples, the codes ran from 11 to 22, and each sample took
three transistor runs (10 samples) or four (20 samples).

6. Output noise
===============

The noise bench finds the operating point of the whole reference at mid code
by Newton's method from a nodeset of its settled state, fails when ngspice falls
back to its transient method, and runs one noise analysis from 0.05 Hz to 1 MHz
at 20 points a decade. The density is integrated in Python over the
per-frequency curves, because ngspice 45's integrated summary gives wrong
per-device totals for the kit's resistors. Every one of the 74 poly resistors
with its two ends on different nets makes noise at every corner (the 4 dummy
resistors of the core have both ends on VSS). The figures of the following
table come from the sign-off run of section 4. The peak-to-peak value is taken
as 6.6 times rms.

==========  ==============  ===================  ===================  ======================
Corner      At 1 kHz        0.1 to 10 Hz, rms    0.1 to 10 Hz, p-p    10 Hz to 100 kHz, rms
==========  ==============  ===================  ===================  ======================
typical     172 nV/rtHz     10.5 uV              69.1 uV              47.9 uV
slow_cold   153 nV/rtHz     8.6 uV               56.9 uV              44.0 uV
fast_hot    201 nV/rtHz     13.5 uV              89.4 uV              53.5 uV
==========  ==============  ===================  ===================  ======================

The share of each device was measured on the earlier mirror (100 um2 devices
over 22.8 kOhm), where the flicker noise of MP1 and MP2 made 98 % of the power
from 0.1 to 10 Hz at typical. It was not measured again for the present mirror
(0.1 to 10 Hz at typical: 13.4 uV rms then, 12.9 uV with 49 um2 devices over
45.6 kOhm, 10.5 uV with the present 74 um2 devices).

7. Typical curves
=================

The curves are drawn by the generator cairn_vref/plots.py (make plots) from the
records of the sign-off run of section 4 (commit 0831e59), all with the
extracted core.

The output after the trim at 27 C is shown against temperature at each corner.

.. image:: figures/tempco.png

The trimmed tempco of the 30 mismatch samples at typical is shown below, each
sample trimmed alone at 27 C.

.. image:: figures/mismatch.png

The output against the trim code at -40, 27 and 125 C is shown at typical. The
lines come from the model and the points from the transistors.

.. image:: figures/code.png

The start-up from a 10 us and a 1 ms supply ramp and from the imposed
zero-current state with the supply up is shown at each corner.

.. image:: figures/startup.png

The output through supply dips to 1.0 V of 2 us and of 20 us, and of 2 us to
1.8 V and to 30 mV above the trip level, is shown at each corner in section 12,
with the wake from power-down.

The return ratio of the Brokaw loop, broken at the base node with the 5 pF load,
is shown at each corner.

.. image:: figures/loop.png

The supply rejection from the AC analysis at a Newton point is shown at each
corner. The 5 pF load alone sets it above about 1 MHz.

.. image:: figures/psrr.png

The output's answer to a 2 uA load step with 100 ns edges at fast_hot is shown
below. It dips, overshoots once and settles within 0.1 mV in about 1 us.

.. image:: figures/step.png

The output noise density at mid code is shown at each corner.

.. image:: figures/noise.png

8. Behavioural model
====================

model/cairn_vref.va gives VREF against temperature, supply and trim code with
the pins of the top cell. It is static, uses continuous-time operators only, and
is compiled by OpenVAF. Resistances are in units of R2a, the string above the
tap, so the correction current appears as the voltage u that it would drop
across R2a. With T0 = 27 C, t = T/T0 and dT = T - T0, the model reads:

.. code-block:: text

   n(T)     = NF (1 + TNF dT)
   VBE2(T)  = VG - (VG - VBE0) t - XTI n(T) Vt ln t                  Q2 at the core current
   dVBE(T)  = n(T) Vt ln(8 RATIO) + VOS                              the 1:8 pair
   A(T)     = GAIN (1 + TGAIN dT) dVBE(T)                            drop across R2a
   s_k(T)   = 2^k LSB (1 + TLSB dT),  Ron(T) = RON (1 + TRON dT)     segment k, its switch
   R(code)  = R2B + sum over k of s_k (bit k low) or s_k Ron / (s_k + Ron) (bit k high)
   u        = SHARE A exp((Vs - VSTACK - 2 VBE2) / (2 NSTACK n Vt))  diode stacks at Vs
   u        = (VBE2 + A - Vs) / (RFB (1 + TFB1 dT + TFB2 dT^2))      feed resistor
   VREF     = VBE2 + A + R(code) (A + u) + LINE (VDD - VDD0)

The stack voltage Vs is an internal node that the simulator solves. A pin is
high above 0.55 V, through a logistic of 10 mV; bits 3 to 0 of the code are
their pins, and bit 4 is high while TRIM4 is low (section 5). The trim step is
A(T) times the segment, so it is PTAT, and the lift of the correction is u
times R(code), so it depends on the code.

The parameters are fitted at each corner by the model bench. The core and the
trim switches alone are swept at their balance point, where the two collector
currents are equal, at nine temperatures from -40 to 125 C (code 16) and at
codes 0, 15 and 31 at -40, 27 and 125 C. NF and TNF come from delta VBE, then
VG, VBE0 and XTI from VBE2, GAIN and TGAIN from the drop across R2a, the string's
values from each code's tap voltage over code 16's, and the correction branch
from the tap voltage and the drops across the feed resistor and the stacks.
RATIO, LINE and IDD come from one transient of the whole reference at 27 C,
which settles at a second supply 0.3 V away and then at the corner's. VOS is
zero in the fitted model and only serves the model draws of section 9.
The fitted parameters of each corner are given in the following table, from
the model bench of the sign-off run of section 4. R2B, LSB, RON and RFB are in
units of R2a.

==========  ==============  ==============  ==============  ======
Parameter   typical         slow_cold       fast_hot        Unit  
==========  ==============  ==============  ==============  ======
VG          0.987641        0.987855        0.987512        V
VBE0        0.618725        0.624178        0.615367        V
XTI         2.87797         2.86219         2.88733
NF          1.02326         1.02327         1.02325
TNF         0.000167352     0.000167314     0.00016736      1/K
AREA        8               8               8
RATIO       0.999861        0.999895        0.999762
VOS         0               0               0               V
GAIN        3.19945         3.19923         3.1996
TGAIN       -1.68524e-07    -2.63685e-07    -1.15662e-07    1/K
R2B         1.24991         1.24976         1.25
LSB         0.0102669       0.0100867       0.0104923
TLSB        -0.000221728    -0.000209787    -0.000230685    1/K
RON         0.000371974     0.000424634     0.000403851
TRON        0.0021687       0.00107963      0.0044791       1/K
RFB         38.6934         41.5938         43.9383
TFB1        -0.00377858     -0.0038379      -0.00596822     1/K
TFB2        2.49228e-05     2.89446e-05     2.63479e-05     1/K2
SHARE       0.5             0.5             0.5
VSTACK      0.031621        0.0386022       -0.00113179     V
NSTACK      1.10277         1.13081         0.976801
VDD0        3.3             3               3.6             V
LINE        -1e-05          -1.33333e-05    -1.33333e-05    V/V
IDD         2.50534e-05     2.2369e-05      2.83035e-05     A
IDD_PD      7.33532e-10     6.58782e-10     4.20885e-09     A
==========  ==============  ==============  ==============  ======

The correction branch's parameters are effective values that put the lift on
the core's balance points, not the devices' own. The model meets the
transistors within 0.1 mV at every corner. LINE is resolved only to 3.3 uV/V,
because the transient's output is printed to 1 uV over a 0.3 V step; since the
MSB's switch is driven from VDD, it reads -10.0 uV/V at typical and -13.3 uV/V
at the other corners (design notes, section 61). The supply rejection of section 4 gives the line sensitivity better.

The model's agreement with the whole reference on transistors and its own
figures are given in the following table, from the same run. The agreement is
the largest difference at codes 0, 16 and 31, at 27 C and at every 11 C from
-40 to 125 C. The other figures come from the model alone. The trimmed tempco is that
of the code the model chooses at 27 C.

==============================  ===========  ===========  ===========
Figure                          typical      slow_cold    fast_hot
==============================  ===========  ===========  ===========
Model less transistors, worst   -0.074 mV    -0.067 mV    -0.095 mV
Where                           31, -40 C    31, -40 C    31, -40 C
Fit less core balance, worst    0.064 mV     0.060 mV     0.072 mV
Box tempco at code 0            92.6 ppm/C   105.8 ppm/C  86.4 ppm/C
Box tempco at code 16           4.76 ppm/C   18.52 ppm/C  8.30 ppm/C
Box tempco at code 31           84.4 ppm/C   66.9 ppm/C   94.2 ppm/C
Step per code at -40 C          1.402 mV     1.375 mV     1.435 mV
Step per code at 27 C           1.798 mV     1.764 mV     1.836 mV
Step per code at 125 C          2.386 mV     2.344 mV     2.433 mV
Code chosen at 27 C             16           19           15
Box tempco after that trim      4.76 ppm/C   4.80 ppm/C   4.09 ppm/C
==============================  ===========  ===========  ===========

With TRIM4 and TRIM3 crossed in the top cell (the planted circuit fault), every
pin low still gives mid code, so the untrimmed rows pass, but codes 0 and 31
set the strings of codes 24 and 7. The sign-off configuration catches that fault
through model_agreement, which read 57.5 mV at typical in the sign-off run of
section 4.

9. Records outside CI
=====================

The following records are too long for CI. Each is a make target, and its
result is given with the command that made it. Every figure of this section
comes from the transistors on the whole reference with the extracted core and
the other blocks as schematics, unless it is marked as coming from the model.

Trimmed tempco over a population
--------------------------------

`make tempco_groups` runs the tempco bench (each sample's own trim search at
27 C, then -40 to 125 C) on 100 mismatch samples at typical with seed 11, which
CI does not use, once with every device varied and once with each device
group's mismatch alone (design notes, section 63). The residual slope is the
least-squares slope of the trimmed curve. The trim's step is PTAT, so a trim
error e at 27 C carries a slope of e over 300.15 K; each group's slope is given
without that part, which has its own row. The shares are of the variance of
the slope with every device varied, which adds up over independent groups. The
following table was made before the mirror's devices grew (commit acdee87,
``make tempco_groups``).

============  ==========  ==========  ==========  ===========  =======
Group         Tempco      Tempco      Tempco      Slope sigma  Share
              median      90th pct.   worst       (uV/C)       (%)
============  ==========  ==========  ==========  ===========  =======
npn pair      4.46        5.49        7.46        1.172        10.6
R1, R2, trim  4.31        4.98        6.47        0.185        0.3
mirror        4.70        9.18        11.40       3.023        70.9
cascodes      4.43        4.43        4.44        0.001        0.0
sense pair    4.43        4.43        4.43        0.002        0.0
correction    4.43        4.43        4.43        0.116        0.1
quantisation                                      1.792        24.9
every device  4.57        6.82        13.14       3.592        100
============  ==========  ==========  ==========  ===========  =======

The tempco columns are in ppm/C. The groups are the npn pair (Q1, Q2 and the
balance units), R1, R2 and the trim segments, MP1 and MP2 with their source
resistors, the cascodes with the VCAS replica, the sense pair with its NMOS
load, and the correction's diode stacks and Rfb. A group's tempco columns
include a common shift of +0.2 ppm/C from the kit's resistor cards, which put
every resistor outside the group one sigma high. MP1 and MP2 then took 1.5
times their area, and the same command on the final circuits, with the mirror
alone and every device (``make tempco_groups GROUPS=mirror
GROUP_DIR=build/long/groups_final``, commit 809ee5d), gave the following.

============  ==========  ==========  ==========  ===========  =======
Group         Tempco      Tempco      Tempco      Slope sigma  Share
              median      90th pct.   worst       (uV/C)       (%)
============  ==========  ==========  ==========  ===========  =======
mirror        4.51        8.64        11.16       2.458        57.9
quantisation                                      1.688        27.3
every device  4.45        6.33        13.13       3.230        100
============  ==========  ==========  ==========  ===========  =======

The mirror's slope sigma fell by the factor 0.813, against one over the root of
1.5, 0.816, and the slope's sigma with every device from 3.59 to 3.23 uV/C. The
trim is now the trim search, so the quantisation's sigma of 1.69 uV/C is that
of a uniform half step. Over these 100 samples the trimmed tempco reads 3.44 to
13.13 ppm/C: the 90th percentile is 6.33 ppm/C, the 99th 9.30 ppm/C, and one
sample, 110036, lies above 10 ppm/C (1 %, at the bound of at most 1 % of the
population). That sample reads 13.13 ppm/C, with a continuous-trim
slope of 7.64 uV/C (9.14 before the mirror grew) and a trim error of +0.84 mV,
which adds 2.8 uV/C. Before the mirror grew, two samples lay above 10 ppm/C
(13.14 and 11.35), the 90th percentile was 6.82 and the 99th 11.37 ppm/C, with
the model's code alone as the trim.

Model draws
-----------

`make draws` fits each of those 100 transistor samples of the final circuits
with the model's two mismatch terms, the pair's ratio (a PTAT part of delta
VBE) and VOS (a constant part), after taking off the nominal part's shape: its
trimmed curve on transistors less the model's, at most 0.067 mV, which the
model's typical fit from the core's balance states leaves and which the box
tempco still sees (4.76 ppm/C from the model at mid code, 4.23 from the
transistors). The model then lies within 0.030 mV of every sample's trimmed
curve. The ratio came out at 1.0011 with a sigma of 0.021, and VOS at +18 uV
with a sigma of 95 uV. 1000 pairs drawn from a normal law with that mean and
covariance (seed 1) are each trimmed at 27 C by the model alone, run from -40
to 125 C in ngspice, and given the nominal shape back. The command was ``make
draws DRAWS_POPULATION=build/long/groups_final/all/spec/tempco``, with
DRAWS_RECORDS at the records of the sign-off run of commit 2b6c709
for the model's typical parameters; the same command with the model bench's
records of commit c9f61ca (signoff sim, typical) gave the same figures.

==========================================  ===========  ===========
Trimmed tempco (ppm/C)                      Transistors  Model
                                            (100)        (1000)
==========================================  ===========  ===========
Median                                      4.45         4.49
90th percentile                             6.33         7.08
99th percentile                             9.30         9.99
Worst                                       13.13        13.93
Above 10 ppm/C                              1 %          1.0 %
==========================================  ===========  ===========

The 90th percentiles agree within 0.74 ppm/C and the 99th within 0.69 ppm/C.
Without the nominal shape the model's median lay 0.50 ppm/C above the
transistors' and its 90th percentile 1.05 ppm/C above. The draws' trim residual
reached 0.966 mV with a sigma of 0.538 mV, and their codes ran from 7 to 23.

Untrimmed sigma
---------------

The untrimmed sigma over 200 mismatch samples at typical comes from
`make sigma` (the output bench through `signoff sim` with 200 samples and CI's
seed, on the whole reference with the extracted core), run on the circuits of
commit 809ee5d.

==========================================  ===========
Figure over 200 mismatch samples            Value
==========================================  ===========
Untrimmed sigma                             4.54 mV
95 % interval of the sigma                  4.14 to 5.04 mV
Mean less the target                        +0.73 mV
Worst output less the target                -12.60 mV
==========================================  ===========

The interval comes from the chi-square law of the sample variance with 199
degrees of freedom. The goal of 4.0 mV lies below the interval: the npn array's
area spread sets most of it (4.3 mV in the architecture plan's budget, section 6
"Mismatch"), which the
mirror's larger devices do not touch (4.58 mV before them, on the circuits
before the power-down mode). The mean includes the +0.17 mV that the kit's
resistor mismatch cards add (section 11).

10. Layout
==========

The Brokaw core is written as KLayout Python from the kit's PCells
(layout/brokaw_core.py). Its 24 by 26 array of npn13G2 units holds Q1, Q2 and
the balance units in common centroid, with 112 dummy units (16 inside the plan
and a ring of 96 around it). The two correction stacks, R1, R2 and the trim
segments are placed beside the array. The core measures 165.1 by
261.8 um, an area of 43,240 um2, and has zero DRC errors and an LVS match in
the sign-off run of section 4 (configuration brokaw_core). The extraction is
capacitance only.

The project measures two of the kit's rules on the drawn core with its own
script (layout/rules.py), in the same run. Every part of the 688 N+ areas
outside a well lies within 2.1 um of a substrate tie, 17.9 um inside the 20 um
of LU.b. No space beside a wide line is under its limit. The smallest margins
are 0.66 um on Metal4 (0.9 um between the 0.6 um buses) and 0.56 um on Metal5
(0.8 um between the 0.4 um risers), and no other pair lies within 1 um of its
limit. The core draws no TopMetal2.

.. image:: figures/layout.png

11. Conditions and limitations
==============================

* Self-heating of the npn13G2 units is off (selft=0) in every bench, because the
  kit's thermal nodes stall the operating point at -40 C. With it on, the output
  moved by 21 uV at 27 C, 20 uV at 60 C and 30 uV at 125 C (typical, schematic).
  Magic's extraction drops the parameter, and it is put back before the
  extracted core is simulated.
* The trim switches leak across their segments at ff and 125 C, up to 84 nA
  for the lv switch of the 8-unit segment and 4.8 nA for the MSB's hv switch
  (switch bench at fast_hot, schematic). The effect is part of every fast_hot
  figure.
* The kit's mismatch cards place every rppd and rhigh resistor one sigma high
  on average, so the mean output of the mismatch samples sits about 0.17 mV
  above the nominal part's. The spread is not affected.
* The stretch rows' figures at typical rest on the 30 fixed-seed mismatch
  samples of the sign-off run.
* signoff labels every row of the whole reference "on the schematic", because
  five of its six blocks are not drawn yet and are simulated from their
  netlists. Every bench simulates the extracted core, and `.ci/run` checks that
  the tempco and psrr netlists of every corner hold it.
* A supply dip that falls below the supply monitor's trip level ends as a wake
  from the reset (section 12); one that stays above it returns without a reset.
  The dip benches cover 1.0 V for 2 and 20 us, and 1.8 V and 30 mV above each
  corner's trip level for 2 us. At the crossings the shallow dip's level follows
  the supply only, so it may lie below that crossing's trip level.
* The supply monitor's levels over mismatch come from make monitor_spread, run
  outside CI (section 12).
* The tempco and trim benches run the reference without the supply monitor, in
  its on state, since they judge VREF alone; every other bench runs the whole
  top cell.
* The tempco and model benches take the output from -40 to 125 C from one DC
  sweep of the temperature in 11 C steps, by Newton's method from a state
  settled at -40 C, at the sign-off options' reltol of 1e-4. Its points agree
  with a sweep at a reltol of 1e-6 within about 10 uV.
* The model draws of section 9 carry the spread of the pair's ratio and of a
  constant offset in delta VBE, fitted to the 100 transistor samples of make
  tempco_groups, and the nominal part's shape on transistors. Their other
  parameters are the typical fit's.

No row of the specification is open. The open items of the project are kept in
its pending list and are listed below.

======================  ==================================================================
Item                    State
======================  ==================================================================
extracted_label         five of the six blocks are not drawn yet, above
ci_time                 the sign-off run takes 31.7 minutes on 8 cores against the
                        project's 30 minutes
dip_shallow_no_reset_   a 2 us dip to 30 mV above the trip level still resets the
fast_hot                reference at fast_hot (section 12)
crossings_*             two rows missed at crossings that they do not bind: the
                        cascodes' saturation margin and the pole at Y with slow devices at
                        3.0 V and 125 C (crossings record)
kit_resistor_mismatch   the kit's resistor mismatch cards, above; not the project's to change
kit_drc_wide_spacing    the kit's DRC deck measures wide-line spacing with shielding, so the
                        space between two wide lines is never checked there; the project's
                        own measure of section 10 finds no violation
ngspice_noise_totals    ngspice's integrated noise summary is wrong for the kit's resistors;
                        the noise bench integrates the curves itself (section 6)
======================  ==================================================================

12. Power-down and supply-collapse reset
========================================

PD is a VDD-level input from the always-on domain, active high; its first
inverter switches near half the supply. A keeper holds a low PD once it has
switched, and a 1500 um long NMOS, gated by the supply, pulls an undriven PD
low with about 0.1 uA, so the reference starts by itself at power-up (the
start-up bench leaves PD undriven). With PD high the amplifier's tail and the
start-up's long PMOS are cut at the supply, X and Y are held at the supply, and
the collectors, VCAS, the cascode gates, Z, the start-up's sense node and VREF
(through 0.5 MOhm) are held at ground. The supply monitor is cut from the
supply and its nodes are grounded. READY is high only while the reference is out
of its reset; the microcontroller moves its LDO and brown-out detector to
another reference before it raises PD.

The supply monitor asserts the same reset while the supply is below its trip
level and for a hold of about 1.7 us after the supply reads good again, so that
every fast supply return ends as a wake from the state that the reset leaves.
Its comparator is a Brokaw pair of 8 and 64 npn13G2 units on a divider of the
supply, with a hysteresis segment that is shorted while the supply reads low.

Every figure of this section comes from the sign-off run of section 4 (commit
0831e59), the whole reference with the extracted core, except the monitor's own
figures, which come from its block bench in the same run (schematic), and the
spread of its levels, which comes from make monitor_spread.

The power-down mode is given in the following table; the wake starts from the
state that a PD pulse of 100 us leaves, and the PD pin figures come from the
monitor bench, whose PD driver lets go of the pin at 100 us. Over the 30
mismatch samples at slow_cold the wake comes from the wake bench, which powers
the reference up with PD high and lowers it at 30 us, and settles in 14.9 to
15.8 us. The nominal part woke in 15.69 us on that bench against 15.70 us after
the 100 us pulse, on the circuits before the mirror's larger devices (design
notes, section 60).

========================================  ==========  ==========  ==========  ========
Parameter                                 typical     slow_cold   fast_hot    Unit
========================================  ==========  ==========  ==========  ========
Supply current in power-down              11.2        9.1         21.1        nA
VREF in power-down, largest               0.006       0.002       0.054       mV
Wake, PD falling to within 1 mV           4.9         15.4        3.4         us
Wake overshoot, 1 and 100 us pulses       3.37        16.17       1.17        mV
Error 50 us after a 1 us pulse            -0.0000     -0.0004     -0.0000     mV
Error 50 us after a 100 us pulse          -0.0000     -0.0004     -0.0000     mV
Largest voltage on an sg13_lv device      0.3643      0.4137      0.2762      V
PD pin current, PD high                   0.104       0.096       0.099       uA
PD released to low, undriven pin          19.4        18.9        21.0        us
READY high after the driver lets go       21.4        21.7        22.9        us
PD rising to READY low                    4.3         4.3         5.0         ns
========================================  ==========  ==========  ==========  ========

The supply monitor's levels are given in the following table. The trip and
release levels come from a ramp of 1 V per 2 ms; the comparator lags the supply
by several us, so a faster ramp releases later (the 1 ms power-up row).

========================================  ==========  ==========  ==========  ========
Parameter                                 typical     slow_cold   fast_hot    Unit
========================================  ==========  ==========  ==========  ========
Trip level, falling supply                2.746       2.766       2.726       V
Release level, rising supply              2.815       2.838       2.791       V
Hysteresis                                69.3        72.1        64.6        mV
Release on the 1 ms power-up              2.849       2.871       2.821       V
Hold after the supply reads good          1.61        1.69        1.70        us
Fall past the trip before reset, 1 V/us   112         157         91          mV
Monitor's own current, on                 1.34        0.82        2.18        uA
Monitor's own current, PD high            0.30        0.27        2.09        nA
========================================  ==========  ==========  ==========  ========

The spread of the monitor's levels over mismatch comes from the following
command, which runs the monitor bench on 100 mismatch samples at slow_cold, the
corner with the highest release level, with a seed that CI does not use.

.. code-block:: text

   make monitor_spread CROSSING_JOBS=8

====================================  ==========  ==========================  ========
Figure over 100 samples, slow_cold    Mean        Sigma (95 % interval)       Worst
====================================  ==========  ==========================  ========
Trip level                            2.769 V     22.9 mV (20.1 to 26.6)      2.718 V
Release level                         2.841 V     23.3 mV (20.4 to 27.0)      2.909 V
Hysteresis                            72.5 mV     0.82 mV (0.72 to 0.95)      71.0 mV
====================================  ==========  ==========================  ========

The worst release level, 2.909 V, lies below the 2.95 V of release_level, and
the mean lies 4.7 sigma below it. The pair's offset moves both levels alike,
so the hysteresis hardly spreads. The run was made on commit 1af7cdb.

The recovery from supply dips and the start-ups are given in the following
tables. The shallow dip's level is 30 mV above the corner's trip level (2.776,
2.796 and 2.758 V at typical, slow_cold and fast_hot). At typical and slow_cold
that dip returns without a reset (VREF stays above 1.038 V); at fast_hot it
still resets the reference (VREF falls to 0.10 V) and returns as a wake (signoff/pending,
row dip_shallow_no_reset_fast_hot, and design notes, section 59).

========================================  ==========  ==========  ==========  ========
Parameter                                 typical     slow_cold   fast_hot    Unit
========================================  ==========  ==========  ==========  ========
Settling after 2 us to 1.0 V              4.7         14.9        2.9         us
Overshoot after 2 us to 1.0 V             3.23        16.15       0.43        mV
Settling after 20 us to 1.0 V             4.7         15.4        3.0         us
Overshoot after 20 us to 1.0 V            3.39        16.17       0.00        mV
Settling after 2 us to 1.8 V              4.5         15.2        2.9         us
Overshoot after 2 us to 1.8 V             3.22        16.14       0.44        mV
Settling, 2 us to 30 mV over the trip      1.2         0.2         2.9         us
Overshoot, 2 us to 30 mV over the trip     2.67        1.22        0.82        mV
========================================  ==========  ==========  ==========  ========

========================================  ==========  ==========  ==========  ========
Parameter                                 typical     slow_cold   fast_hot    Unit
========================================  ==========  ==========  ==========  ========
Restart from the zero-current state       2.8         12.5        1.5         us
Restart overshoot                         3.38        16.16       0.00        mV
Imposed nodes beyond the rails, 50 ns     0.47        0.48        0.35        mV
Settling from the 10 us ramp              8.8         17.8        8.4         us
Overshoot on the 10 us ramp               3.41        16.16       0.00        mV
Overshoot on the 1 ms ramp                15.45       15.29       24.88       mV
========================================  ==========  ==========  ==========  ========

.. image:: figures/powerdown.png
   :alt: VREF through a PD pulse of 100 us and the wake after it at the three corners

.. image:: figures/dip.png
   :alt: VREF through 2 and 20 us supply dips to 1.0 V and 2 us dips to 1.8 V and to just above the trip level
