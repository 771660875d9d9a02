* ----------------------------------------------------------------------------
* load_mirror.spice  PMOS mirror loads, NMOS cascodes and their bias
* ----------------------------------------------------------------------------

.subckt load_mirror vdd vss x y c1 c2 vref vcas

* ---- Mirror -----------------------------------------------------------------
xmp2 y y vdd vdd sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 100 um2 for matching, pole at Y above 5 MHz
xmp1 x y vdd vdd sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copies Q2's current into X

* ---- Cascodes -----------------------------------------------------------------
xmc2 y vcas c2 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q2's collector
xmc1 x vcas c1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ takes the supply off Q1's collector

* ---- Cascode bias -------------------------------------------------------------
xmpc vcas y vdd vdd sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA copy of Q2's current
xmcr vcas vcas vref vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ten times the cascodes' density, so Vcb stays above 0

* ---- Wire loads ---------------------------------------------------------------
xcw_x x vss cparasitic c=10f
xcw_y y vss cparasitic c=10f
xcw_vcas vcas vss cparasitic c=10f

.ends load_mirror
