* ----------------------------------------------------------------------------
* supply_monitor.spice  PD input and supply-collapse reset of the reference
* ----------------------------------------------------------------------------
* rst is high while PD is high, while the detector reads the supply as too low,
* and for a hold of about 1.5 us after it reads it as good again; rstb is its
* complement, and ready, buffered for 1 pF, is rstb for the always-on domain,
* so that the brown-out detector's domain can tell a reference in reset.
* The detector is a Brokaw comparator whose pair balances near 1.02 V, the
* npn13G2 pair's temperature-flat voltage, fed from a divider of the supply: the
* supply reads as good above about 2.74 V. PD cuts the detector from the supply,
* and it then reads the supply as too low. Every device is sg13_hv, since every
* node swings to the supply.

.subckt supply_monitor vdd vss pd rst rstb ready

* ---- PD input --------------------------------------------------------------------
* The keeper holds a low PD once the first inverter has switched; a driver that
* takes PD high overcomes it for the few ns until pdb falls. The weak pull-down,
* gated by the supply, stays saturated while PD falls, so it takes an undriven
* PD below the inverter's threshold at nearly its full current. It is the only
* current that the driver supplies while PD is high.
xmpi1 pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width, threshold near half the supply
xmni1 pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest device
xmpi2 pdi pdb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pdi, high in power-down, drives about 30 fF of gates
xmni2 pdi pdb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkeep pd pdb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, long so that a driver wins it with tens of uA
xmpw pd vdd vss vss sg13_hv_nmos w=0.5u l=1500u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-down, about 0.1 uA: the PD pin's current while high

* ---- Detector supply ------------------------------------------------------------
* In power-down the header opens and the detector's own supply vdda is grounded,
* so that its nodes sit at 0 V instead of floating on leakage. The header's gate
* falls slowly at the wake, so vdda rises in some hundred ns. Switched in a few
* ns, vdda stepped the pair's base through the divider's capacitors, and the
* pair stopped ngspice with "timestep too small" at fast_hot.
xmph3 pdh pdb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the header within ns when PD rises
xmnh3 pdh pdb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, a few uA into xcpdh: the slow turn-on
xcpdh pdh vss cap_cmim w=10u l=10u $ about 0.15 pF
xmhd vdda pdh vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ header, about 2 kOhm: under 5 mV at the detector's current
xmgd vdda pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ grounds vdda in power-down; off before the header opens

* ---- Divider ------------------------------------------------------------------------
* rhigh, 0.5 um wide, 10.1 MOhm in all at 1360 Ohm/sq: 0.3 uA at 3.3 V. From the top:
* ncg at 0.73 of vdda biases the cascodes, vb at 0.375 of vdda is the pair's base,
* and the hysteresis segment at the bottom is shorted while the supply reads low,
* which takes vb to 0.367 of vdda, so the supply must rise about 2% further to
* read as good again.
xrdt_0 vdda   rdt__1 vss rhigh w=0.5u l=200u b=0 $ top: 2.7 MOhm in five 200 um strips
xrdt_1 rdt__1 rdt__2 vss rhigh w=0.5u l=200u b=0
xrdt_2 rdt__2 rdt__3 vss rhigh w=0.5u l=200u b=0
xrdt_3 rdt__3 rdt__4 vss rhigh w=0.5u l=200u b=0
xrdt_4 rdt__4 ncg    vss rhigh w=0.5u l=200u b=0
xrdm_0 ncg    rdm__1 vss rhigh w=0.5u l=200u b=0 $ middle: 3.6 MOhm, sets the trip level with the bottom
xrdm_1 rdm__1 rdm__2 vss rhigh w=0.5u l=200u b=0
xrdm_2 rdm__2 rdm__3 vss rhigh w=0.5u l=200u b=0
xrdm_3 rdm__3 rdm__4 vss rhigh w=0.5u l=200u b=0
xrdm_4 rdm__4 rdm__5 vss rhigh w=0.5u l=200u b=0
xrdm_5 rdm__5 rdm__6 vss rhigh w=0.5u l=200u b=0
xrdm_6 rdm__6 vb     vss rhigh w=0.5u l=122u b=0 $ trims the trip level to about 2.74 V at typical
xrdb_0 vb     rdb__1 vss rhigh w=0.5u l=200u b=0 $ bottom: 3.7 MOhm
xrdb_1 rdb__1 rdb__2 vss rhigh w=0.5u l=200u b=0
xrdb_2 rdb__2 rdb__3 vss rhigh w=0.5u l=200u b=0
xrdb_3 rdb__3 rdb__4 vss rhigh w=0.5u l=200u b=0
xrdb_4 rdb__4 rdb__5 vss rhigh w=0.5u l=200u b=0
xrdb_5 rdb__5 rdb__6 vss rhigh w=0.5u l=200u b=0
xrdb_6 rdb__6 nh     vss rhigh w=0.5u l=147u b=0
xrdh   nh     vss    vss rhigh w=0.5u l=44u  b=0 $ hysteresis segment, 120 kOhm: about 70 mV of supply

* ---- Divider compensation -------------------------------------------------------------
* The capacitors carry a fast supply step to vb at about the divider's ratio, so
* the pair follows a falling supply within the hold instead of the divider's
* time constant of several us through the pair's base capacitance. With 0.55 pF
* on top the wake took 32 us at slow_cold instead of 16 us, although a 2 us dip
* to 30 mV above the trip level then returned without the reset at fast_hot
* too, as it does at the other corners with 0.7 pF.
xct vdda vb cap_cmim w=21.5u l=21.5u $ about 0.7 pF
xcb vb   vss cap_cmim w=25u l=25u $ about 0.9 pF, with the pair's base capacitance

* ---- Pair ---------------------------------------------------------------------------------
* Q1 has eight times Q2's emitter area: 53.7 mV of delta Vbe at 27 C across R1
* gives about 0.36 uA each at balance. Each unit draws its area on its own in
* the mismatch libraries, so the ratio matches better with more units: with 4
* and 32 units the pair's offset moved the trip level by about 41 mV per sigma,
* and 8 and 64 units take that down by the root of two.
xq2 c2 vb e  vss monitor_npn8 $ Q2, 8 units
xq1_0 c1 vb e1 vss monitor_npn8 $ Q1, 64 units
xq1_1 c1 vb e1 vss monitor_npn8
xq1_2 c1 vb e1 vss monitor_npn8
xq1_3 c1 vb e1 vss monitor_npn8
xq1_4 c1 vb e1 vss monitor_npn8
xq1_5 c1 vb e1 vss monitor_npn8
xq1_6 c1 vb e1 vss monitor_npn8
xq1_7 c1 vb e1 vss monitor_npn8

* ---- R1 and R2 ----------------------------------------------------------------------------
* rppd at 260 Ohm/sq, whose temperature slope is small, so the balance voltage
* stays near the pair's flat level.
xr1_0 e1    r1__1 vss rppd w=0.5u l=145u b=0 $ R1, 151 kOhm: sets the pair's PTAT current
xr1_1 r1__1 e     vss rppd w=0.5u l=145u b=0
xr2_0 e     r2__1 vss rppd w=0.5u l=145u b=0 $ R2, 603 kOhm in eight strips: about 0.43 V at balance
xr2_1 r2__1 r2__2 vss rppd w=0.5u l=145u b=0
xr2_2 r2__2 r2__3 vss rppd w=0.5u l=145u b=0
xr2_3 r2__3 r2__4 vss rppd w=0.5u l=145u b=0
xr2_4 r2__4 r2__5 vss rppd w=0.5u l=145u b=0
xr2_5 r2__5 r2__6 vss rppd w=0.5u l=145u b=0
xr2_6 r2__6 r2__7 vss rppd w=0.5u l=145u b=0
xr2_7 r2__7 vss   vss rppd w=0.5u l=145u b=0

* ---- Mirror and cascodes ---------------------------------------------------------------------
* od is high while Q2 carries more than Q1, which is the case above balance:
* the supply reads as good.
xmp2 d2 d2 vdda vdda sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for matching at 0.36 uA
xmp1 od d2 vdda vdda sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copies Q2's current into od
xmc2 d2 ncg c2 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds both collectors at ncg less a threshold
xmc1 od ncg c1 vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ and gives od the gain of a cascode

xcc2 c2 vss cap_cmim w=9u l=9u $ about 0.12 pF: steadies C2 against the fast supply edge
xcd2 d2 vss cap_cmim w=10u l=10u $ about 0.15 pF: slows the mirror enough that od does not ring on a step

* In power-down the mirror's nodes and the collectors are grounded too, since
* with their capacitors they would float on leakage, and od reads the supply as
* too low. The collectors have a matched pair of switches.
xmodpd od pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest device, for every switch here
xmd2pd d2 pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2pd c2 pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1pd c1 pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Comparator inverter and hysteresis -------------------------------------------------
xmpc od_b od vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ od_b high while the supply reads low
xmnc od_b od vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, for little current with od at its low level
xmhys nh od_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shorts the hysteresis segment: a few kOhm against its 120 kOhm

* ---- Hold ---------------------------------------------------------------------------------
* Once the supply reads as good, a weak current charges xch through the diode
* xmnd, and h reaches the inverter's threshold after about 1.5 us; the keeper
* then takes h to the supply. A supply that reads low again empties xch at once.
xmph hr od_b vdd vdd sg13_hv_pmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: about 1 uA, the hold's charge current
xmnd hr hr h vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, so that h stays below hr by a threshold
xmnh h od_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the hold in tens of ns when the supply reads low
xmhk h h_b vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper once the hold is over
xch h vss cap_cmim w=26u l=26u $ about 1 pF: the hold's time
xmph2 h_b h vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold high in the supply, so the hold ends late on the ramp of h
xmnh2 h_b h vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Reset --------------------------------------------------------------------------------
* ok = NOR(pdi, od_b, h_b): high only out of power-down, with the supply read
* as good and the hold over.
xmpn1 ok_1 pdi vdd vdd sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series, each three times an inverter's
xmpn2 ok_2 od_b ok_1 vdd sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpn3 ok h_b ok_2 vdd sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnn1 ok pdi vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest device
xmnn2 ok od_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnn3 ok h_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpr rst ok vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 40 fF of gates on rst
xmnr rst ok vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmprb rstb rst vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 40 fF of gates on rstb and the ready buffer
xmnrb rstb rst vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Ready buffer ---------------------------------------------------------------------------
xmpa ready_b rstb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of the output stage
xmna ready_b rstb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb ready ready_b vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ edges of a few ns into 1 pF
xmnb ready ready_b vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- Wire loads ---------------------------------------------------------------------
xcw_od od vss cparasitic c=5f
xcw_d2 d2 vss cparasitic c=5f
xcw_ncg ncg vss cparasitic c=5f
xcw_od_b od_b vss cparasitic c=5f
xcw_h h vss cparasitic c=5f
xcw_pdb pdb vss cparasitic c=5f
xcw_pdi pdi vss cparasitic c=5f
xcw_ok ok vss cparasitic c=5f
xcw_pd pd vss cparasitic c=10f

.ends supply_monitor

* ---- Pair unit ------------------------------------------------------------------
* Eight npn13G2 of one emitter each, so that every unit draws its own area in
* the mismatch libraries: copies made with m would share one draw.
.subckt monitor_npn8 c b e vss
xu0 c b e vss npn13G2 Nx=1 selft=0
xu1 c b e vss npn13G2 Nx=1 selft=0
xu2 c b e vss npn13G2 Nx=1 selft=0
xu3 c b e vss npn13G2 Nx=1 selft=0
xu4 c b e vss npn13G2 Nx=1 selft=0
xu5 c b e vss npn13G2 Nx=1 selft=0
xu6 c b e vss npn13G2 Nx=1 selft=0
xu7 c b e vss npn13G2 Nx=1 selft=0
.ends monitor_npn8
