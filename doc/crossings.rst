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
The run recorded here was made on commit 5ddd611 with the extracted core in the
whole reference. The crossings are also where the mirror's first degeneration of
68.4 kOhm took the cascodes out of saturation (design notes, section 36), so the
run was made again on the final circuits. The crossings are listed in the following table.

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
with the least. The loop figures include the pole at Y over the unity-gain
frequency. The switch figures are the largest on resistance and the largest off
leakage of the five trim switches.

=========================  ========  =======  =======  =======  ========  =========  =======  ========  ======  ======  =======
Crossing                   VREF err  Supply   Vcb min  MC1 sat  Restart   Overshoot  PM       GM        Y pole  PSRR    Switch
                           (mV)      (uA)     (V)      (V)      (us)      (mV)       (deg)    (dB)      ratio   (dB)    (Ohm/nA)
=========================  ========  =======  =======  =======  ========  =========  =======  ========  ======  ======  =======
slow_cold                  +3.09     17.1     0.174    0.375    37.3      8.1        93.3     17.3      9.38    84.6    6.9/0.0
fast_hot_low               -3.70     34.9     0.253    0.092    14.6      11.9       88.0     18.7      7.20    87.7    8.0/145
slow_fast_passives_low     -2.79     20.7     0.184    0.340    26.5      11.1       84.9     18.0      7.13    88.5    6.9/0.0
slow_fast_passives_high    -2.81     21.0     0.208    0.917    16.4      3.4        84.4     18.0      7.31    89.1    4.7/0.0
fast_slow_passives_low     +6.09     28.6     0.235    0.154    24.1      8.7        95.8     17.2      9.99    85.2    8.0/145
fast_slow_passives_high    +6.14     28.8     0.256    0.735    10.1      1.1        95.6     15.7      10.57   86.6    6.4/145
=========================  ========  =======  =======  =======  ========  =========  =======  ========  ======  ======  =======

Every block worked at every crossing, and every row that binds every corner was
met: the output within the trim range of 24 mV, the restart within 50 us with an
overshoot of at most 50 mV, a phase margin of at least 60 degrees with one unity
crossing, a gain margin of at least 10 dB, the pole at Y at least five times above
the crossover, the PSRR at 1 kHz of at least 70 dB, a Vcb of at least 0 V and the
supply current under 60 uA. The cascodes keep the least margin, 0.09 V, with
fast devices at 3.0 V and 125 C. signoff sim also judged the typical-only row
output_typical (within 3 mV) at each crossing, because the corner is forced, and
that row reads as missed at slow_cold and the ff crossings. It binds typical only and is not a
miss. The switches' leakage of 145 nA at 125 C lowers VREF by 0.33 mV with every
switch off (design notes, section 13).
