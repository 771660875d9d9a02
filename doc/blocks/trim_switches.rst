.. ----------------------------------------------------------------------------
.. trim_switches.rst  Block note of the trim segment switches
.. ----------------------------------------------------------------------------

=============
trim_switches
=============

1. Design
=========

The block holds the five NMOS switches of the 5-bit trim. Each switch is
placed across one binary-weighted rppd segment at the grounded end of the core
R2 string, and a high trim bit shorts its segment. The gates are driven
directly from the trim pins in the 1.2 V logic domain (vdd_core), and every
bulk is tied to vss.

All five switches use the same sg13_lv_nmos cell of 22 fingers at 5 um
(W = 110 um) and minimum length (L = 0.13 um). The width is set by the switch
of the 16-unit segment, whose source sits highest in the string and so sees
the least gate drive. It reaches 8.8 Ohm at the slowest run, which leaves
about 1 Ohm for the layout wiring. The smaller segments could use a device about 5 % narrower,
which is not worth a second cell. Minimum length gives both the lowest on
resistance and the lowest off leakage per unit width in this kit, because the
leakage of the low-voltage NMOS rises with length above 0.13 um. The drain is
placed on the inner strips, and the junction areas and perimeters follow the
kit formulas for 22 fingers. Each segment node carries an estimated 5 fF wire
load until the layout is extracted.

The pins of the block are listed in the following table.

=========  =========  ===================================================
Pin        Direction  Function
=========  =========  ===================================================
g5         inout      Top of the 16-unit segment
g4         inout      Node between the 16-unit and 8-unit segments
g3         inout      Node between the 8-unit and 4-unit segments
g2         inout      Node between the 4-unit and 2-unit segments
g1         inout      Top of the 1-unit segment
vss        inout      Bottom of the string and bulk of every switch
trim4      input      Shorts g5 to g4 when high
trim3      input      Shorts g4 to g3 when high
trim2      input      Shorts g3 to g2 when high
trim1      input      Shorts g2 to g1 when high
trim0      input      Shorts g1 to vss when high
=========  =========  ===================================================

2. Test conditions
==================

The figures come from the schematic, with the estimated wire loads and
without layout parasitics. The testbench is benches/blocks/trim_switches.sp,
and each run adds the model corners, the temperature and vdd_core in a small
deck that includes it. Every crossing of MOS corner (tt, ss, ff), temperature
(-40, 27, 125 C) and vdd_core (1.08, 1.2, 1.32 V) was run, with res_typ,
cap_typ, hbt_typ and dio_tt.

The on resistance is taken from the current at 0.1 mV across the switch, with
its gate at vdd_core and its source at the highest level it sees in the string
(all lower segments in). The off leakage is taken with the gate and source at
0 V and the drain at the segment drop, which is 26 mV for trim4 and scaled by
weight for the others. The gate capacitance is the charge drawn by a trim pin
over the full swing from 0 V to vdd_core, divided by vdd_core.

3. Results
==========

The limits and the worst figure of each quantity are given in the following
table.

=============================  ======  ===========  =======================
Figure                         Limit   Worst        Run
=============================  ======  ===========  =======================
On resistance, trim4           10 Ohm  8.82 Ohm     ss, 125 C, 1.08 V
Off leakage at 125 C, trim4    1 nA    145 nA       ff, 125 C, any vdd_core
Gate capacitance per pin       none    156 fF       ff, -40 C, 1.32 V
=============================  ======  ===========  =======================

The on resistance of every switch is highest at ss, 125 C and 1.08 V, and
meets the limit at every crossing. The following table gives it per switch at
that run and at the fast end (ff, -40 C, 1.32 V).

=======  ====================  =====================
Switch   ss, 125 C, 1.08 V     ff, -40 C, 1.32 V
=======  ====================  =====================
trim4    8.82 Ohm              4.67 Ohm
trim3    8.61 Ohm              4.61 Ohm
trim2    8.51 Ohm              4.58 Ohm
trim1    8.46 Ohm              4.57 Ohm
trim0    8.43 Ohm              4.56 Ohm
=======  ====================  =====================

The off leakage does not depend on vdd_core, because the gate is at 0 V. The
following table gives it per switch at 125 C for each MOS corner.

=======  =========  ========  =========
Switch   ss         tt        ff
=======  =========  ========  =========
trim4    5.22 nA    37.3 nA   145 nA
trim3    3.07 nA    21.7 nA   84.1 nA
trim2    1.67 nA    11.7 nA   45.4 nA
trim1    0.87 nA    6.10 nA   23.6 nA
trim0    0.45 nA    3.11 nA   12.0 nA
=======  =========  ========  =========

The gate capacitance per pin ranges from 130 fF (ss, 125 C, 1.08 V) to
156 fF (ff, -40 C, 1.32 V), and the gate area is 14.3 um2 per switch.

4. Limitations
==============

The off leakage limit of 1 nA at 125 C is not met. Only trim1 and trim0 at
the ss corner stay below it, and trim4 exceeds it by a factor of 145 at ff.
The leakage is subthreshold current of the channel with the gate at 0 V, and
it scales with width, so a width that meets the leakage limit at ff (below
1 um) gives an on resistance of about 1 kOhm. No low-voltage NMOS with a grounded
gate meets both limits in this kit.

At 125 C the core current is 13 uA, so the drop across the 16-unit segment is
34 mV rather than 26 mV, and the leakage of trim4 at ff rises to 174 nA. The
leakage bypasses its segment, and with every trim bit low the five switches
together shorten the string by about 0.3 units (ff, 125 C). This is an
estimate from the leakage figures, not from a simulation of the core.
