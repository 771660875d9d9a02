.. ----------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was broken by hand calculation on concrete cases at the worst corner,
with real loads and parasitics, before any circuit was drawn. A second reading of
the plan against the specification added the cases S1 and S2. Each finding is
listed in the following table with the case that fails, its severity, the fix and
the run that covers it. The covering runs are benches of the signoff configuration
cairn_vref and rows of the specification or of the project.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
R1     An NMOS input pair on X and Y has its tail near 1.9 V at    serious   The amplifier senses X and Y with two sg13_hv_pmos from     headroom bench, amplifier margins at slow_cold and fast_hot;
       3.6 V while Z must sit near 1.8 V, so the loop latches                VDD into an NMOS mirror, so Z swings from near ground       output_every_corner at fast_hot
       high at fast_hot
R2     A Vcb window down to -0.3 V lets Q1 saturate at 125 C and   serious   VCAS is VREF plus the Vgs of a diode-connected replica of   headroom bench, vcb_min_v, held by the row npn_vcb (at least
       moves VREF by -24 to -30 mV                                           the cascode, so Vcb stays between 0 and +0.4 V              0 V) at every corner
R3     Without the kit's TNF the zero-tempco R2 is 48 kOhm and     serious   R2/R1 set in simulation with the kit's NF and TNF; the      tempco_trimmed, tempco_typical; model_agreement, with
       the output slope is +0.21 mV/K                                        model must carry NF(T) in both terms                        NF(T) fitted in the model bench at every corner
R4     Two single-unit diodes barely conduct below 110 C, so the   serious   Stacks of 32 units each; knee near 60 C, lift of about 2    tempco bench, icorr_27c_na, icorr_60c_na, icorr_125c_na;
       correction lifts only 0.5 mV at 125 C                                 mV at 125 C                                                 tempco_typical
R5     A constant trim step misses the PTAT step by 8.5 mV at      serious   The model's step is PTAT and it is compared at codes 0, 16  model_agreement, model bench at codes 0, 16 and 31
       code 0 and 125 C                                                      and 31
R6     Q1's 256 collectors against Q2's 32 leak 19 nA apart at     serious   224 balance units with collectors on Q2's collector and     tempco_trimmed at fast_hot
       125 C, lifting VREF by 2 mV                                           base and emitter on E
R7     A trickle released at a VREF threshold hands over at a few  serious   The trickle stops when a copy of the core current exceeds   startup_settle at slow_cold; startup bench, handover_us and
       hundred pA at slow_cold and settles in 70 to 90 us                    a weak reference current                                    release_core_ua
R8     The supply ramp kicks the loop through the mirror gates,    serious   The restart bench imposes the zero-current state with the   startup_zero_state, which catches the planted fault that
       so both ramp rows pass with a dead start-up circuit                   supply up                                                   turns the start-up's weak reference off
R9     200 um2 mirror devices put a pole and a right-half-plane    serious   Mirror devices of 100 um2 (20 um by 5 um)                   phase_margin at every corner; stability bench, unity_gain_mhz
       zero near 2.5 MHz, leaving 31 to 55 degrees
R10    A 150 Ohm LSB with 20 Ohm switches reaches only -21.5 mV,   minor     An LSB of 165 Ohm, switches of 8.8 Ohm at worst, and a      trim_residual; trim bench, range_low_mv and range_high_mv
       and the carry step can leave 1.4 mV after trim                        search that tries the chosen code and its neighbours
R11    The segments are 39% of a 12 kOhm R2b, so the correction    minor     R2b of 20.1 kOhm above the segments                         model_agreement at codes 0 and 31
       lift varies widely with code
R12    A target computed in the same run makes output_typical      minor     The target is one number in circuits/target.spice, read by  output_typical
       read zero                                                             every bench and by the Python measurements
R13    The 1 ms ramp has no step limit and the run time is         minor     The startup bench sets a 1 us maximum step, and each        startup_settle at ramp 1m; CI time in the README
       unbudgeted                                                            bench's time is recorded
S1     VCAS fed only by a copy of the core current: from VREF, Z   serious   A third always-on long PMOS in the start-up block feeds     restart bench with VCAS at 0 V; the row restart_output
       and VCAS at 0 V with X and Y at 3.0 V and -40 C the                   the VCAS replica, so the cascodes conduct before any core   (inside the trim range) at every corner
       trickle drives VREF to a false state near 1.73 V                      current flows
S2     No planned run puts the extracted core into the tempco and  serious   The whole reference's configuration gives brokaw_core its   rows tempco_trimmed and psrr_1k of the configuration
       PSRR benches, so a layout that spoils either row ships                layout key, so every bench, tempco and psrr included,       cairn_vref, extracted core; configuration brokaw_core
       unmeasured                                                            simulates the extracted core at every corner. The
                                                                             configuration brokaw_core of kind analog holds DRC, LVS
                                                                             and a row on the core alone
=====  ==========================================================  ========  ==========================================================  =============================================================

2. How S1 was shown
===================

The restart bench was run at slow_cold on a copy of the circuits in which the
start-up block's VCAS feed is removed, as in the plan. The output came to rest at
1.728 V with about 1 pA in the core, and the trickle still conducting. The
restart measurement at first timed the settling into that false state and read
15.6 us, so it now fails any run whose output ends outside the trim range
around the target. With the feed in place the same run settles to the target.

3. Review of the first build
============================

The first transistor-level build was read block by block and its benches rerun
at the three corners, at three crossings and with mismatch seeds other than the
sign-off run's. Its findings are listed in the following table with the fix and
the run that covers each. The figures of the fixes come from the whole reference
with the extracted core (signoff sim of the named bench, corners typical,
slow_cold and fast_hot) unless the row says otherwise.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
V1     At slow_cold the loop bench's operating point came from     serious   A command bench settles the reference at the corner and     stability bench at every corner, which fails on a transient
       ngspice's transient fallback, whose AC response is wrong,             seeds the named nets of the project's cells as nodesets.    fallback or on a point more than 0.1 mV from the settled
       and read 50.7 degrees where a Newton point reads 103                  Each AC run of Tian's method is a deck with one operating   output; design notes 11 and 18
                                                                             point
V2     Gain margin of 8.0 dB at slow_cold and 6.5 dB at fast_hot,  serious   Sense pair of three units a side on one tail resistor, Rz   row gain_margin (at least 10 dB) and phase_margin at every
       and 5.9 dB with three unity crossings at fast_hot once the            in rppd (26.7 kOhm), Cc of 1.4 pF and a 5 uA follower       corner; crossings table; step bench at every corner and its
       extracted core was in the loop                                        sink. Gain margin 17.9 to 18.4 dB, phase margin 88.8 to     plot at fast_hot; design notes 15 to 17
                                                                             99.3 degrees, PSRR at 1 kHz 61.4 dB or more
V3     One trim at 27 C left 16.8 ppm/C on one of 16 samples of    serious   MP1 and MP2 degenerated by 22.8 kOhm of rppd each, so part  row tempco_over_mismatch (30 samples at typical, at most 20
       another seed, because the mirror's threshold mismatch adds            of the mirror's ratio error tracks the PTAT trim step;      ppm/C); design note 20
       a nearly constant error that the PTAT trim step turns into            sensitivity runs in design note 20
       slope
V4     A mismatch sample stopped with "timestep too small" in the  serious   Start-up transients at 27 C only. Other temperatures are    tempco and trim benches at every corner and the 30 samples of
       settled-output deck of the tempco command at -25 C                    reached by transients from the settled state, since DC      tempco_over_mismatch, extracted core; design notes 12 and 19
                                                                             sweeps of the temperature landed on wrong points with
                                                                             mismatch. A failed run fails and is not rerun
V5     The untrimmed sigma reads 4.35 mV on the sign-off seed and  minor     The array is decided from each group's share of the         row sigma_untrimmed (30 samples); design note 21
       5.10 mV on 60 samples of another seed, above the 5 mV                 untrimmed sigma, measured by sensitivity runs, before it
       stretch goal                                                          is drawn
V6     The pending row on switch leakage compared it with a        minor     The effect was measured on the output, -0.33 mV at 125 C    design note 13; switch bench at the crossings
       budget outside the project                                            with code 0, and the row was dropped
=====  ==========================================================  ========  ==========================================================  =============================================================

4. Review of the degenerated mirror
===================================

Degenerating the mirror changes the architecture, so the change was read alone
against the specification and the plan, with concrete cases at the worst corner.
The change as read had separate source resistors of five mirror units on MA1 and
MA2. Its findings are listed in the following table.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
C1     Separate resistors on MA1 and MA2 lower the pair's gm       serious   MA1 and MA2 share one tail resistor, so the tail is a       stability bench at every corner, rows phase_margin and
       about 2.5 times, so Rz falls below 1/gm and the zero of Cc            virtual ground for the difference of X and Y                gain_margin
       moves into the right half-plane below the crossover
C2     Rz in rhigh falls to about 72 kOhm at fast_hot, below the   serious   Rz in rppd, which follows 1/gm of the pair; three units a   stability bench at fast_hot and at the crossings
       pair's 1/gm of about 115 kOhm                                         side lower 1/gm, so Rz is 26.7 kOhm
C3     The degeneration lowers the mirror's pole at Y from about   minor     None. The mirror keeps 100 um2 a device, because the        stability bench; row sigma_untrimmed
       8.3 to 7.4 MHz                                                        degeneration partly bootstraps its gate capacitance, and a
                                                                             smaller mirror would raise its mismatch
C4     With gm Rs near 2 the ratio error is only partly PTAT, so   minor     Accepted; the spread is judged on the population            row tempco_over_mismatch
       about 30% of the mirror's slope error remains
=====  ==========================================================  ========  ==========================================================  =============================================================

Building the change found two more faults, listed in the following table.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
C5     With 45 kOhm a side, Y swings 1.4 times as far as VREF and  serious   22.8 kOhm a side (0.12 V)                                   row gain_margin; design note 15
       reaches Z through the sense pair, so the loop gain stays
       near +3 dB up to 4 MHz and the gain margin reads 9.1 dB
C6     The 15 uA follower sink leaves 11.9 dB of gain margin at    minor     A 5 uA sink                                                 row gain_margin; step bench; design note 16
       fast_hot, close to the row's 10 dB
=====  ==========================================================  ========  ==========================================================  =============================================================

5. Review of the complete build and of the plan's next steps
============================================================

The complete build was rerun from a clean clone, read block by block and drawn
layer by layer, and the plan's sections on the power-down mode, the margins and
the drawn macro were read against it. The findings met by the loop and start-up
repairs are listed in the following table. The figures come from the sign-off
run of the whole reference with the extracted core.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
V7     The pending row extracted_label blamed the sign-off tool,   minor     The row is the project's own open item: four blocks are     signoff/pending, row extracted_label
       while the rows read "on the schematic" because four of                not drawn yet. It goes when every block is drawn
       the five blocks have no layout
V8     VREF peaks 621 mV above its final value after the           serious   Cc on C1, the trickle on both collectors and the cascode    rows startup_overshoot, restart_overshoot, dip_overshoot and
       zero-current state at fast_hot, and 35 to 43 mV after                 gates lifted by the start-up behind a slow filter (section  dip_settle at every corner; design notes 29, 30 and 32
       the 10 us ramps                                                       6)
V13    make, the README's first command, did not build the model   minor     The typical target builds the model, keeps the run's log    .ci/run runs make on its clean checkout before anything
       and its pipe into grep hid the failed run                             and fails when the run fails                                else is built
P2     The Miller capacitor on X draws Cc dV/dt on every supply    serious   Cc returns to C1, the cascode's source, whose gate is       rows psrr_1k_70 and psrr_ac_1k (at least 70 dB),
       slope and makes the rejection at 1 kHz equal to the loop              filtered so that C1 stays still; the loop is compensated    phase_margin_60, gain_margin, mirror_pole; design note 28
       gain there, about 62 dB                                               anew (section 6)
=====  ==========================================================  ========  ==========================================================  =============================================================

The findings P1 (the amplifier and the start-up stay on in power-down and X
floats) and P3 (a power-down pin from the 1.2 V domain) are met by the power-down
mode (section 7). P4 (power-up at trim code 0) is met by the pins' two's-complement
mapping, in which every pin low gives mid code, with the MSB's switch driven
from VDD (design note 61; rows output_every_corner at mid code with the pins
low, code_load_settle and code_load_overshoot). V19 (the trimmed tempco's
bound held on one seed only) is covered by make tempco_groups, 100 samples of a
seed that CI does not use with every device and with each device group alone:
the mirror's threshold mismatch was 71 % of the trimmed slope's variance, MP1
and MP2 took 1.5 times their area, and one sample of the 100 now lies above
10 ppm/C (datasheet, section 9; design note 63). make draws fits the model's
draws to that population, and the row tempco_over_mismatch still judges CI's
30 samples. P5 (the macro's area budget)
belongs to the drawn macro and is open. So are V9 (wiring resistance in
the resistor ratio), V10 (asymmetric collector tracks), V11 (one ground for the
ties and the resistor string) and V12 (the array's second moments and its plain
dummies), which belong to the redrawn core.

6. Review of the cascode compensation
=====================================

Moving Cc to C1, filtering the cascode gates, sinking the trickle from both
collectors, lifting the gates from the start-up and degenerating the mirror
further change the architecture, so the change was read alone against the
specification and the plan, by hand, at the worst corners. The reviewer was
given the circuit diff and the figures of the build. Its findings are listed in
the following table.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
D1     A 2 us dip to 1.0 V overshoots by 76 to 178 mV, because     serious   Met by the supply-collapse reset (section 7): a detector    rows dip_overshoot, dip_settle, dip_shallow_overshoot and
       the return starts from a partly discharged state that the             drives the power-down mode's reset, so that every fast      dip_shallow_settle at every corner; design notes 32, 37
       restart bench never starts from                                       return is a wake, and a dip above the trip level passes
                                                                             no harmful band
D2     In power-down the start-up's sense node and the cascode     serious   Met (section 7): sense, VCAS and vcg each have a switch to  powerdown bench, rows pd_pulse and wake_settle at every
       gates have no holder. A floating sense lifts vcg through              VSS, so that 1 us and 100 us pulses wake from the same      corner
       the follower, and vcg discharges only through 2 MOhm                  state
D3     The plan's headroom figures no longer hold: at slow_cold    minor     The degeneration is 45.6 kOhm (0.25 V), because 68.4 kOhm   headroom bench, margin_mc1_v and margin_mc2_v at every
       each cascode keeps 0.17 to 0.57 V, not 0.7 V, and the                 took the cascodes out of saturation with fast devices at    corner and at the crossings; vcb_min_v held by the row
       amplifier uses 2.73 V of the 3.0 V supply                             3.0 V and 125 C (design note 36). The cascodes keep 0.38 V  npn_vcb
                                                                             at slow_cold and 0.09 V at that crossing, and the headroom
                                                                             bench prints every device's margin
=====  ==========================================================  ========  ==========================================================  =============================================================

The reviewer also worked through the quietness of C1, the pole at C1 (near
27 MHz), the zeros of the loop, the capacitance at X that follows the supply
(a few fF), the supply rejection at 1 kHz, the start-up's operating points and
release, the leakage of the off trickle switches and the follower at 125 C, and
the mismatch, and found them sound. The trimmed tempco over mismatch is held at
typical by the row tempco_over_mismatch, and the ratio of the pole at Y to the
crossover at every corner by the row mirror_pole.

7. Review of the power-down mode and the supply-collapse reset
==============================================================

The power-down mode, the supply-collapse reset and the faster start-up change
the architecture, so the change was put to one reviewer, who read only the
specification, the plan and a written description of the change, with two
choices: a supply-collapse detector that drives the power-down mode's reset,
or an amplifier tail taken from the core's current, which removes the
amplifier's head start without a trip level. The reviewer chose the detector.
Its findings (W) are listed in the following table with the fix that was built and
the run that covers it.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
W1     The detector's pair balances near 1.04 V, the npn pair's    serious   The divider puts the base at 0.375 of the supply, and the   monitor bench, rows release_level and hysteresis at every
       temperature-flat voltage, so the divider must be near 2.6,            trip level reads 2.73 to 2.77 V at the three corners        corner
       not the 1.2 V and ratio of the change as written
W2     The pair's offset with 4 and 32 units moves the trip level  serious   8 and 64 units; the spread is judged on 100 samples with a  make monitor_spread (100 samples at slow_cold, outside CI);
       by about 41 mV per sigma of supply, which eats the window             seed that CI does not use (make monitor_spread)             rows release_level and hysteresis; datasheet
       at fast_hot
W3     A switch that bypasses the gate filter, with MNK on, would  serious   No bypass switch; the filter is 1 MOhm and 1.5 pF (design   rows wake_overshoot and restart_overshoot at every corner
       pull VREF up through MCR                                              note 38)
W4     The reset blinds the brown-out detector, whose domain runs  serious   A pin ready, at VDD level and buffered for 1 pF, is high    monitor bench (pd_ready_us, hold_us); datasheet
       from VREF and cannot tell a reference in reset                        only out of the reset
W5     The trim's MSB driver at VDD level must be cut in power-    serious   rst cuts the driver's pull-up and grounds the switch's      rows pd_current and pd_current_typical; power-down bench with
       down                                                                  gate (design note 61)                                       code 15 at fast_hot, 0.0237 uA (design note 61)
W6     A keeper on PD alone is a half latch: a PD pin left open    minor     A weak pull-down, a 1500 um long NMOS gated by the supply,  monitor bench (pd_release_us, pd_pin_ua); the start-up bench
       after a high level stays high                                         about 0.1 uA, takes an undriven PD low                      runs with PD undriven
W7     C1 and C2 float in power-down                               minor     A matched pair of switches takes them to ground (design     rows pd_pulse and wake_settle; restart bench
                                                                             note 42)
W8     The amplifier's tail switch must stay under 1 kOhm          minor     A 4 um by 0.5 um PMOS, a few hundred ohms on                headroom bench, amplifier margins; row headroom_margin
=====  ==========================================================  ========  ==========================================================  =============================================================

The reviewer also worked through the polarity of every switch, the on-state
leakage of the pull-ups on X and Y, the power-down current, the reset from a
supply that rises from about 1.2 V, the hysteresis against the supply-rejection
bench's ripple, the 1 us pulse and the use of lv devices only in the trim
switches, and found them sound. The plan's findings that this change meets are
listed in the following table.

=====  ==========================================================  ========  ==========================================================  =============================================================
Item   Failing case                                                Severity  Fix                                                         Covered by
=====  ==========================================================  ========  ==========================================================  =============================================================
P1     In power-down the amplifier stays on and X floats           serious   PD at VDD level; the amplifier's tail cut at VDD, X and Y   rows pd_current_typical, pd_current and pd_output at every
                                                                             held at VDD by matched 0.5 um pull-ups, the start-up's      corner; design note 50 for the on-state leakage
                                                                             long PMOS cut at their common source, and sense, VCAS,
                                                                             vcg, Z, C1, C2 and VREF held at ground
P3     A PD from the 1.2 V domain would switch off the reference   serious   PD is a VDD-level input from the always-on domain, with a   startup bench (PD undriven); monitor bench, pd_release_us
       of its own supply                                                     weak pull-down; the start-up bench leaves it undriven
V14    A 2 us supply dip still overshoots                          serious   The supply-collapse reset (D1)                              rows dip_overshoot and dip_shallow_overshoot at every corner;
                                                                                                                                         design note 37
V15    The start-up became six times slower                        serious   Filter of 1 MOhm and 1.5 pF, the follower's gate through    rows restart_settle_25, wake_settle and wake_over_mismatch;
                                                                             two inverters, the release sink at 1.1 uA (design notes 38  startup_zero_state and restart_over_mismatch
                                                                             to 40)
V16    The restart bench's imposed state is not consistent         serious   Every named node imposed, and an operating point solved     row restart_rails (at most 50 mV beyond the rails in the
                                                                             with them held (design note 43)                             first 50 ns)
V17    Comments quote figures of superseded sizings                minor     The comments beside the gate filter and the follower name   the comments in circuits/load_mirror.spice and
                                                                             the sizing that each figure was measured on                 circuits/startup.spice
V18    The cascodes keep 92 mV of saturation margin with fast      serious   A row on the least margin at every corner; the crossings    row headroom_margin; make crossings (crossings record)
       devices at 3.0 V and 125 C                                            record it
V20    The dip bench stops at a crossing                           serious   The time-step options of design note 45; make crossings     make crossings (crossings record)
                                                                             gains the missing crossings and the dip, shallow dip,
                                                                             start-up, power-down and monitor benches
V21    Q2 reaches 1.215 V Vce at 3.6 V and 125 C while the core    minor     lift rises into 0.3 pF and falls slowly; three diodes hold  rows npn_vce and npn_vce_wake
       turns on                                                              it near the supply (design note 64)
=====  ==========================================================  ========  ==========================================================  =============================================================
