* ----------------------------------------------------------------------------
* startup.spice  Trickle start-up released on core current
* ----------------------------------------------------------------------------

.subckt startup vdd vss c1 c2 nb vcas vcg rst

* ---- Weak reference ---------------------------------------------------------------
* Long PMOS with their gates on ground give about 0.4 uA each with no core current.
* Their common source is cut in power-down.
xmps sref rst vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr1 ref vss sref vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference into the trickle mirror
xmpr2 sense vss sref vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the trickle on
xmpr3 vcas vss sref vdd sg13_hv_pmos w=0.5u l=150u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ biases the cascodes before any core current flows

* ---- Trickle ----------------------------------------------------------------------
* Sunk from both collectors, 2 to 1, so the cascodes and the mirror already carry
* current when the core turns on, and the net 0.4 uA pulls X down through MC1,
* where Cc holds Z's rise to the trickle over Cc. Sunk from X alone, the trickle
* left the cascodes without current, Cc then held nothing, and Z rose with the
* sense pair's whole tail current.
xmnr ref ref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt1 tail1 ref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the reference, about 0.8 uA
xmnsw1 c1 sense tail1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnt2 tail2 ref vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the reference, about 0.4 uA
xmnsw2 c2 sense tail2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Cascode gate charge ------------------------------------------------------------
* The cascode gates sit behind a slow filter in load_mirror. While the trickle
* runs, this follower lifts them towards the supply less a threshold, so C1 and C2
* reach their levels before the output does. Lifted only through the filter, C1
* rose after the output and the restart overshot by 23 to 29 mV. The follower's
* gate comes through two inverters, because sense itself stays well below the
* supply while the trickle runs at fast_hot, the gates then lagged, Q1 saturated
* as the core turned on and the wake overshot by 49 mV.
*
* lift rises into clift over about 0.1 us, so the gates come up with the core's
* current. A step of the gates draws a charging current through MC2 that
* releases the trickle before the core conducts, and C2 then stands at the gates
* less a threshold while the emitters are still near ground, which takes Q2 past
* 1.2 V collector to emitter at 3.6 V and 125 C. lift falls over 0.3 to 1 us, so
* the follower holds the gates up while VCAS, which follows the output, catches
* up with them.
xmi1p sn1 sense vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1n sn1 sense vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2p lift sn1 vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charges clift. With l=0.5u the core npn stopped with "timestep too small" at fast_hot
xmi2n lift sn1 vss vss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall. At l=20u the wake after a 1 us PD pulse overshot by 6.8 mV at fast_hot
xclift lift vss cap_cmim w=14u l=14u $ about 0.3 pF. With 0.15 pF Q2 still reached 1.21 V, with 0.5 pF the restart overshot by 86 mV at fast_hot
xmnk vdd lift vcg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Lift clamp --------------------------------------------------------------------
* Without the stack lift overshoots the supply as the gates rise. The stack
* starts to conduct near the top of lift at 3.6 V and holds it near the supply,
* which keeps the gates within about 0.1 V of their settled level at 125 C.
* Wider units hold it lower and slowed the wake at fast_hot.
xmlc1 lift    lift    lclamp1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlc2 lclamp1 lclamp1 lclamp2 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlc3 lclamp2 lclamp2 vss     vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Release ----------------------------------------------------------------------
xmnc sense nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.1 uA, 2.75 times the reference. At 2.2 uA the sense pair's first current released the trickle 0.4 us into a wake

* ---- Power-down ----------------------------------------------------------------
xmds sense rst vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trickle and follower off

* ---- Wire loads ---------------------------------------------------------------
xcw_sense sense vss cparasitic c=5f
xcw_ref ref vss cparasitic c=5f

.ends startup
