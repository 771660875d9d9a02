.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met while building the reference
.. ----------------------------------------------------------------------------

============
Design notes
============

Each note gives a failure met in simulation, its cause and the fix. The runs are
on the schematic with the kit's models at the named corner up to note 14, and
with the extracted core in the whole reference from note 15 on, unless the note
says otherwise.

1. Output rose with temperature at the plan's resistor ratio
=============================================================

With R1 of four 2.63 kOhm units and R2 near 44.6 kOhm (R2/R1 of 4.24), the
typical output at mid code rose by 4 mV from -40 to 27 C. The plan's ratio was
worked out for a core current of 5 uA and did not carry the small change of Vbe
with the current density of this array. A sweep of the unit length with five R1
units, eight R2a units and ten R2b units gave a flat curve at a ratio near 4.07.
The unit is now 2 um by 15.2 um (about 2.01 kOhm), and the typical box tempco
after trim is 4.3 ppm/C in the tempco bench.

2. Correction branch too weak with stacks of 16
===============================================

With two stacks of 16 units and Rfb of 0.59 MOhm, halving Rfb lifted the hot end
by only 0.2 mV, because the stacks' own voltage sets the knee. Stacks of 32 units
move the knee down to about 60 C. Without the branch the same core gives
13.8 ppm/C at typical and with it 4.4 ppm/C. The correction current is about
1.3 nA at 27 C, 10 nA at 60 C and 120 nA at 125 C.

3. Self-heating stalls the operating point at -40 C
====================================================

With the kit's default selft=1 every npn13G2 instance carries a thermal node, and
the operating point at -40 C ended in NaN ("temperature limiting function received
NaN") after minutes of stepping. Every unit of the core now sets selft=0. A unit
dissipates under 0.3 uW, and the output moved by 21 uV at 27 C, 20 uV at 60 C and
30 uV at 125 C when the self-heating was on (typical, where both converged).

4. Slow operating points with the poly resistor models
======================================================

The kit's r3_cmc resistors leave the first Newton steps of the whole circuit
with a singular matrix, and a plain operating point took from 5 s to over 13
minutes while gmin and source stepping ran, or failed outright. Changing the
temperature with "option temp" inside one run failed every time. The benches
now avoid Newton's method from the usual starting guess:

* The tempco and trim commands take the settled output of a 150 us transient
  after a 10 us supply ramp, and reject a run whose output still moves by more
  than 50 uV over its last 20 us.
* The headroom bench finds its operating point by ngspice's transient method
  (optran) from rest, which converged at every corner and gives the same
  output as the transients to 1 uV.
* The stability bench starts Newton's method from a nodeset of the main nodes
  and holds both injections in two identical copies of the loop, so one
  operating point serves both. With the 15 uA follower of note 9 it converges
  at typical and fast_hot, while at slow_cold ngspice falls back to its
  transient method, whose figures are not trusted (note 6).
* The psrr bench measures a 10 mV ripple at 1 kHz in a transient (note 6).

The options itl1=1000, reltol=1e-4 and gear integration apply to every run.
reltol=1e-4 was both faster and as accurate as 1e-5.

5. Timestep too small in two mismatch samples
=============================================

Two of 30 samples of the output bench stopped at about 6 us with "timestep too
small" at Q1's emitter. The gear integration method removed it in every sample.

6. AC response at a transient operating point
==============================================

At the operating point from ngspice's transient method, the AC response from
the supply read 6.8 mV/V at 10 Hz at typical (37.6 dB at 1 kHz at slow_cold),
while two such operating points at 3.2 and 3.4 V differed by only 0.003 mV/V.
A Newton operating point gave 59.7 dB at 1 kHz at typical but did not converge
at every corner. The psrr bench now applies a 10 mV, 1 kHz ripple to the supply
in a transient and fits the tone on the output, which gives 59.7 dB at typical,
and reads the line regulation from supply steps to 3.0 and 3.6 V in the same
run. A DC sweep of the supply was tried first and gave steps of up to 28 mV at
its first point.

The stability bench was also run at a transient operating point. Its phase
margin moved by up to 50 degrees between nearly equal designs, so it went back
to a Newton operating point (note 4).

7. False state with the cascode bias fed only by the core
=========================================================

With VCAS fed only by a copy of the core current, the restart from VREF, Z and
VCAS at 0 V and X, Y at 3.0 V settled at 1.728 V with about 1 pA in the core
(slow_cold). The trickle pulled X low, Z and VREF rose, and the cascodes stayed
off. A third always-on long PMOS in the start-up block now feeds the VCAS
replica. The restart measurement now also fails a run that ends outside the trim
range, because it had timed the settling into the false state as a pass.

8. Trim switch leakage above the plan's budget
===============================================

The trim switches leak up to 145 nA across the 16-unit segment at ff and 125 C,
against the plan's budget of 1 nA. No grounded-gate sg13_lv_nmos meets both
that budget and the 10 Ohm on resistance. The leakage shortens the string by
about 0.3 units at 125 C, an estimate from the switch bench. Its effect is part
of the simulated fast_hot tempco, and the item stays on the pending list.

9. Phase margin short at fast_hot
=================================

With Cc of 2 pF and a 5 uA follower, the loop had 45 degrees of phase margin at
fast_hot (73 at typical), with a resonance near 5 MHz from the follower and its
5 pF load. A 15 uA follower gives 83, 51 and 55 degrees at typical, slow_cold
and fast_hot, for 10 uA more supply current. Adding a Cc of 4.7 pF raised the
margins to 100, 103 and 74 degrees, but the output then took 91 us (typical) and
167 us (fast_hot) to settle within 1 mV on the 1 ms ramp, the 10 us ramp at
fast_hot stopped with "timestep too small", and the PSRR at slow_cold fell to
50.5 dB. The design keeps Cc at 2 pF with the 15 uA follower, so slow_cold holds
only 0.7 degrees of margin.

10. Restart state not imposed
=============================

The restart bench first found its operating point with VREF, Z, VCAS, X and Y
held by initial conditions. At slow_cold that operating point failed to
converge, ngspice fell back to its transient method, and the run started from
the working state, so the trickle never conducted. The bench now starts the
transient from the initial conditions directly (uic), with every other node at
ground, and the measurement fails a run whose VREF does not start near 0 V.

11. Newton points for the loop bench
====================================

The loop bench's operating point came from a nodeset of eight main nodes, and
at slow_cold ngspice fell back to its transient method, whose AC response is not
valid. The loop bench is now a command bench. It settles the whole reference by
a transient from rest at the corner's temperature, gives the settled value of
every main node of the top cell as a nodeset, and runs the operating point and
both AC injections of Tian's method in one ngspice run on a single copy of the
loop. Gmin stepping is switched on for these runs (gminsteps=10, itl1=50),
because with the sign-off options alone Newton's method fell through to minutes
of source stepping. The bench fails when the log shows ngspice's transient
method, and when the Newton point's VREF lies more than 0.1 mV from the settled
output, so that a point in the zero-current state cannot pass. Nodesets on the
inner nodes of the devices were tried and made Newton's method slower, up to
3.5 minutes of source stepping, so only the top cell's nodes are seeded. Two
copies of the loop in one deck, the former way to share one operating point,
failed both gmin and source stepping at typical with this seed, and the single
copy with two AC runs converged. With the first build's circuits the bench read
82.4 degrees and 13.4 dB at typical, 102.3 degrees and 8.6 dB at slow_cold, and
54.4 degrees and 6.5 dB at fast_hot (schematic, signoff sim of the stability
bench at each corner).

12. Temperature sweeps from a Newton point
==========================================

Sample 19 of the tempco bench (typical, 30 samples) stopped with "timestep too
small" in the transient from rest at -40 C and code 17, so its tempco was not
measured. The tempco command now runs its transients at 27 C only, where the
start from rest has not failed in any sample, and reaches the other
temperatures by two DC sweeps of the temperature (down to -40 C and up to
125 C) from a Newton point seeded with the settled state of the chosen code.
Each sweep is checked the same way as the loop bench's point, and every point
must stay inside the trim range, so that a sweep that leaves the working state
fails. The sweeps keep the sign-off options' reltol of 1e-4, and two sweeps
over the same range with different steps disagreed by up to 46 uV at 125 C,
which is about 0.3 ppm/C of box tempco. A reltol of 1e-5 removed that
disagreement, but the first Newton point of sample 9 (typical, 30 samples) then
failed both gmin and source stepping, while it converged with 1e-4. The typical
box tempco read 4.3108 ppm/C against 4.3051 ppm/C from the transients of the
first build. A single DC sweep from -40 C failed because ngspice's
transient method could not find the first point from rest at -40 C, and a
sweep that jumped from 27 C to -40 C in one step left the next sweep's first
point in a false state near 0.06 V, which the checks above now catch.

13. Trim switch leakage at 125 C
================================

The switches' leakage of up to 145 nA across their segments (note 8) was
measured as an effect on the output. At fast_hot with code 0, where every
switch is off, the output read 1077.311 mV with the switch block and
1077.638 mV with it removed from a copy of the deck, so the leakage lowers VREF
by 0.33 mV at 125 C. It is part of every fast_hot figure of the benches.

14. Second start-up path through the cascode feed
=================================================

With the trickle switch's gate tied to ground, the restart from the zero-current
state still settled, in 21.8 us at typical, 32.1 us at slow_cold and 15.7 us at
fast_hot against 6.5, 8.7 and 5.6 us with the trickle. The always-on feed of the
VCAS replica (note 7) passes its 0.4 uA through the replica into the base node,
which lifts VREF until the npn units conduct. The start-up therefore has two
paths, and the trickle alone is not what keeps the restart within 50 us. The
restart bench now also starts both collectors at the supply, so that the
cascodes are off at the start as in the true zero-current state, which did not
change either result by more than 4 us. The planted start-up fault is a slip
that removes both paths, the three long PMOS of the weak reference with their
gates on the supply. It leaves the reference at about 1 mV at every corner.

15. Gain margin lost to the path through Y
==========================================

With the extracted core the first build's loop had three unity crossings and a
gain margin of 5.9 dB at fast_hot (signoff sim of the stability bench). The
drawn collectors carry about 0.5 pF each, with 0.22 pF from C1 to E1 and
0.19 pF from C2 to VREF, so the base node reaches X and Y through the wiring as
well as through the npn units. Taking 0.5 pF off each collector in a copy of the
AC deck lowered the loop gain at 7 MHz from -1.8 dB to -8.9 dB.

The mirror was then degenerated with 45 kOhm (0.25 V) a side, for the spread of
the trimmed tempco over mismatch. That raised the swing of Y to about 1.4 times
that of VREF, and Y reaches Z through the sense pair without passing the Miller
capacitor. The loop gain stayed near +3 dB from 1 to 4 MHz, and the gain margin
read 9.1, 9.1 and 9.3 dB at typical, slow_cold and fast_hot. Holding the sense
pair's Y input at its DC level through a 1 MOhm, 2 pF filter removed that path
but left the resonance near 5 MHz, with 2.9 dB at fast_hot and an oscillating
start-up at slow_cold. Half the degeneration (22.8 kOhm, 0.12 V) gave 11.8 to
11.9 dB.

16. Follower sink and gain margin
=================================

The follower's 15 uA sink, mirrored from NB, set the follower's output pole with
the 5 pF load above the resonance near 5 MHz. In copies of the fast_hot AC deck
the gain margin read 11.9 dB with 15 uA, 15.7 dB with 7.5 uA and 18.3 dB with
5 uA, and 12.0 dB with 15 uA from a fixed gate voltage, so most of the gain
comes from the follower's gm and not from the load on NB. The sink is now 5 uA.
At fast_hot a 2 uA load step then dips the output by 7.7 mV, overshoots by
0.23 mV and recovers within 0.1 mV in 1.0 us (step bench).

17. Supply rejection and the Miller capacitor
=============================================

With Cc at 2 pF the PSRR at 1 kHz read 58.2 dB at slow_cold, no better than the
first build. Below the crossover the loop gain is set by the core's
transconductance over Cc, and the rejection follows it, so Cc of 1.4 pF gave
61.4 dB at slow_cold with the gain margin unchanged at 18.4 dB at fast_hot.

18. A second operating point in one run
=======================================

Each ac command of ngspice solves its operating point again. In the single deck
of note 11, the first point converged by source stepping and the second, for
the current injection, failed gmin and source stepping and fell back to the
transient method at typical with the extracted core. Each AC run of the loop
bench is now a deck of its own with one ac command and no op command, and the
output at its operating point is read from the follower's sink. Newton's method
from the nodeset does not converge directly with the extracted core, even with
every net seeded, and source stepping then takes about a minute a run. Nodesets
on the nets that the extraction leaves unnamed made it slower, so those nets
and the ports driven by sources are left out.

19. Temperature sweeps land on a wrong point with mismatch
==========================================================

Sample 17 of the tempco bench (typical, 30 samples, the sweeps of note 12) read
155.9 ppm/C. Its sweep from 27 C read 1.04274 V at 27 C and then 1.02719 V at
13.6 C and 1.05397 V at 36.8 C, while transients from rest at those
temperatures read 1.04273, 1.04275 and 1.04272 V. With 1 C steps the sweep
still settled about 0.9 mV below the transients after its first step. The
sweeps in samples without such a jump looked plausible, so no check on the
curve's shape could be trusted to catch it. The tempco command now reaches each
of its 16 temperatures by a transient of 60 us that starts from the settled
state of the chosen code at 27 C, with the supply already up. Every net is held
at its settled value by an initial condition while ngspice solves the inner
nodes of the devices, and then released. The output is the mean of the last
10 us, which must not move by more than 50 uV. For sample 17 this gave
1.042732 V at 13.6 C, the transient from rest's value to the microvolt. A first
version started those runs with uic, which left the devices' inner nodes at
0 V, and 8 of the first 14 samples stopped with "timestep too small".

20. Trimmed tempco over mismatch and the mirror
===============================================

The tempco command (trim at 27 C, then the transients of note 19) was run on
the seeds with the largest trimmed tempco of the first build at typical, on the
schematic core, with every device's mismatch and then with the mismatch of one
group alone. The other devices were set to mm_ok=0, and a copy of each of them
on ground took its random draws, so that the kept group drew the same values as
in the run with every device's mismatch. The box tempcos in ppm/C are given in
the following table. The nominal part reads 4.33 ppm/C.

=====  ============  ============  ============  ============  ============  ============
Seed   Every device  MP1, MP2      npn units     Every device  Mirror with   npn units
       before        alone before  alone before  with the      resistors     alone with
       degeneration                              degenerated   alone         the
                                                 mirror                      degenerated
                                                                             mirror
=====  ============  ============  ============  ============  ============  ============
9      17.47         14.29         5.50          7.22          10.38         5.54
6      15.44         16.81         4.66          9.66          11.11         4.66
16     10.69         5.84          4.90          6.97          3.99          4.88
=====  ============  ============  ============  ============  ============  ============

The mirror alone makes the large figures. Its threshold mismatch gives a ratio
error that hardly changes with temperature, and the PTAT trim step that cancels
it at 27 C turns it into slope (2.9 mV from -40 to 125 C for seed 6). The npn
units alone stay within 1.2 ppm/C of the nominal part. With 22.8 kOhm under
each mirror device the same seeds read 7.2, 9.7 and 7.0 ppm/C. The row of the
project's own on 30 samples at typical reads 3.59 to 10.61 ppm/C with the
extracted core (signoff sim of the tempco bench, 30 samples, sigma 1.65 ppm/C).

21. Shares of the untrimmed sigma and the npn array
===================================================

The untrimmed output (code 16, 27 C, typical, schematic core) was run over the
seeds 1 to 30 with every device's mismatch and then with the mismatch of one
group of devices alone, the others set to mm_ok=0. The sigmas are given in the
following table, with each group's share of the variance.

=====================================  =============  =============
Group                                  Before         With the
                                       degeneration   degenerated
                                                      mirror
=====================================  =============  =============
npn units of the core and correction   4.44 mV, 80%   4.44 mV, 85%
MP1 and MP2 with their resistors       2.05 mV, 17%   1.00 mV, 4%
R1, R2 and the trim segments           0.69 mV, 2%    0.69 mV, 2%
every other device                     0.01 mV        0.01 mV
every device                           4.98 mV        4.83 mV
=====================================  =============  =============

A device with mm_ok=0 takes no random numbers, so the devices after it draw
other values than in the run with every device's mismatch. Each group's sigma
still describes that group. Runs that keep the draws in place, with a copy of
each switched-off device on ground taking its draws, read 4.44 mV for the npn
units, 1.21 mV for the degenerated mirror and 0.61 mV for the resistors.

The npn term is the one expected from the kit's 10% area draw per unit with 32
and 256 units and a gain near 8. Halving its variance would take twice the
units in both arrays and about twice the core's 43,240 um2, with more collector
capacitance, which already costs loop gain margin (note 15). The binding limit
of 8 mV is met with about 3 mV to spare on every set of samples seen so far
(4.83 mV here, and before the degeneration 4.35 mV on the sign-off run's 30
samples and 5.10 mV on 60 samples of another seed). The stretch
goal of 5 mV gates nothing and rests on these 30 samples. The arrays keep 32
and 256 units.

22. Start-up fault with no figure at fast_hot
=============================================

With the start-up block's weak reference off (the planted start-up fault), the
restart at fast_hot ended with the output still creeping up through leakage, by
3.68 mV over the last 10 us of the record. The restart measurement then found
no final value and gave no figure, so the fault was not caught on a figure at
that corner (sign-off run of .ci/run). A record whose output still moves by more
than the 1 mV settling band over its last 10 us has not settled, and it now
reads like a false state, with the whole record as its settling time. The
faulty part then reads 150 us and an error near -1 V at every corner.

23. Core sweeps that ran for minutes at a new temperature
=========================================================

The model's block fit first ran one DC sweep of the base for every code and
temperature in one ngspice run, with the sign-off options (no gmin steps). Each
new temperature cost a fresh operating point of 6 to 14 s, and the sweep at
115 C ran for more than eight minutes after the one at 100 C, until the run
timed out. Every sweep also starts from a new operating point after a change of
the trim pins. A nested sweep with temperature outside fell back to source
stepping at every point, took nine minutes for three codes, and stopped with
"timestep too small" at code 31. The sweeps now run in order of temperature
with ten gmin steps, and the wide sweep that finds the balance at 27 C also
serves as code 16 at 27 C. The model bench's sixteen sweeps take 86 s at
typical (run of the model bench at typical, extracted core).

24. Q2's VBE law fitted before the emission coefficient
=======================================================

The first fit of Q2's VBE against temperature used the kit's NF of 1.018, and
the fit of delta VBE then set NF to 1.023 with a larger TNF. Since the VBE law
carries NF in its XTI term, the law left residuals of up to 165 uV and the
output up to 188 uV off the core's balance points at 100 C. Delta VBE is now
fitted first, and the VBE law with the emission coefficient it gives. The
residuals of VBE fell to 41 uV.

25. Correction branch fitted to a negative feed resistor
========================================================

Fitted by Levenberg-Marquardt from the typical start, the feed resistor's
tempco ran to values that made Rfb negative at 40 C, and the fit stopped. With
bounds on Rfb, its two tempcos, the stacks' offset and their emission factor,
a trust-region fit converged, but the stacks' law and the tap voltage were
weighted alike and the model ended 0.30 mV off the core at 125 C and 0.31 mV
off the transistors at code 0 and 125 C. The tap voltage sets the output, so
the stacks' law now only steers the fit at a tenth of the weight. The core's
balance points are then met within 56 uV and the whole reference on transistors
within 0.06 mV at typical (model bench, extracted core).

26. Block fit that cost what the model saved in the trim search
===============================================================

The trim bench first fitted its model at 27 C from four sweeps of the core
(codes 0, 15, 16 and 31), which took 23 s, as long as the two transistor runs
that the model saves. The trim at 27 C needs only the core at code 16, since
the segments and switches of a sample differ from the typical fit's by far less
than one step, and the check of the predicted code's neighbours on the
transistors catches what remains. The fit at 27 C now comes from the wide sweep
alone (7 s), with the string's values taken from the typical fit. The trim
bench takes three transistor runs where the predicted code is 15, 16 or 17, and
four otherwise, against five for the search on the end codes.

27. Model draws that stalled ngspice
====================================

The first run of the model draws put 32,000 instances of the model (1000 draws
at 32 codes) in one deck. ngspice refused the print of all outputs ("too many
args"), and printed in groups of 50 it ran past ten minutes. The draws now run
one deck per code, 1000 instances each, and the whole record takes under a
minute.

28. Cascode compensation with a moving cascode gate
===================================================

With only the lower plate of Cc moved from X to C1, the loop read a phase margin
of 9.0, 17.2 and -2.2 degrees and a gain margin of 0.9, 1.9 and -0.2 dB at
typical, slow_cold and fast_hot (stability bench, extracted core), and without
Rz the settling transient oscillated. An AC run at the Newton point showed VCAS at
1.66 times and C1 at 1.19 times the base node's swing, because VCAS is VREF plus
the Vgs of the replica MCR, whose current is a copy of Y. Cc then saw nearly the
base node's own signal, and near the crossover its current into Z cancelled the
Miller current. A 10 pF capacitor on VCAS restored 85 and 75 degrees at slow_cold
and fast_hot, and the same quiet C1 now comes from an RC filter between VCAS and
the cascode gates (vcg). With 0.5 MOhm and 0.5 pF the phase margin read 45
degrees at fast_hot, and with 0.5 MOhm and 1 pF 73 degrees.

29. Start-up with Cc on C1
==========================

With the trickle on X, the restart from the zero-current state overshot by 837,
621 and 1228 mV at typical, slow_cold and fast_hot (restart bench). While the core
carries no current, MC1 carries none either, so Cc passes nothing to X and Z rose
with the sense pair's tail current, which grows without bound through the tail
resistor as X falls. The trickle now sinks 0.8 uA from C1 and 0.4 uA from C2, so
the cascodes and the mirror conduct before the core does and Cc holds Z to the
net 0.4 uA. The restart then overshot by 59 to 89 mV.

30. Overshoot from the travel of C1
===================================

Raising Cc to 2.7 and 4 pF raised the restart overshoot to 95 to 152 mV, raising
Vcb by 0.25 V raised it by about 10 mV, and bypassing the gate filter's resistor
raised it too. Once the output is near its target, whatever C1 still has to
travel passes through Cc into Z, and the loop holds it only with an error of
Cc (dC1/dt) / gm of the core, 38 mV for 0.33 V/us with 1.4 pF and 11.7 uS. A
slower filter (2 MOhm and 1 pF) brought the restart to 20 to 29 mV, and a
follower in the start-up block that lifts the cascode gates while the trickle
runs brought it to 10 to 14 mV and the 10 us ramps to 23 to 29 mV.

31. Mirror area against the pole at Y
=====================================

MP1 and MP2 of 200 um2 over 34.2 kOhm read a worst trimmed tempco of 8.14 ppm/C
over 30 samples at typical, against 10.61 ppm/C before, but the pole at Y fell to
2.9 MHz, 2.5 times the crossover. The phase margin then read 56 degrees at fast_hot
and the restart overshot by 112 mV. Adding degeneration to the old devices
raised the sense pair's tail instead, because the pair is a replica of the mirror:
49 um2 devices over three times the resistance doubled the tail and left 10
degrees and 1.8 dB at typical. With the same devices and a tail resistor three
times larger the tail stays near 6.6 uA, and the loop read 77 to 83 degrees and
21 to 22 dB, with a worst trimmed tempco of 7.60 ppm/C over 30 samples (tempco
bench, typical). Smaller sense-pair units (2u by 2.5u, the same density) then
raised the pole at Y above five times the crossover. In the first sign-off run of
this design that ratio read 5.06 at fast_hot (stability bench, Newton point), and
Cc of 1.6 pF in place of 1.4 pF raised it to 5.76 there, with 86 degrees of phase
margin.

32. Supply dips
===============

A dip to 1.0 V for 20 us first overshot by 957 mV at typical. During the dip the
cascode gates discharged through their filter, and on the supply's return the
npn units saturated with C1 below the base node, the core said "too low", and Z
followed the supply, holding VREF near 2 V for 5 us. The larger tail resistor
and the 2 pF filter capacitor bring the 20 us dips to 12 to 14 mV. The 2 us dips
still overshoot by 83 to 200 mV. During the return the supply passes a band in
which the sense pair can already lift Z to its working level but the mirror
cannot yet carry its current: the mirror needs Vcb, the cascode's saturation, Vsg
of MP2 and its degeneration above VREF, the amplifier the follower's Vgs, MA1's
saturation and the same degeneration, so the mirror needs about 0.3 V more.
Within that band X stays below Y and Z follows the supply. Tried and not kept:
a 4 pF filter capacitor (20 us dips 6 to 27 mV, 2 us dips 127 to 226 mV), a
capacitor from the supply to X, the filter capacitor returned to the supply (the
output then did not settle before the dip), and a resistor in the follower's
drain (the 2 uA load step then dropped the output by 9.8 mV at slow_cold). With
Cc of 1.6 pF (note 31) the sign-off run read 71 to 175 mV on the 2 us dips and
14 to 17 mV on the 20 us dips. The row stays open in signoff/pending.

33. Dip settling timed from the first ramp
==========================================

The first dip measurement read 58 to 87 us of settling. It looked for the
supply's return through 3.0 V after the lowest supply of the whole record, which
is the start of the first ramp, so it timed from the first ramp. It now looks
after the fall, and the same records read 5 to 15 us.

34. Restart samples stopped at the npn turn-on
==============================================

In the sign-off run of the new loop, samples 28 and 29 of the restart bench at
slow_cold (30 samples) stopped at 16.8 us with "timestep too small" at a node of
the core, as the npn units turned on. The same decks ran through with a step
limit of 0.5 us or 0.2 us, or with a first step of 50 ns, and settled in 34 us
with 6.6 and 6.9 mV of overshoot. The restart bench now limits its step to
0.5 us.

35. A settled-output run stopped after the supply ramp
======================================================

In the sign-off run with Cc of 1.6 pF, the trim bench's settled run of sample 1
at typical (code 12) stopped at 11.0 us with "timestep too small" at a trim pin,
just after the supply ramp. The same deck ran through with a step limit of
0.25 us, or with a first step of 0.1 us, and not with 0.4 us. Every settled run
of the command benches that passes through start-up now limits its step to
0.25 us, and the runs that start from a settled state keep 0.5 us.

36. Cascodes out of saturation at the crossings
===============================================

The crossings run (make crossings) on the mirror of note 31 found the cascodes
out of saturation with fast devices at 3.0 V (headroom bench, margin_mc1_v of
-0.13 V with fast passives and -0.08 V with slow ones), the supply rejection at
1 kHz down to 68.7 dB, the pole at Y down to 1.3 times the crossover, and a
restart that stopped with "timestep too small". At 125 C the core current is
largest, and 68.4 kOhm dropped about 0.6 V. The mirror's resistors are now
45.6 kOhm (0.25 V at 27 C) and the tail resistor 38 kOhm, and the same crossings
read a cascode margin of 0.09 V, 85 to 88 dB and 7.2 to 10 times the crossover.
The dip and restart benches then stopped at slow_cold with "timestep too small"
at a step limit of 0.5 us, and both now limit their step to 0.25 us. The
sign-off run of this design read a worst trimmed tempco of 8.82 ppm/C over 30
samples at typical, and 76 to 178 mV after the 2 us dips.

37. Supply dips closed by the supply-collapse reset
===================================================

Note 32 left the 2 us dips overshooting by 76 to 178 mV, and a dip to 1.6 or
2.0 V by up to 306 mV. A supply monitor (circuits/supply_monitor.spice) now
asserts the power-down mode's internal reset while the supply is below its trip
level (2.73 to 2.77 V at the three corners, monitor bench) and for about 1.7 us
after it reads the supply as good again, so that every fast return ends as a
wake from the state that the reset leaves. A dip that ends above the trip level
does not pass the band of note 32, whose top lies near 2.6 V: the shallow dip
bench (dip_shallow) runs a 2 us dip to 1.8 V and one to 30 mV above each corner's
trip level. The alternative, an amplifier tail taken from the core's current,
was put to a reviewer with the monitor (design review, section 7), who chose the
monitor. The figures of the sign-off run are in the README and the datasheet.

38. Cascode gate filter too slow for a 25 us start-up
=====================================================

With the filter of 2 MOhm and 2 pF from note 32, the restart from the
zero-current state settled in 37 us at slow_cold, and the wake from power-down
in a similar time, against the new limit of 25 us: the filter's time constant
is the last part of every start-up (note 30). A filter of 1 MOhm and 1 pF let
the wake overshoot by 49 mV at fast_hot, and one of 0.5 MOhm and 1.5 pF by 43 mV
at typical. The filter is now 1 MOhm and 1.5 pF: speed is traded for overshoot,
and the sign-off run reads both (restart_settle_25, wake_settle, restart_overshoot,
wake_overshoot).

39. Follower gate lagging at fast_hot
=====================================

The start-up's follower MNK, which lifts the cascode gates while the trickle
runs, had its gate on the sense node. At fast_hot the trickle holds sense well
below the supply, so the gates lagged, Q1 saturated as the core turned on, and
the wake overshot by 49 mV. Its gate now comes from sense through two inverters
(node lift), which give the full supply. With the second inverter at l = 0.5 um
its fast edge stopped ngspice with "timestep too small" at a core npn at
fast_hot; at l = 4 um the edge is slower and the run goes through.

40. Trickle released early in the wake
======================================

With the release sink at 2.2 uA (5.5 times the weak reference), the sense pair's
first current at the wake passed it 0.4 us after PD fell, before the core
carried its own current, and the start-up went back to the trickle's slow rise.
The sink is now 1.1 uA, 2.75 times the reference (startup, xmnc).

41. Kick of the output's pull-down
==================================

A switch straight from VREF to ground, sized to empty the 5 pF load quickly,
put its channel charge and its gate-drain coupling on the output when the
reset ended: 16 mV of kick, 11 mV of it channel charge. The pull-down is now the
smallest switch (0.5 um by 0.5 um) behind 0.5 MOhm of rhigh, which empties the
load in about 2.5 us, well within a power-down (error_amplifier, xmdr and xrdr).

42. Collectors at the supply in power-down
==========================================

The first power-down state held the collectors C1 and C2 at the supply. At the
wake the trickle spent 9.5 us discharging C1 through Q1, and the restart from
that state overshot by 55 to 92 mV with fast devices. Trickle ratios of 2:1, 1.8,
1.6 and 1.25 from C1 and C2 were tried, and none met both the 25 us limit and
the overshoot limit. The reset now takes the collectors to ground with a matched
pair of switches, where the wake wants them, and the restart bench imposes them
at 0 V as the reset leaves them.

43. Restart bench's imposed state
=================================

The restart bench imposed VREF, Z and VCAS at 0 V and X, Y, C1 and C2 at the
supply with uic, and one nanosecond after the start VCAS read -2.77 V and VREF
-0.10 V at slow_cold. The bench now imposes every named node of the reference at
the level that the reset leaves (the supply side of every PMOS and resistor at
the supply, every other node at ground), solves an operating point with those
levels held, and releases them in the transient. The post prints the largest
excursion of any imposed node beyond the rails in the first 50 ns, held by the
row restart_rails (at most 50 mV); the figures are in the README.

44. Monitor header switched in a few ns
=======================================

The supply monitor's header first took the detector's own supply from 0 V to
the supply within a few ns when PD fell. Through the divider's compensation
capacitors the pair's base stepped with it, and the pair stopped ngspice with
"timestep too small" at fast_hot (monitor bench, copy 2, 119.75 us). The header's
gate now falls through a long NMOS into 0.15 pF, so the detector's supply rises
in some hundred ns, while the header still opens within ns when PD rises.

45. An npn at zero bias and the time step
=========================================

In the reset every terminal of the core's npn units sits within microvolts of
ground, and in power-down so does the monitor's pair. Such a unit stopped
ngspice with "timestep too small" while nothing switched, or when the rest of
the circuit switched: with the default chgtol at fast_hot (power-down bench at
8.47 us, in the reset of the first ramp); with chgtol = 1e-15 at typical (the
loop bench's settling run at 11.1 us) and in the monitor bench at fast_hot; and
with chgtol = 1e-16 and rshunt = 1e12 at the crossings (fast devices at 3.0 V and
125 C, the dip, output and start-up benches near 12 us, still in the reset, and
four other crossings). Five such decks were rerun with each option set. gmin of
1e-11 moved the output by -0.10 mV at fast_hot and rshunt = 1e11 by -0.11 mV;
maxord = 1 went through every deck but took 247 s against 36 s for one dip run.
abstol = 1e-14 with chgtol = 1e-16 and rshunt = 1e12 went through all five
decks at the cost of 43 s against 36 s, and left the output at fast_hot where it
was (-3.674 mV both, output bench). A unit at zero bias has nodes held only by
junction leakage, whose voltage a current tolerance of 1e-12 A leaves loose;
the tighter current tolerance and the 1 TOhm shunts hold them. The shunts draw
about 1 pA per volt at each node, which the power-down current includes, and
move the output at fast_hot by 12 uV (-3.674 against -3.662 mV). Without them
the supply monitor's bench at slow_cold had not ended after 150 s, where with
them it took 62 s. With them, the fixed ladder of gmin steps failed the first
point of the core's DC sweeps (the trim and tempco benches' core_wide deck) of
sample 28 at typical in the first sign-off run of this design; ngspice's
dynamic gmin stepping finds it, and the core's sweeps now use it. The sign-off
options carry chgtol = 1e-16, abstol = 1e-14 and rshunt = 1e12, and make
crossings ran with them.

46. Newton points through the reset
===================================

The loop, supply-rejection and noise benches take a Newton point from a
nodeset of the settled state. At fast_hot the direct Newton step and gmin
stepping had already failed before the power-down work, and source stepping
found the point. With the monitor driving the reset, source stepping ramps the
supply through the reset's release, where the reference must leap from its
zero-current state, and it failed; the decks fell back to the transient method,
whose small-signal response is wrong (note 6). The Newton decks now use a top
cell (benches/newton_top.inc) in which the reset lines sit at their on-state
levels, rst on VSS and rstb on VDD, with the monitor's outputs on nets of their
own. In the on state the monitor holds those lines at the rails through its
output stages and lies outside every loop. The noise bench counts the monitor's
30 resistors apart, as isolated, since their noise has no path to the output in
that top cell; their noise vectors must still be there.

47. Headroom bench without an end
=================================

The headroom bench found its operating point with ngspice's transient method
(optran). With the monitor in the top cell it ran for over 20 minutes at
fast_hot without an end, and with the reset lines at their on-state levels it
stopped with "timestep too small". The bench now runs a 100 us transient from
rest with the whole reference and reads every margin at its last point.

48. Restart's held operating point with the monitor
===================================================

With the monitor in the top cell, the restart bench's operating point, solved
with the imposed levels held, failed at slow_cold: ngspice's source stepping ran
the monitor through its hysteresis with 800 npn units held at fixed levels. The
restart bench's top cell (benches/newton_top.inc) holds the reset lines at their
on-state levels and leaves the monitor out, whose outputs are then off the
reset lines and whose supply is ideal: a restart is the start-up with the reset
released.

49. Equal times in a record
===========================

At two crossings with fast devices at -40 C, ngspice took steps of about 1e-18 s
at the PD edge near 60 us, and its records, written with 11 significant digits,
repeated a time, so the power-down post refused them as not increasing. The
record reader now keeps the last row of each run of equal times; a time that
falls is still refused.

50. Leakage of the power-down devices in the on state
=====================================================

The power-down devices that stay on the signal nodes in the on state (the
pull-ups on X and Y, the pull-downs on C1, C2, VCAS, the cascode gates and Z,
the output's pull-down and the start-up's sense holder) were measured at
fast_hot, where their leakage is largest: the output bench's deck was run as
signoff wrote it, and again with those ten devices deleted from the blocks. The
output read -3.67384 mV from the target in both runs (printed to 10 nV), so the
devices move VREF by less than 0.01 uV, against 0.1 mV allowed. The supply
current fell from 36.80226 to 36.80220 uA, so they leak about 60 pA in all.
The series switches (the amplifier's tail and the start-up's common source)
were left in both runs, since they carry the on-state current.

51. Slip planted in the reset path
==================================

The planted fault tests/faults/hysteresis_switch_phase.patch takes the
hysteresis switch's gate from the comparator's output instead of its
complement, a slip of one letter. The monitor bench then reads 8.1 mV of
hysteresis at typical, against at least 50 mV (row hysteresis), and the fault
check plants it in a copy of the project.

52. The monitor bench's all-zero operating point
================================================

At the two crossings with fast devices at -40 C and slow passives (make
crossings), the supply monitor's bench stopped before its transient: ngspice
failed to solve the operating point at t = 0, where every source of the bench
is at 0 V, and its fallback stopped with "timestep too small". The bench now
starts from rest without an operating point (uic), which is that same all-zero
state, and its levels at typical were unchanged (2.7461 and 2.8154 V).

53. A slow fall read as an unsettled output
===========================================

With slow devices at 3.0 V and 125 C and fast passives, the cascodes leave
saturation (crossings record) and the output follows the supply more than at
the sign-off corners. The shallow dip to 30 mV above the trip level falls at
0.2 V/us, and the dip post, whose window before the dip ended where the supply
passed 99 % of its top, took in the first 0.15 us of that fall, in which the
output moved by 1.4 mV, and refused the record as not in the working state.
The window now ends where the supply has left its top by 1 mV. The same record
then read 0.54 us of settling and 12.4 mV of overshoot.

54. Margins that the crossings miss
===================================

make crossings found three rows missed at crossings that they do not bind:
headroom_margin (down to -0.041 V with slow devices at 3.0 V and 125 C and fast
passives), mirror_pole (4.86 there) and lv_stress (1.3207 to 1.3209 V at 3.6 V
and -40 C). Their causes are in the crossings record, and they are listed in
signoff/pending. For lv_stress two changes were tried at slow devices, 3.6 V
and -40 C: collector pull-downs ten times longer (1.3210 V) and a Z pull-down of
0.5 um by 20 um (1.3206 V); neither is kept. A third, a reset that rises through
a 1 pF capacitor, stalled the PD input at 1.94 V in that run and was not
pursued.

55. Time of the sign-off run
============================

The first sign-off run of this design on a clean clone took 48 minutes on 8
cores, against 12.9 minutes before it. The options of note 45 made a settled
run about 1.5 times longer (57 against 37 s for one settling run of a tempco
sample, measured while other runs shared the machine), and the supply monitor,
with its 72 npn units, made each run of the whole reference about 1.4 times
longer (10.8 against 7.8 s for one temperature step). The tempco and trim
benches, which judge VREF alone and take most of the run's time over their 30
samples, now run the reference in its on state without the monitor
(benches/newton_top.inc), the monitor's mismatch rows moved out of CI into make
monitor_spread, and the monitor bench's slow ramp ends at 2.55 V instead of
2.3 V (levels unchanged at typical). The README gives the final run's time.

56. A shallow dip that still resets at fast_hot
===============================================

In the sign-off run of commit 1af7cdb the 2 us dip to 30 mV above the trip
level (2.758 V at fast_hot) reset the reference at fast_hot: VREF fell to
0.10 V and the return was a wake (4.7 us, 3.6 mV). At typical and slow_cold the
same dip returned without a reset (VREF above 1.039 V). The trip level comes
from a slow ramp; a fall of 1 us reaches the pair's base through the divider's
compensation capacitors, whose ratio (about 0.43) is larger than the divider's
(0.375), which would make the detector trip higher on a fast fall. That cause is
not yet shown by a run, and the item stays in signoff/pending. Every dip row is
met either way.

57. Model draws under the new options
=====================================

make draws, run on the records of that sign-off run, stopped at its first deck
of model instances with "Transient op failed, timestep too small", under the
sign-off options of note 45. Its figures in the datasheet are those of the run
before the power-down mode, and the item stays in signoff/pending.

58. One temperature sweep from -40 C
====================================

The tempco bench took 145 s a sample at typical on an idle machine, and 100 s
of that went into its 15 transients at other temperatures. Each of those above
27 C spent about 5 s of its 9 s in gmin stepping for the operating point with
every net held, even with the nets held at their settled values at 27 C, while
those below 27 C converged directly. A Newton point from the nodesets of a
settled state behaves the same way: at -40 C it converged directly in under a
second, at 27 C it needed about 45 s of source stepping, even from the nodesets
of an exact DC solution. So the bench now carries the trimmed state to -40 C by
one transient and sweeps the temperature from there to 125 C in 11 C steps by
Newton's method (benches/temperature_sweep.sp), each point starting from the one
before. A sample takes 55 s at typical on an idle machine.

The sweeps of section 12 landed on another solution in sample 17 (section 19),
so every sweep is now checked against two settled states and for a jump: it
must start within 0.1 mV of the state settled at -40 C, pass within 0.1 mV of
the one settled at 27 C, and its output may bend by no more than 0.3 mV over
three neighbouring points. Over the 30 samples at typical and at the three
corners the largest such bend was 87 uV, while the jump of section 19 was
15 mV in one step and 0.9 mV with 1 C steps. A step of 5 C failed its first
point at typical and fell back to source stepping, where 11 C steps ran through
in every one of those runs. At the sign-off options' reltol of 1e-4 the points
agree with a sweep at 1e-6 within about 10 uV, which is the solver's tolerance.
A tighter reltol is not used, because the first point then needs source
stepping.

The sweeps read about 10 uV below the transients at most temperatures, whose
10 us windows were allowed to move by 50 uV. The tempco over the 30
samples at typical read 3.44 to 8.75 ppm/C (worst sample 20), against 8.77 ppm/C
for sample 20 before; at typical 4.23 against 4.33 ppm/C, at slow_cold 4.26 and
at fast_hot 4.43 against 4.45 ppm/C (signoff sim of the tempco bench, schematic
blocks with the extracted core). On 30 samples of seed 11, which CI does not
use, every sweep passed its checks and the tempco read 3.75 to 9.35 ppm/C.

The trim search and the model bench reach their other codes at 27 C from the
settled mid-code state by a transient of 60 us, where each was settled from
rest before, and the model bench compares the model with the transistors at
27 C and over the same sweep, where it used seven single temperatures before.
The trim search at fast_hot still chose code 15 with -0.741 mV, and the model
agreed within 0.075 mV at slow_cold.

59. The divider's compensation at a fast fall
=============================================

The cause suspected in section 56 was shown by a run: with the top capacitor of
the monitor's divider at 0.55 pF in place of 0.7 pF, the 2 us dip to 30 mV above
the trip level at fast_hot returned without a reset (VREF fell to 1.0234 V,
overshot by 11.9 mV and settled in 1.27 us), where it had reset the reference
before (dip_shallow bench at depth 0, signoff sim at fast_hot, schematic blocks
with the extracted core). With 0.45 pF it read the same. With 0.55 pF the same
dip returned without a reset at typical (VREF above 1.039 V) and at slow_cold
(above 1.044 V), and a dip to 30 mV below the trip level still reset the
reference at all three corners (VREF down to 0.29, 0.47 and 0.15 V).

The change traded the wake for that dip. In the sign-off run of commit 064c4a8
on a clean clone the wake from PD at slow_cold took 31.96 us, against 15.70 us
with 0.7 pF, and 29.5 to 33.9 us over the 30 samples, so wake_settle and
wake_over_mismatch (at most 25 us) failed. The capacitor is back at 0.7 pF, and
the shallow dip at fast_hot stays an open item.

Two values between were tried on the circuits of commit 238404a (signoff sim,
nominal parts): with 0.66 pF the dip at fast_hot returned without the reset
(VREF down to 1.0234 V) and the wake at slow_cold took 17.3 us; with 0.62 pF the
dip also returned without it, but the wake took 27.2 us. Both effects switch
within a few tens of fF of each other, so a mismatch sample or a process corner
would cross one of them, and neither value was kept. A divider whose fast ratio
follows the supply in both directions, or a wake that presets the pair's base,
would be the next attempt.

60. Run time of the sign-off run, second pass
=============================================

With the sweeps of section 58 the sign-off run on a clean clone of commit
064c4a8 took 37 minutes in all, and the folders of its runs account for
15,200 s of simulation on 8 cores. The power-down bench took 4,800 s of that,
mostly in its 30 mismatch samples at slow_cold, each of which started the
reference from rest, settled it, took it through a 100 us pulse and woke it, for
the wake alone. The tempco and trim benches took 1,900 s each, the output bench
1,500 s and the restart bench 1,000 s.

The wake over mismatch now comes from a bench of its own (benches/wake.sp) that
powers the reference up with PD high and lowers PD at 30 us. Every node is held
in power-down, so it wakes from the state that a pulse leaves: at slow_cold it
settled in 15.693 us with 12.816 mV of overshoot, against 15.703 us and
12.820 mV after the 100 us pulse of the power-down bench, in 41 s against 83 s.
On 30 samples of seed 11, which CI does not use, the wake bench read 15.26 to
16.52 us at slow_cold, against 15.29 to 16.47 us on CI's samples.
The output bench averages its last 20 us of 120 us instead of 200 us, and the
settled states of the command benches the last 20 us of 100 us instead of
150 us; the reference settles within 20 us of the supply ramp at every corner,
and the command benches still fail a state that moves by more than 50 uV in its
window.

The sign-off run on a clean clone of commit 4f36464 then took 29.3 minutes, with
11,700 s of simulation in its run folders. A later run of the same circuits and
benches, on commit 1424972, took 32.2 minutes (the reference's rows 1644 s
against 1509 s), so the run sits at the limit within the machine's spread from
one run to the next.

61. The trim pins' mid-code default
===================================

The trim pins are low from power-up until the 1.2 V domain has loaded its trim
register, and with the old mapping the reference then ran at code 0, 26 to
67 mV above its trimmed output, while the 1.2 V LDO came up on it. The pins now
carry the code less 16 as a two's-complement offset: TRIM4 is the inverse of the
code's top bit, so every pin low gives mid code. The MSB's switch must then be
on while TRIM4 is low and the 1.2 V domain is still off, so its gate is driven
from VDD by a ratioed stage: a 0.5 um by 40 um PMOS pulls it up with about
1.1 uA at every corner, and a 4 um by 0.5 um NMOS on TRIM4 pulls it within 2 mV
of ground at 1.08 V and -40 C. The switch itself became an sg13_hv NMOS of
260 um by 0.45 um in 26 fingers, 8.4 Ohm at ss, 125 C and 3.0 V against the lv
cell's 8.6 Ohm, and it leaks 4.8 nA across its segment at fast_hot against
84 nA for the 8-unit segment's lv switch (switch bench, schematic). rst cuts
the pull-up and grounds the gate in power-down and in the reset, so a code with
TRIM4 high draws nothing there: with code 15 (every pin high) held through the
100 us pulse at fast_hot, the power-down current read 0.0237 uA against
0.0210 uA at mid code, both with the switch's first junction areas below,
where the uncut stage would draw 1.1 uA. With the final junction areas the
sign-off run of commit 05aaa2a read 0.0237 uA at mid code.

The switch's junction areas first followed the lv cell's rule of thumb, about
10 % below the kit's own values for 26 fingers, and the restart bench's held
operating point at fast_hot then failed source stepping into NaN; with the
kit's formula (the values its subcircuit computes when none are given) it
converged. The restart bench imposes the MSB's gate at ground, where the reset
leaves it. With the MSB's switch off until its gate has charged, the restart
at fast_hot overshoots by 5.0 mV against 36.6 mV before and settles in 3.1 us
against 2.3 us.

The pins' drivers in every transient bench now hold the pins low until the 1.2 V
domain loads the code, 30 us after a 10 us ramp, and the start-up bench loads
code 6 (offset -10, TRIM4 high) after a 10 us ramp in one more run at each
corner, with rows of the project's own on the settling and the excursion after
the load. At typical the output read +0.007 mV against the target at mid code
before the load, stepped by 18.1 mV and settled within 1 mV in 1.7 us with
1.1 mV of overshoot.

At mid code no lv switch has its pin high, so the largest voltage on an
sg13_lv device over the power-down run fell from 1.3207 to 1.3209 V at the four
crossings at 3.6 V and -40 C (section 54) to 0.396 to 0.458 V there (power-down
bench, make crossings' configuration, those four crossings only). A code with
an lv pin high still puts the 1.2 V domain's level on that switch's gate.

The MSB's switch now takes its gate from VDD, so the supply reaches VREF
through its on resistance. In the sign-off run of commit 05aaa2a the line
regulation read -0.0125 mV/V at typical (-0.0033 before), the supply rejection
at 1 kHz 83.2 to 87.4 dB (84.6 to 90.6 before) and at DC 94.0 to 100.8 dB
(108.8 to 110.6 before), all on the AC analysis; every bound still holds with
at least 13 dB to spare. A gate level taken from a regulated node would remove
that path and was not tried.

The trim_bits_crossed fault crosses TRIM4 and TRIM3 at the top cell. Every pin
low still gives mid code, so output_typical no longer catches it; codes 0 and 31
then set the strings of codes 24 and 7, and the fault now aims at
model_agreement, which read 57.5 mV at typical in that run.

62. Model draws: the deck lacked two pins
=========================================

The cause given in note 57 was wrong. The first deck of make draws wrote each
model instance with the eight pins of the model before the power-down mode
(VDD, VSS, VREF and the five trim pins), while the compiled model has had ten
since then (PD and READY after the trim pins). ngspice took the model card's
name as a node, found no model for the instance, and its operating point
failed; the sign-off options play no part, since the draws' decks do not
include the header. The draws' deck now gives PD at ground and READY a node of
its own, as the model bench's deck does, and a test checks the instance's
pins. On the records of the sign-off run of commit 1424972 the 1000 draws then
ran in 42 s.

63. The trimmed tempco over a population, by device group
=========================================================

CI's 30 samples of tempco_over_mismatch read 3.55 to 8.82 ppm/C, but a seed
that CI does not use put three of 32 samples above 10 ppm/C. make
tempco_groups (cairn_vref/longruns.py, benches/spread/tempco_groups.toml) runs
the tempco bench on 100 samples at typical with seed 11, once with every
device varied and once for each device group alone, by setting the kit's
mm_ok=0 on every device outside the group (cairn_vref/groups.py). ngspice draws
no number for a device with mm_ok=0, so a group's sample n is another draw than
sample n with every device varied, and the groups are compared by their
variances. The residual slope is the least-squares slope of the trimmed curve.
The trim's step is PTAT, so a trim error e at 27 C carries a slope of e over
300.15 K: the table takes that part out of each group's slope (the slope that
a continuous trim would leave) and gives it as the quantisation's own row,
from the run with every device. Over the 100 samples the slope moved by
2.85 uV/C per mV of trim error, against 3.33 for a PTAT step. On the circuits
of commit acdee87 (the trim pins' default merged onto the sweep and wake
benches; every line is from the transistors):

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

The shares add up to 106.8 %, within what 100 samples can tell (a variance
from 100 samples is known to about 14 %). The tempco columns of a group include
a shift common to all groups: the kit's resistor cards put every resistor with
mm_ok=0 one sigma high (signoff/pending, row kit_resistor_mismatch), so a
group's nominal sits at 4.43 ppm/C rather than 4.23. MP1's and MP2's threshold
mismatch is the largest share, as the plan expected: it is a constant error in
the mirror's ratio divided by the PTAT drop across the source resistors, so it
enters delta VBE as a constant, which the PTAT trim turns into slope. The npn
pair's area error is PTAT in delta VBE, and what the trim leaves of it was not
traced to a term of the device model. The cascodes, the sense pair and the
correction branch move the slope by a few nV/C to 0.12 uV/C. With every device
varied, 2 of the 100 samples lie above 10 ppm/C (13.14 and 11.35 ppm/C).

The tempco bench trimmed each sample with the model's code alone, without the
neighbouring codes that the trim bench measures, so its trim error reached
1.21 mV (sample 110088) where the part's own trim at test leaves about half a
step. It now runs the trim bench's search, two or three more transient runs a
sample.

MP1 and MP2 now have 1.5 times their area, W 17.2 um and L 4.3 um (74 um2, W/L
4 as before, so the sense pair keeps the mirror's current density), and the
VCAS replica MPC the same length. The mirror's own slope scales as one over the
root of the area: sample 110001 of the mirror alone read a continuous-trim
slope of 8.65 uV/C before and 7.06 uV/C after (0.816 of it; the same draws,
since the instance list is unchanged). 98 um2 with Cc at 2 pF was tried and
left the pole at Y 5.38 times above crossover at fast_hot, so it was not kept.
The trade, at the sign-off corners on nominal parts (signoff sim, the stability,
restart, wake and headroom benches): the pole at Y falls from 8.66 to 5.70
times the crossover at fast_hot (5.85 typical, 6.23 slow_cold), the gain margin
at slow_cold from 17.19 to 15.39 dB and the phase margin at fast_hot from 90.2
to 84.4 degrees; the restart at slow_cold settles in 12.41 us (12.76 before)
with 15.59 mV of overshoot (12.82 before), and the wake in 15.36 us (15.70)
with 15.59 mV (12.82); the cascodes' margin at slow_cold is 0.374 V (0.376).
At the crossing with slow devices at 3.0 V and 125 C and fast passives the
pole stands 3.78 times above crossover (4.86 before) and the cascodes' margin
is -0.044 V (-0.041 V), both open items already.

On the final circuits (commit 809ee5d; make tempco_groups GROUPS=mirror
GROUP_DIR=build/long/groups_final, the same seed and samples) the mirror's own
slope sigma fell from 3.023 to 2.458 uV/C, the factor 0.813 against 0.816 for
one over the root of 1.5, and the slope's sigma with every device from 3.592 to
3.230 uV/C; the mirror's share is now 57.9 % and the quantisation's 27.3 %.
With every device varied the trimmed tempco reads 3.44 to 13.13 ppm/C: the
90th percentile 6.33 ppm/C (6.82 before), the 99th 9.30 ppm/C (11.37), and one
sample of the 100 above 10 ppm/C (two before), which is the bound of at most
1 %. That sample, 110036, reads 13.13 ppm/C: its continuous-trim slope fell
from 9.14 to 7.64 uV/C, but its trim error moved from +0.39 to +0.84 mV with
the output's shift, which adds 1.5 uV/C of slope. The trim step's half is the
next share, and it is fixed by the five pins' range: a finer step would need a
sixth bit.

The model's draws were then fitted to this population (make draws, section 62
for the deck): with the model's typical parameters alone, the model's median
lay 0.50 ppm/C and its 90th percentile 1.05 ppm/C above the transistors',
because the model's typical fit leaves up to 0.067 mV of shape at mid code
(4.76 ppm/C from the model against 4.23 from the transistors). The draws now
take the nominal part's shape (its trimmed curve on transistors less the
model's) off every sample before fitting its two mismatch terms, and add it
back to every draw: the samples are then fitted within 0.030 mV (0.074 before),
and the model's 90th and 99th percentiles, 7.08 and 9.99 ppm/C, lie 0.74 and
0.69 ppm/C above the transistors' 6.33 and 9.30.

The sign-off run on a clean clone of commit 2b6c709, with the trim search in
the tempco bench's 33 runs and the larger mirror, took 31.7 minutes on 8 cores
(tests and sign-off 1844 s, the reference's rows 1554 s, its faults 237 s),
against 34.8 minutes for commit 05aaa2a, before the temperature sweep of
section 58 reached the trim pins' default. No attempt on the run time was made
after it, so the open item stays.

64. npn Vce above 1.2 V while the core turns on
===============================================

The headroom bench read every figure at the last point of its 100 us power-up,
so npn_vce gave the settled 0.738 V, and no start-up bench recorded a collector
or an emitter. Read over the whole run, Q2 and the balance units, which share
its collector and emitters, reached 1.2058, 1.2151 and 1.2082 V at 3.6 V and
125 C with fast, typical and slow devices and passives (signoff sim, headroom
and wake benches at those conditions, circuits of commit 5b2fd2f), both on the
power-up and on the wake from PD, and stayed above 1.2 V for 17, 45 and 60 ns. The headroom bench's post now takes the largest Vce of every npn
group over the run, and the wake bench gives the same figure to a row of the
project's own, npn_vce_wake. The solver's error control takes steps of 1 to 7 ns
through the start-up, and the peak read the same to 0.1 mV with step limits of
250, 20, 10 and 5 ns, so the benches keep theirs; the post refuses a peak that
the parabola through its two neighbours would lift by 1 mV or more.

The cause lay in the order of the start-up's events. When the trickle started,
the inverters switched lift to the supply in a few ns, and the follower MNK
stepped the cascode gates to 2.27 to 2.37 V. C1 and C2, held at ground by the
reset, then charged through the cascodes, and that current, copied from Y into
nb, passed the release sink's threshold, so the trickle stopped before the core
conducted. For the next 0.2 to 0.4 us the core carried a few microamperes while
the output waited at 0.52 to 0.69 V for the loop, the emitters sat at 0.13 to
0.27 V, and C2 stood at the gates less MC2's threshold at a small current, 1.34
to 1.48 V. The peak lay in that pause. At typical, 3.3 V and 27 C, the power-up peaked at 1.264 V the
same way; the row binds 3.6 V and 125 C only.

The fix gives lift a slow edge, so that the gates rise with the core's current.
lift now charges clift (0.3 pF) over about 0.1 us, the charge of C1 and C2 stays
below the release, and the trickle runs on until the core carries the current.
xmi2n is 40 um long, so lift falls over 0.3 to 1 us and MNK holds the gates
while VCAS, which follows the output, catches up with them. Three diodes of
0.5 um by 4 um from lift to ground start to conduct near the top of lift at
3.6 V: without them lift overshot the supply by about 0.1 V and the gates
stopped 0.19 V above their settled level at fast_hot, with them 0.11 V above.

The attempts below were run with signoff sim on copies of the start-up block,
for the largest Vce at 3.6 V and 125 C (wake bench) and the start-ups at the
sign-off corners. The shallow dip at fast_hot is the figure of the open item
dip_shallow_no_reset_fast_hot, 3.66 us and 1.31 mV before, so a change that
made it worse by more than a tenth was not kept.

* The gates lifted to a level that follows VCAS, through a diode-connected
  replica of MNK fed from lift: the peak fell to 0.77 V, but the gates then
  followed the output, C1's charge pulled X down and Z ran away, and the
  restart overshot by 76, 234 and 22 mV at typical, slow_cold and fast_hot.
* The release delayed by a 0.43 us filter on the release sink's gate: the
  trickle and the lift ran longer, the peak rose to 1.219 to 1.253 V and the
  start-ups overshot by 31 to 37 mV.
* MNK's drain fed from a 1.1 uA source, so that the gates slew at about
  0.7 V/us: the peak fell to the settled value, but the release waited for the
  gates, and the restart and the wake overshot by 46 to 47 mV at typical and
  fast_hot.
* Three diodes of 1 um by 4 um on lift alone: the peak fell to 1.124, 1.157
  and 1.162 V, but the gates then stopped at or below their settled level and
  sagged towards VCAS while the output was still low. The wake at fast_hot took
  5.2 us (3.8) with 7.1 mV of overshoot (1.2), and the shallow dip at fast_hot
  5.0 us with 7.5 mV. With units of 0.5 um the peak was 1.159 to 1.182 V.

The edge, the fall and the clamp were then swept, with the results of the
following table (Vce at 3.6 V and 125 C with fast, typical and slow devices and
passives; the shallow dip, the wake after a 1 us PD pulse and the restart at
fast_hot; the restart at typical; each as settling in us and overshoot in mV).

=========  ======  =====  ===================  ===========  ===========  ==========  ==========
clift      Units   xmi2n  Largest Vce (V)      Shallow dip  Wake, 1 us   Restart     Restart
(pF)       (um)    (um)   ff / tt / ss         ff           ff           ff          typical
=========  ======  =====  ===================  ===========  ===========  ==========  ==========
none       none    4      1.206 1.215 1.208    3.66 1.31    3.79 1.20    1.63 1.02   2.06 1.02
0.3        none    40     1.066 1.156 1.190    4.29 0.00    4.32 0.00    3.09 0.00   1.86 4.34
0.3        0.7     4      0.923 1.025 1.084    5.25 10.18   5.52 10.86   3.16 7.09   3.61 2.66
none       0.7     40     1.225 1.261 1.271    5.03 0.00    5.25 0.00    3.30 0.00   1.81 45.17
0.15       0.7     40     1.168 1.204 1.215    3.08 0.00    3.30 0.00    1.40 0.00   2.70 8.92
0.3        0.7     40     0.981 1.094 1.151    3.90 1.76    4.25 2.15    1.19 0.18   3.17 3.49
0.5        0.7     40     0.871 0.882 0.934    4.71 21.53   4.93 5.04    2.82 86.40  5.68 8.39
0.3        1.0     40     0.953 1.071 1.138    4.36 3.29    4.65 3.70    2.06 1.59   3.71 3.73
0.3        0.7     20     0.953 1.068 1.123    4.84 6.20    5.12 6.76    2.68 3.79   3.51 2.62
0.3        0.7     80     1.037 1.141 1.206    5.03 0.00    5.19 0.00    3.47 0.00   2.04 20.71
0.3        0.5     40     0.999 1.108 1.160    2.86 0.82    3.79 1.17    1.47 0.00   2.81 3.38
=========  ======  =====  ===================  ===========  ===========  ==========  ==========

The first line is the circuit before, the last the one kept. The edge sets the
peak most: 0.15 pF left it at 1.215 V with slow devices, and 0.5 pF brought it
to 0.93 V but let the restart at fast_hot overshoot by 86 mV. Of the lines that
brought the peak below 1.2 V at every corner, only the last kept the shallow
dip at fast_hot within a tenth of its figure. The sweep ran the three diodes
without junction areas, which the circuit gives them.

The kept circuit, in the sign-off run of commit 0831e59: npn_vce and
npn_vce_wake read 0.999, 1.108 and 1.160 V at fast_hot, typical and slow_cold
devices and passives. On 16 mismatch samples of seed 11, which CI does not use,
the wake at 3.6 V and 125 C read 1.081 to 1.122 V with typical devices (sigma
12.4 mV) and 1.144 to 1.169 V with slow devices (sigma 7.0 mV). At 3.6 V and
125 C with each crossing's devices and passives the peak is at most 1.160 V
(1.243 V before, fast devices with slow passives). At the crossings' own
conditions the peak is largest at 3.6 V and -40 C, 1.328 to 1.400 V against
1.362 to 1.458 V before; the row binds 125 C only. The trade at the sign-off
corners (typical, slow_cold, fast_hot; before in brackets, signoff sim on the
circuits of commit 5b2fd2f):

=========================================  =======================  =======================
Figure                                     Now                      Before
=========================================  =======================  =======================
Restart, settling (us)                     2.8, 12.5, 1.5           2.1, 12.4, 1.6
Restart, overshoot (mV)                    3.4, 16.2, 0.0           1.0, 15.6, 1.0
Wake after 100 us PD, settling (us)        4.9, 15.4, 3.4           3.6, 15.4, 3.9
Wake after 100 us PD, overshoot (mV)       3.4, 16.2, 0.0           0.9, 15.6, 1.3
2 us dip to 1.0 V, settling (us)           4.7, 14.9, 2.9           3.4, 14.7, 3.7
10 us ramp, overshoot (mV)                 3.4, 16.2, 0.0           1.0, 15.6, 1.2
1 ms ramp, overshoot (mV)                  15.5, 15.3, 24.9         15.1, 15.3, 20.3
=========================================  =======================  =======================

Speed at typical and fast_hot's 1 ms ramp is traded for the peak; every row
keeps at least 25 mV and 9 us of its limit. At the crossings the restart
overshoots by at most 37.7 mV, with fast devices at 3.6 V and -40 C (25.3 mV
before there; 28.6 mV was the worst before, slow passives at the same
conditions), and settles within 9.4 us. A wake run takes about 5 to 8 % longer
to simulate and a restart about 9 %, the output bench's settling run no longer
(runs of both circuits side by side on this machine).
