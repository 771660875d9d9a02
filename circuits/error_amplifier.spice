* ----------------------------------------------------------------------------
* error_amplifier.spice  Collector sense pair, cascode compensation, follower
* ----------------------------------------------------------------------------

.subckt error_amplifier vdd vss x y z vref nb c1 rst

* ---- Sense pair ------------------------------------------------------------------
* Three units a side at the mirror's density, so X sits at Y when Z balances. Y
* carries the gates of MA2, so small units keep the pole at Y high.
xma2_0 nb y sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA a unit, a fifth of the mirror
xma2_1 nb y sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2_2 nb y sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma1_0 z  x sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units for gm, so Rz and the pole it makes with X stay small
xma1_1 z  x sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma1_2 z  x sa vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 nb nb vss vss sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ long, for output resistance at Z
xmn1 z  nb vss vss sg13_hv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- Tail resistor ------------------------------------------------------------
* One resistor for both sides. Separate resistors would lower the pair's gm by the
* degeneration and move the zero of Cc and Rz into the right half-plane. Shared,
* the tail is a virtual ground for the difference of X and Y. The pair is a
* replica of the mirror, so the drop across this resistor equals the mirror's
* 0.25 V, and the resistor scales with the mirror's to hold the tail near 6.6 uA.
* With the mirror's resistors tripled and this one not, the tail doubled and the
* gain margin fell to 1.8 dB.
xmpt rtop rst vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail cut in power-down, a few hundred ohms on
xrt_0 rtop  rt__1 vss rppd w=3u l=88u b=0 $ 38 kOhm in five 7.6 kOhm units
xrt_1 rt__1 rt__2 vss rppd w=3u l=88u b=0
xrt_2 rt__2 rt__3 vss rppd w=3u l=88u b=0
xrt_3 rt__3 rt__4 vss rppd w=3u l=88u b=0
xrt_4 rt__4 sa    vss rppd w=3u l=88u b=0

* ---- Compensation -------------------------------------------------------------
* Cc returns to Q1's collector, the source of the cascode MC1, which carries its
* current into X. X follows the supply and C1 does not, so a supply slope no
* longer draws Cc dV/dt from X. C1 is still only as quiet as the cascode gates,
* which load_mirror filters for that reason.
xrz_0 z    rz__1 vss rppd w=1u l=34.4u b=0 $ 8.9 kOhm units, a left-half-plane zero near 3.7 MHz with Cc
xrz_1 rz__1 rz__2 vss rppd w=1u l=34.4u b=0
xrz_2 rz__2 zc   vss rppd w=1u l=34.4u b=0
xcc zc c1 cap_cmim w=33u l=33u $ about 1.6 pF. At 1.4 pF the pole at Y stood only 5.1 times above the crossover at fast_hot, and larger values raise the start-up overshoot

* ---- Follower -------------------------------------------------------------------
xmnf vdd z vref vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ drives the base node and the 5 pF load
xmns vref nb vss vss sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA sink. At 15 uA the follower's gm lifted the loop gain near 10 MHz to 12 dB of gain margin

* ---- Power-down ------------------------------------------------------------------
* The output goes to ground through about 0.5 MOhm. Pulled down hard, the
* emitters followed the base through the pair's junction capacitance and the
* trim string's lower nodes fell 16 mV below ground, past the trim switches'
* 1.32 V rating with their gates at the 1.2 V domain's level. A long pull-down
* device instead kicked the output 11 mV below ground with its channel charge
* when it let go.
xmdz z rst vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdr vrefd rst vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small channel charge
xrdr vref vrefd vss rhigh w=0.5u l=184u b=0 $ 2.5 us with the 5 pF load

* ---- Wire loads ---------------------------------------------------------------
xcw_z z vss cparasitic c=10f
xcw_nb nb vss cparasitic c=5f
xcw_sa sa vss cparasitic c=5f

.ends error_amplifier
