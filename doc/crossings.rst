.. ----------------------------------------------------------------------------
.. crossings.rst  Blocks at the crossings of the specification's ranges
.. ----------------------------------------------------------------------------

=========
Crossings
=========

1. Conditions
=============

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The crossings below pair them otherwise, as
the specification's ranges allow. Each block's shortest bench was run once at
each crossing, outside CI, by the following command.

.. code-block:: text

   make crossings

It runs signoff sim on benches/crossings/crossings.toml with no mismatch sample,
four runs at a time, and gathers every run's lines in build/crossings/results.txt.
The run recorded here was made on commit d7e1835 with the extracted core in the
whole reference. The crossings are listed in the following table.

=========================  =======  ======  ======  ========  =========
Crossing                   Process  VDD     Temp    Passives  vdd_core
=========================  =======  ======  ======  ========  =========
slow_cold                  ss       3.0 V   -40 C   wcs       1.08 V
fast_hot_low               ff       3.0 V   125 C   bcs       1.08 V
slow_fast_passives_low     ss       3.0 V   -40 C   bcs       1.08 V
slow_fast_passives_high    ss       3.6 V   -40 C   bcs       1.32 V
fast_slow_passives_low     ff       3.0 V   125 C   wcs       1.08 V
fast_slow_passives_high    ff       3.6 V   125 C   wcs       1.32 V
=========================  =======  ======  ======  ========  =========

2. Results
==========

The figures of each bench at each crossing are given in the following table.
The output error is VREF at mid code less the target, and the headroom figures
are the smallest npn Vcb and the smallest saturation margin of MC1, the cascode
with the least. The switch figures are the largest on resistance and the largest
off leakage of the five trim switches.

=========================  ========  =======  =======  =======  ========  =======  ========  ======  =======
Crossing                   VREF err  Supply   Vcb min  MC1 sat  Restart   PM       GM        PSRR    Switch
                           (mV)      (uA)     (V)      (V)      (us)      (deg)    (dB)      (dB)    (Ohm/nA)
=========================  ========  =======  =======  =======  ========  =======  ========  ======  =======
slow_cold                  +3.09     17.0     0.175    0.511    6.46      99.3     17.9      61.4    6.9/0.0
fast_hot_low               -3.70     34.7     0.256    0.331    5.50      89.0     18.4      64.5    8.0/145
slow_fast_passives_low     -2.79     20.5     0.185    0.475    5.35      86.2     19.6      64.8    6.9/0.0
slow_fast_passives_high    -2.81     20.8     0.209    1.053    4.08      85.5     19.8      64.8    4.7/0.0
fast_slow_passives_low     +6.09     28.5     0.238    0.393    6.52      101.7    16.8      61.1    8.0/145
fast_slow_passives_high    +6.15     28.7     0.258    0.974    5.18      101.3    17.0      61.1    6.4/145
=========================  ========  =======  =======  =======  ========  =======  ========  ======  =======

Every block worked at every crossing, and every row that binds every corner was
met: the output within the trim range of 24 mV, the restart within 50 us, a phase
margin of at least 50 degrees with one unity crossing, a gain margin of at least
10 dB, the PSRR at 1 kHz of at least 50 dB, a Vcb of at least 0 V and the supply
current under 60 uA. signoff sim also judged the typical-only row output_typical
(within 3 mV) at each crossing, because the corner is forced, and that row reads
as missed at slow_cold and the ff crossings. It binds typical only and is not a
miss. The switches' leakage of 145 nA at 125 C lowers VREF by 0.33 mV with every
switch off (design notes, section 13).
