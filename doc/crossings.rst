.. ----------------------------------------------------------------------------
.. crossings.rst  Benches at the crossings of the specification's ranges
.. ----------------------------------------------------------------------------

=========
Crossings
=========

1. Conditions
=============

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The crossings below take every other
combination of process (ss, ff), supply (3.0 and 3.6 V) and temperature (-40
and 125 C) that the specification's ranges allow, each with slow and with fast
passives, except the sign-off corner fast_hot itself. The benches that run
through the start-up, the restart, both dip benches, the power-down and the
reset, the supply monitor's levels, the output, the headroom, the loop, the
supply rejection and the trim switches were run once at each crossing, outside
CI, by the following command.

.. code-block:: text

   make crossings CROSSING_JOBS=6

It runs signoff sim on benches/crossings/crossings.toml with no mismatch sample,
gathers every run's lines in build/crossings/results.txt, and types out the two
tables below with cairn_vref/crossings.py (the tables here are its output). The
run recorded here was made with the circuits and sign-off options of commit
ced798f and the extracted core in the whole reference, whose sign-off options
(chgtol = 1e-16, abstol = 1e-14 and rshunt = 1e12, design notes, section 45)
are those of the final sign-off run. Three runs were repeated
on commit 579ca1b, whose circuits are the same: the monitor bench at the two
crossings with fast devices at -40 C and slow passives, whose all-zero
operating point had failed (design notes, section 52), and the shallow dip with
slow devices at 3.0 V and 125 C and fast passives, whose post had refused its
record (design notes, section 53). Every run then gave its figures. The
crossings are listed in the following table.

============================  =======  ======  ======  ========  =========
Crossing                      Process  VDD     Temp    Passives  vdd_core
============================  =======  ======  ======  ========  =========
slow_cold                     ss       3.0 V   -40 C   wcs       1.08 V
slow_cold_high                ss       3.6 V   -40 C   wcs       1.32 V
fast_hot_low                  ff       3.0 V   125 C   bcs       1.08 V
slow_fast_passives_low        ss       3.0 V   -40 C   bcs       1.08 V
slow_fast_passives_high       ss       3.6 V   -40 C   bcs       1.32 V
fast_slow_passives_low        ff       3.0 V   125 C   wcs       1.08 V
fast_slow_passives_high       ff       3.6 V   125 C   wcs       1.32 V
slow_hot_low                  ss       3.0 V   125 C   wcs       1.08 V
slow_hot_high                 ss       3.6 V   125 C   wcs       1.32 V
slow_hot_fast_passives_low    ss       3.0 V   125 C   bcs       1.08 V
slow_hot_fast_passives_high   ss       3.6 V   125 C   bcs       1.32 V
fast_cold_low                 ff       3.0 V   -40 C   bcs       1.08 V
fast_cold_high                ff       3.6 V   -40 C   bcs       1.32 V
fast_cold_slow_passives_low   ff       3.0 V   -40 C   wcs       1.08 V
fast_cold_slow_passives_high  ff       3.6 V   -40 C   wcs       1.32 V
============================  =======  ======  ======  ========  =========

2. Results
==========

The first table gives the output at mid code less the target, the supply
current, the smallest npn Vcb, the least saturation margin of the devices that
the headroom bench prints (headroom_margin), the loop's phase and gain margins,
the pole at Y over the unity-gain frequency, the supply rejection at 1 kHz from
the ripple transient, and the supply monitor's trip and release levels and
hysteresis. The headroom figures are the worse of the crossing and of the
bench's own point at 3.6 V and 125 C.

============================  ========  ======  =======  ======  =====  ====  ======  ====  =====  =======  ====
Crossing                      VREF err  Supply  Vcb min  Margin  PM     GM    Y pole  PSRR  Trip   Release  Hyst
                              (mV)      (uA)    (V)      (V)     (deg)  (dB)  ratio   (dB)  (V)    (V)      (mV)
============================  ========  ======  =======  ======  =====  ====  ======  ====  =====  =======  ====
slow_cold                     +3.08     17.6    0.173    0.376   94.4   17.2  9.75    84.6  2.765  2.838    72.1
slow_cold_high                +3.06     18.3    0.199    0.539   93.8   16.9  9.99    85.1  2.765  2.838    72.1
fast_hot_low                  -3.71     36.1    0.253    0.092   90.3   19.1  7.84    87.9  2.728  2.792    64.5
slow_fast_passives_low        -2.80     21.4    0.183    0.340   86.5   18.4  7.52    88.6  2.739  2.807    67.7
slow_fast_passives_high       -2.82     22.2    0.207    0.537   86.0   18.4  7.74    89.1  2.739  2.807    67.7
fast_slow_passives_low        +6.07     29.5    0.235    0.154   97.5   17.1  10.63   85.4  2.786  2.858    71.5
fast_slow_passives_high       +6.13     30.2    0.255    0.445   97.3   15.6  11.28   86.7  2.786  2.858    71.5
slow_hot_low                  +6.21     29.3    0.239    0.022   97.4   22.0  8.77    80.7  2.786  2.857    71.5
slow_hot_high                 +6.18     29.9    0.262    0.539   97.2   16.5  11.21   86.6  2.786  2.857    71.5
slow_hot_fast_passives_low    -3.59     35.7    0.253    -0.041  89.0   19.7  4.86    78.0  2.730  2.794    64.1
slow_hot_fast_passives_high   -3.62     36.4    0.281    0.537   90.1   19.0  8.66    90.5  2.730  2.794    64.1
fast_cold_low                 -2.80     21.7    0.182    0.460   86.6   18.3  7.55    88.8  2.738  2.806    67.9
fast_cold_high                -2.78     22.5    0.206    0.460   86.1   18.2  7.72    89.2  2.738  2.806    67.9
fast_cold_slow_passives_low   +3.09     17.9    0.173    0.445   94.5   16.3  9.84    84.8  2.764  2.837    72.4
fast_cold_slow_passives_high  +3.10     18.6    0.198    0.445   93.9   16.1  10.04   85.2  2.764  2.837    72.4
============================  ========  ======  =======  ======  =====  ====  ======  ====  =====  =======  ====

The second table gives the settling after the 10 us ramp, the largest overshoot
of the 10 us and 1 ms ramps, the restart from the zero-current state, the worse
settling and overshoot of the 2 and 20 us dips to 1.0 V and of the 2 us dips to
1.8 V and to just above the trip level, the wake and its overshoot after PD
pulses of 1 and 100 us, the power-down current after the 100 us pulse, and the
largest voltage across an sg13_lv device over the power-down run, unrounded.

============================  ====  =======  =======  ======  ====  ======  =======  =======  ====  =======  ====  ======
Crossing                      Ramp  Ramp ov  Restart  Rst ov  Dip   Dip ov  Shallow  Shal ov  Wake  Wake ov  PD    LV
                              (us)  (mV)     (us)     (mV)    (us)  (mV)    (us)     (mV)     (us)  (mV)     (nA)  (V)
============================  ====  =======  =======  ======  ====  ======  =======  =======  ====  =======  ====  ======
slow_cold                     18.1  14.7     12.8     12.8    15.6  12.8    15.4     12.8     15.7  12.8     7     1.0808
slow_cold_high                13.6  24.8     7.9      24.7    9.4   24.8    9.4      24.0     9.8   24.8     11    1.3208
fast_hot_low                  10.6  15.8     3.9      23.4    6.1   10.9    6.3      10.8     6.5   11.1     15    1.0802
slow_fast_passives_low        12.5  21.2     8.1      19.0    10.8  19.0    10.0     19.0     10.2  19.0     9     1.0808
slow_fast_passives_high       10.0  24.0     4.7      23.8    6.1   23.9    6.0      23.3     6.2   24.0     11    1.3209
fast_slow_passives_low        13.8  9.0      6.3      6.0     9.0   6.5     9.2      6.5      9.7   6.7      17    1.0801
fast_slow_passives_high       13.8  8.8      6.5      15.4    8.3   0.0     8.5      0.0      8.7   0.0      25    1.3201
slow_hot_low                  16.4  16.3     8.2      13.5    11.2  13.5    11.2     13.5     12.0  13.6     11    1.0802
slow_hot_high                 12.0  16.2     4.3      0.0     5.9   0.0     6.1      0.0      6.5   0.0      17    1.3202
slow_hot_fast_passives_low    12.1  23.5     4.8      18.8    7.2   18.8    7.4      18.8     7.8   18.8     11    1.0802
slow_hot_fast_passives_high   9.2   23.4     2.2      29.7    3.5   0.1     3.5      0.1      3.8   0.1      14    1.3202
fast_cold_low                 9.5   20.0     5.4      19.9    7.9   20.0    7.3      19.7     7.2   20.0     11    1.0807
fast_cold_high                10.2  19.6     5.5      42.8    6.6   19.3    6.6      18.1     6.7   19.4     18    1.3207
fast_cold_slow_passives_low   13.0  16.8     8.1      16.8    10.6  16.8    11.0     16.5     10.6  16.8     11    1.0807
fast_cold_slow_passives_high  14.8  25.0     9.7      29.6    11.0  24.8    11.1     23.3     11.4  24.9     15    1.3207
============================  ====  =======  =======  ======  ====  ======  =======  =======  ====  =======  ====  ======

Every bench ran through at every crossing. Every row that binds every corner
was met at every crossing except the following, which the rows do not bind
there (they bind the sign-off corners) and which are listed in signoff/pending:

* headroom_margin (at least 0.1 V): the cascodes MC1 and MC2 keep 0.092 V with
  fast devices at 3.0 V and 125 C, 0.022 V with slow devices there and slow
  passives, and -0.041 V with slow devices there and fast passives. At 125 C
  and 3.0 V, X sits at the supply less the drop across the mirror's 45.6 kOhm
  degeneration and MP1's source-gate voltage, and the cascode's drain meets its
  saturation voltage above VCAS. The reference still works there: the output
  is within 4 mV of its corner value, the phase margin 89 degrees and the
  supply rejection at 1 kHz 78.0 dB.
* mirror_pole (at least 5): 4.86 with slow devices at 3.0 V and 125 C and fast
  passives, where MC2 has left saturation and loads Y.
* lv_stress (at most 1.32 V, judged to 1 mV): 1.3207 to 1.3209 V at the four
  crossings at 3.6 V and -40 C. The trim pins sit at 1.32 V there, and as PD
  rises the core stops and VREF falls at the core's current over the 5 pF load,
  which takes the segment nodes at the grounded end of R2 about 0.8 mV below
  ground through the extracted core's coupling. Slower collector pull-downs
  (1.3210 V) and a weaker Z pull-down (1.3206 V) were tried and did not help.

signoff sim also judged the typical-only row output_typical (within 3 mV) at
each crossing, because the corner is forced; it binds typical only and is not
a miss there.

3. Start-up of commit 0831e59
=============================

The start-up's lift gained a slow edge, a slow fall and a clamp (design notes,
section 64). The restart and headroom benches were run again at every crossing
on commit 0831e59 (signoff sim on benches/crossings/crossings.toml, headroom and
restart, no mismatch sample); the other columns of the tables above were not
run again. The headroom bench also runs npn_vce's condition, 3.6 V and 125 C,
with each crossing's devices and passives. The results are given in the
following table, with the restart of the circuits before (commit 5b2fd2f).

============================  =======  ======  =======  ======  =========  ========
Crossing                      Restart  Rst ov  Before   Before  Vce max    Vce max
                              (us)     (mV)    (us)     (mV)    3.6 V and  own
                                                                125 C (V)  (V)
============================  =======  ======  =======  ======  =========  ========
slow_cold                     12.5     16.2    12.4     15.6    1.160      0.987
slow_cold_high                7.4      30.9    7.7      26.8    1.160      1.349
fast_hot_low                  4.3      19.0    4.0      15.8    0.999      0.873
slow_fast_passives_low        7.6      23.5    7.8      23.1    1.010      0.979
slow_fast_passives_high       4.4      31.4    4.5      26.5    1.010      1.328
fast_slow_passives_low        7.7      15.5    6.3      8.1     1.144      1.015
fast_slow_passives_high       2.5      1.1     1.9      0.0     1.144      1.144
slow_hot_low                  8.3      17.3    8.0      14.7    1.160      0.978
slow_hot_high                 6.6      8.7     3.6      0.0     1.160      1.160
slow_hot_fast_passives_low    4.8      27.6    4.7      21.7    1.010      0.836
slow_hot_fast_passives_high   3.5      7.9     3.8      12.4    1.010      1.010
fast_cold_low                 5.3      25.0    5.2      23.2    0.999      1.124
fast_cold_high                5.3      37.7    5.3      25.3    0.999      1.384
fast_cold_slow_passives_low   8.3      21.4    7.9      19.4    1.144      1.134
fast_cold_slow_passives_high  9.4      36.1    9.5      28.6    1.144      1.400
============================  =======  ======  =======  ======  =========  ========

Every restart settles and stays within the rows' bounds. The least saturation
margin is 0.090 V with fast devices at 3.0 V and 125 C, 0.019 V with slow
devices there and slow passives, and -0.044 V with slow devices there and fast
passives, the open item above. The largest Vce at a crossing's own conditions
lies at 3.6 V and -40 C; before the change it read 1.376, 1.362, 1.455 and
1.458 V at the four crossings there.
