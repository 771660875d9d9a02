* ----------------------------------------------------------------------------
* startup.spice  Trickle start-up released on core current
* ----------------------------------------------------------------------------

.subckt startup vdd vss x nb vcas

* ---- Weak reference ---------------------------------------------------------------
* Long PMOS with their gates on ground give about 0.4 uA each with no core current.
xmpr1 ref vss vdd vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference into the trickle mirror
xmpr2 sense vss vdd vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the trickle on
xmpr3 vcas vss vdd vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ biases the cascodes before any core current flows

* ---- Trickle ----------------------------------------------------------------------
xmnr ref ref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt tail ref vss vss sg13_hv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three times the reference, about 1.2 uA
xmnsw x sense tail vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Release ----------------------------------------------------------------------
xmnc sense nb vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA copy of the core, five times the reference

* ---- Wire loads ---------------------------------------------------------------
xcw_sense sense vss cparasitic c=5f
xcw_ref ref vss cparasitic c=5f

.ends startup
