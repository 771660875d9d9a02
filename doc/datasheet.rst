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
sg13_hv PMOS mirror whose devices stand on 22.8 kOhm rppd source resistors. A
PMOS sense pair of three units a side on one tail resistor, with a 1.4 pF Miller
capacitor, drives the base node through an sg13_hv NMOS source follower. The
base node is the output. Above about 60 C two stacks of 32 diode-connected
npn13G2 units pass a current from the output through Rfb into the tap of R2,
which lifts the falling hot end of the curve. A 5-bit trim of binary-weighted
rppd segments at the grounded end of R2 brings every part to the target at 27 C.

The Brokaw core (the npn arrays with their dummies, R1, R2 with the trim
segments, and the correction branch) is drawn, and every figure of this
datasheet comes from the whole reference with the extracted core in ngspice,
with the other blocks as schematics with estimated wire loads and junction
areas. The runs are named with each table. The Verilog-A model is not built
yet, so no figure comes from a model.

2. Pins
=======

The pins are listed in the following table.

=============  =========  ===============  ============================================
Pin            Direction  Level            Function
=============  =========  ===============  ============================================
VDD            supply     3.0 to 3.6 V     analog supply
VSS            supply     0 V              ground and substrate
VREF           output     1.0421 V         reference, for 5 pF and high-impedance loads
TRIM4..TRIM0   input      1.2 V logic      trim code, static after power-up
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

The figures of the following table come from the sign-off run that `.ci/run`
made on a clean clone of commit 491e24a, with the extracted core. Each gives
the least and the greatest value over the three corners, or over the 30
mismatch samples where noted.

=====================================  =============  =============  ==========  ==================
Parameter                              Least          Greatest       Unit        Limit
=====================================  =============  =============  ==========  ==================
Output at mid code, typical            1042.11        1042.11        mV          target 1042.1
Output at mid code, corners            1038.44        1045.19        mV          within 24 of target
Output sigma before trim, 30 samples   5.30                          mV          at most 8
Residual after trim, 30 samples        -0.912         +0.829         mV          within 1.5
Chosen code, 30 samples                11             22
Box tempco after trim                  4.33           4.42           ppm/C       at most 20
Box tempco after trim, 30 samples      3.59           10.61          ppm/C       at most 20 (own row)
Settling from a 10 us or 1 ms ramp     0              2.06           us          at most 50
Settling from the zero-current state   4.47           6.46           us          at most 50
Same, 30 samples at slow_cold          5.97           6.84           us          at most 50 (own row)
Phase margin, 5 pF                     88.8           99.3           deg         at least 50
Gain margin, 5 pF                      17.9           18.4           dB          at least 10 (own row)
Unity-gain frequency                   1.13           1.43           MHz
Recovery from a 2 uA load step         0.70           1.00           us          at most 5 (own row)
PSRR at 1 kHz                          61.4           64.5           dB          at least 50
Line regulation, 3.0 to 3.6 V          -0.0031        -0.0011        mV/V
Supply current                         17.0           34.9           uA          at most 60 (own row)
Supply current, typical                23.8                          uA          at most 60
Largest npn Vce, 3.6 V and 125 C       0.739          0.741          V           at most 1.2
Smallest npn Vcb                       0.175          0.275          V           at least 0
=====================================  =============  =============  ==========  ==================

The stretch goal of 5 mV on the untrimmed sigma is missed on these 30 samples
(5.30 mV), and the stretch goal of 10 ppm/C at typical is met (4.33 ppm/C). The
rows marked as the project's own are held by the sign-off configuration in
addition to the specification's.

5. Trim
=======

A high trim bit shorts its segment, so code 0 gives the highest output and code
31 the lowest. Mid code 16 is the untrimmed setting. The trim is made at 27 C and
tries the code predicted from codes 0 and 31 and its two neighbours on the
transistors.

The range and the chosen code of the nominal circuit at each corner are given in
the following table, from the same run. The range is the output at codes 0 and
31 less the target.

==========  ============  ============  ===========  ===============
Corner      Code 0        Code 31       Chosen code  Residual
==========  ============  ============  ===========  ===============
typical     +28.9 mV      -26.9 mV      16           +0.009 mV
slow_cold   +33.3 mV      -21.4 mV      19           -0.236 mV
fast_hot    +26.7 mV      -30.2 mV      15           -0.734 mV
==========  ============  ============  ===========  ===============

Over the 30 mismatch samples at typical the chosen codes run from 11 to 22.

6. Typical curves
=================

The curves are drawn by the generator cairn_vref/plots.py (make plots) from the
records of the sign-off run named in section 4, all with the extracted core.

The output after the trim at 27 C is shown against temperature at each corner.

.. image:: figures/tempco.png

The start-up from a 10 us supply ramp is shown at each corner.

.. image:: figures/startup.png

The return ratio of the Brokaw loop, broken at the base node with the 5 pF load,
is shown at each corner.

.. image:: figures/loop.png

The output's answer to a 2 uA load step with 100 ns edges at fast_hot is shown
below. It dips, overshoots once and settles within 0.1 mV in about 1 us.

.. image:: figures/step.png

7. Layout
=========

The Brokaw core is written as KLayout Python from the kit's PCells
(layout/brokaw_core.py). Its 24 by 26 array of npn13G2 units holds Q1, Q2 and
the balance units in common centroid, with 112 dummy units (16 inside the plan
and a ring of 96 around it). The two correction stacks, R1, R2 and the trim
segments are placed beside the array. The core measures 165.1 by
261.8 um, an area of 43,240 um2, and has zero DRC errors and an LVS match in
the sign-off run of section 4 (configuration brokaw_core). The extraction is
capacitance only.

.. image:: figures/layout.png

8. Conditions and limitations
=============================

* Self-heating of the npn13G2 units is off (selft=0) in every bench, because the
  kit's thermal nodes stall the operating point at -40 C. With it on, the output
  moved by 21 uV at 27 C, 20 uV at 60 C and 30 uV at 125 C (typical, schematic).
  Magic's extraction drops the parameter, and it is put back before the
  extracted core is simulated.
* The trim switches leak up to 145 nA across their segments at ff and 125 C,
  which lowers VREF by 0.33 mV with code 0. The effect is part of every fast_hot
  figure.
* The kit's mismatch cards place every rppd and rhigh resistor one sigma high
  on average, so the mean output of the mismatch samples sits about 0.17 mV
  above the nominal part's. The spread is not affected.
* The stretch rows' figures at typical rest on the 30 fixed-seed mismatch
  samples of the sign-off run.
