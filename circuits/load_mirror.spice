* ----------------------------------------------------------------------------
* load_mirror.spice  Degenerated PMOS mirror, NMOS cascodes and their bias
* ----------------------------------------------------------------------------

.subckt load_mirror vdd vss x y c1 c2 vref vcas vcg rst rstb

* ---- Mirror -----------------------------------------------------------------
* MP1's and MP2's threshold mismatch is the largest share of the trimmed
* slope's spread (make tempco_groups). At 74 um2 each, 1.5 times the 49 um2
* before, it falls by a third; the pole at Y then stands 5.7 times above the
* crossover at fast_hot (8.7 before). 98 um2 with Cc at 2 pF left 5.4.
xmp2 y y s2 vdd sg13_hv_pmos w=17.2u l=4.3u as=5.85p ad=5.85p ps=35.08u pd=35.08u $ 74 um2, W/L 4 as before, so the sense pair keeps the mirror's density
xmp1 x y s1 vdd sg13_hv_pmos w=17.2u l=4.3u as=5.85p ad=5.85p ps=35.08u pd=35.08u $ copies Q2's current into X

* ---- Source resistors ---------------------------------------------------------
* About 0.25 V across each at 27 C. The threshold mismatch of MP1 and MP2 gives a
* ratio error that hardly changes with temperature, which the PTAT trim step turns
* into slope. The resistors divide it by 1 + gm Rs and add a ratio error of their
* own that tracks the core's PTAT current, which the trim removes. With 22.8 kOhm
* under 100 um2 devices the worst of 30 trimmed samples read 10.6 ppm/C, and
* with 200 um2 devices the pole at Y fell to 2.5 times the crossover. With
* 68.4 kOhm the drop reached 0.6 V with fast devices at 3.0 V and 125 C, and the
* cascodes left saturation there.
xrs2_0 vdd    rs2__1 vss rppd w=1u l=88u b=0 $ 45.6 kOhm in two 22.8 kOhm strips
xrs2_1 rs2__1 s2     vss rppd w=1u l=88u b=0
xrs1_0 vdd    rs1__1 vss rppd w=1u l=88u b=0
xrs1_1 rs1__1 s1     vss rppd w=1u l=88u b=0

* ---- Cascodes -----------------------------------------------------------------
xmc2 y vcg c2 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q2's collector
xmc1 x vcg c1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q1's collector

* ---- Cascode bias -------------------------------------------------------------
xmpc vcas y sc vdd sg13_hv_pmos w=3.44u l=4.3u as=1.17p ad=1.17p ps=7.56u pd=7.56u $ 1 uA copy of Q2's current, at MP2's length
xrsc_0 vdd    rsc__1 vss rppd w=1u l=176u b=0 $ five times the mirror's resistor, for the same density
xrsc_1 rsc__1 rsc__2 vss rppd w=1u l=176u b=0
xrsc_2 rsc__2 rsc__3 vss rppd w=1u l=176u b=0
xrsc_3 rsc__3 rsc__4 vss rppd w=1u l=176u b=0
xrsc_4 rsc__4 sc     vss rppd w=1u l=176u b=0
xmcr vcas vcas vref vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten times the cascodes' density, so Vcb stays above 0

* ---- Cascode gate filter -----------------------------------------------------------
* VCAS follows the base node by 1.7 times its swing, and C1 with it, so Cc saw
* nearly the base node's own signal and the phase margin fell to -2 degrees at
* fast_hot. Filtered, the gates and C1 stay still at the crossover. No DC current
* flows in the resistor, so Vcb is unchanged. The start-up charges vcg directly.
* Whatever C1 still has to travel once the output is near its target, Cc passes
* to Z as an error of Cc (dC1/dt) / gm of the core, so a slow filter also bounds
* the overshoot. The filter's time constant is also the last part of every
* start-up, because the cascode gates must reach VCAS before the output settles.
xrcg vcas vcg vss rhigh w=0.5u l=360u b=0 $ about 1 MOhm. With 2 MOhm and 2 pF the restart settled in 37 us at slow_cold
xcg vcg vss cap_cmim w=32u l=32u $ about 1.5 pF. With 1 pF the wake overshot by 49 mV at fast_hot, with 0.5 MOhm the wake by 43 mV at typical

* ---- Power-down ----------------------------------------------------------------
* X and Y are held at the supply, so the mirror and the sense pair are off. The
* collectors, VCAS and the cascode gates go to ground, which is where the wake
* wants C1 and C2: from the supply, the trickle spent 9.5 us discharging C1.
xmux x rstb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 16 pA off at ff and 125 C, against 1 nA
xmuy y rstb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmux, so the two leakages cancel
xmdc1 c1 rst vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched pair on the collectors
xmdc2 c2 rst vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdcas vcas rst vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdcg vcg rst vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Wire loads ---------------------------------------------------------------
xcw_x x vss cparasitic c=10f
xcw_y y vss cparasitic c=10f
xcw_vcas vcas vss cparasitic c=10f

.ends load_mirror
