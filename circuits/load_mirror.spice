* ----------------------------------------------------------------------------
* load_mirror.spice  Degenerated PMOS mirror, NMOS cascodes and their bias
* ----------------------------------------------------------------------------

.subckt load_mirror vdd vss x y c1 c2 vref vcas

* ---- Mirror -----------------------------------------------------------------
xmp2 y y s2 vdd sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 100 um2, so the pole at Y stays above 5 MHz
xmp1 x y s1 vdd sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copies Q2's current into X

* ---- Source resistors ---------------------------------------------------------
* About 0.12 V across each at 27 C. Part of the mirror's ratio error then comes
* from these resistors and tracks the core's PTAT current, so one trim at 27 C
* removes it over temperature. Threshold mismatch of MP1 and MP2 alone leaves a
* nearly constant error, which the PTAT trim step turns into slope. Twice this
* resistance raised Y's swing until the path from Y through the sense pair held
* the loop gain near 0 dB up to 4 MHz, with 9 dB of gain margin.
xrs2 vdd s2 vss rppd w=1u l=88u b=0 $ 22.8 kOhm
xrs1 vdd s1 vss rppd w=1u l=88u b=0

* ---- Cascodes -----------------------------------------------------------------
xmc2 y vcas c2 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q2's collector
xmc1 x vcas c1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q1's collector

* ---- Cascode bias -------------------------------------------------------------
xmpc vcas y sc vdd sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA copy of Q2's current
xrsc_0 vdd    rsc__1 vss rppd w=1u l=88u b=0 $ five times the mirror's resistor, for the same density
xrsc_1 rsc__1 rsc__2 vss rppd w=1u l=88u b=0
xrsc_2 rsc__2 rsc__3 vss rppd w=1u l=88u b=0
xrsc_3 rsc__3 rsc__4 vss rppd w=1u l=88u b=0
xrsc_4 rsc__4 sc     vss rppd w=1u l=88u b=0
xmcr vcas vcas vref vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten times the cascodes' density, so Vcb stays above 0

* ---- Wire loads ---------------------------------------------------------------
xcw_x x vss cparasitic c=10f
xcw_y y vss cparasitic c=10f
xcw_vcas vcas vss cparasitic c=10f

.ends load_mirror
