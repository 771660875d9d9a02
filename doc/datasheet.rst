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
sg13_hv PMOS mirror, and a PMOS-sensing amplifier with a Miller capacitor drives
the base node through an sg13_hv NMOS source follower. The base node is the
output. Above about 60 C two stacks of 32 diode-connected npn13G2 units pass a
current from the output through Rfb into the tap of R2, which lifts the falling
hot end of the curve. A 5-bit trim of binary-weighted rppd segments at the
grounded end of R2 brings every part to the target at 27 C.

Every figure in this datasheet comes from the schematic, with estimated wire
loads and junction areas, simulated in ngspice with the kit's models in the
sign-off run named in section 4. The core is not drawn yet, so no figure comes
from an extracted layout, and the core area is not yet reported. The Verilog-A
model is not built yet, so no figure comes from a model.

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

4. Electrical characteristics
=============================

The figures of the following table come from the schematic, in the sign-off run
that `.ci/run` made on a clean clone of commit c0d3d3f on 2026-12-25. Each gives
the least and the greatest value over the three corners, or over the 30
mismatch samples at typical where noted.

=====================================  =============  =============  ==========  ==================
Parameter                              Least          Greatest       Unit        Limit
=====================================  =============  =============  ==========  ==================
Output at mid code, typical            1042.10        1042.10        mV          target 1042.1
Output at mid code, corners            1038.4         1045.2         mV          within 24 of target
Output sigma before trim               4.35                          mV          at most 8
Residual after trim, 30 samples        -0.826         +0.867         mV          within 1.5
Box tempco after trim                  4.31           4.46           ppm/C       at most 20
Correction current at 125 C            99             151            nA
Settling from a 10 us or 1 ms ramp     0              2.50           us          at most 50
Settling from the zero-current state   5.33           8.96           us          at most 50
Phase margin, 5 pF                     50.7           82.9           deg         at least 50
Unity-gain frequency                   0.88           2.47           MHz
Gain margin                            6.5            18.1           dB
PSRR at 1 kHz                          58.2           61.3           dB          at least 50
Line regulation, 3.0 to 3.6 V          -0.0028        -0.0004        mV/V
Supply current                         22.6           46.7           uA          at most 60 (typical)
Supply current, typical                31.8                          uA          at most 60
Largest npn Vce, 3.6 V and 125 C       0.742          0.744          V           at most 1.2
Smallest npn Vcb                       0.177          0.279          V           at least 0
=====================================  =============  =============  ==========  ==================

The slow_cold phase margin comes from an operating point that ngspice found by
its transient fallback and is not trusted yet (section 7).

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
typical     +28.9 mV      -26.9 mV      16           +0.004 mV
slow_cold   +33.3 mV      -21.4 mV      19           -0.241 mV
fast_hot    +26.7 mV      -30.2 mV      15           -0.739 mV
==========  ============  ============  ===========  ===============

Over the 30 mismatch samples at typical the chosen codes run from 7 to 20.

6. Typical curves
=================

The curves are drawn by the generator cairn_vref/plots.py (make plots) from the
records of the sign-off run named in section 4, all from the schematic.

The output after the trim at 27 C is shown against temperature at each corner.

.. image:: figures/tempco.png

The start-up from a 10 us supply ramp is shown at each corner.

.. image:: figures/startup.png

The return ratio of the Brokaw loop, broken at the base node with the 5 pF load,
is shown at each corner.

.. image:: figures/loop.png

7. Conditions and limitations
=============================

* Self-heating of the npn13G2 units is off (selft=0) in every bench, because the
  kit's thermal nodes stall the operating point at -40 C. With it on, the output
  moved by 21 uV at 27 C, 20 uV at 60 C and 30 uV at 125 C (typical).
* The trim switches leak up to 145 nA across their segments at ff and 125 C. The
  effect is part of the fast_hot tempco figure.
* At slow_cold the stability bench's operating point comes from ngspice's
  transient fallback, and its 50.7 degree phase margin is not trusted yet.
* The figures that the specification binds on the extracted core (tempco and
  PSRR) are from the schematic until the core is drawn.
