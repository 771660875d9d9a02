* ----------------------------------------------------------------------------
* trim_switches.spice  Trim segment switches of the R2 string
* ----------------------------------------------------------------------------

.subckt trim_switches g5 g4 g3 g2 g1 vdd vss trim4 trim3 trim2 trim1 trim0 rst

* ---- MSB driver -----------------------------------------------------------------
* The pins carry the code as a two's-complement offset, so the MSB's switch is
* on while trim4 is low, and every pin low, as the pins sit until the 1.2 V
* domain has loaded its trim register, gives mid code. Its gate is driven at VDD
* level by a ratioed stage, which works while the 1.2 V domain is off and draws
* about 1.1 uA from VDD while trim4 is high. rst cuts the stage and turns the
* switch off in power-down and in the reset.
xmpm msb rst vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1.1 uA at every corner: charges the switch's gate within 1 us
xmnm msb trim4 vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds msb within 2 mV of VSS against the pull-up with trim4 at 1.08 V, -40 C
xmnr msb rst vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds msb low in power-down, when the pull-up is off

* ---- Segment switches ---------------------------------------------------------------
* The lower four switches are the same 22 x 5 um cell with the drain on the
* inner strips, on from their own pins. The MSB's switch is an sg13_hv device,
* since its gate swings to VDD, and its source sits highest in the string.
xm4 g5 msb g4 vss sg13_hv_nmos w=260u l=0.45u ng=26 ad=49.4p as=52.4p pd=269.88u ps=290.48u $ 8.4 Ohm at ss, 125 C, 3.0 V, as the lv cell's 8.6 Ohm; junctions by the kit's own formula for 26 fingers
xm3 g4 trim3 g3 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ 8.8 Ohm at ss, 125 C, 1.08 V with 1 Ohm left for layout wiring
xm2 g3 trim2 g2 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm3, a smaller one would save under 5 % of width
xm1 g2 trim1 g1 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm3, a smaller one would save under 5 % of width
xm0 g1 trim0 vss vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm3, a smaller one would save under 5 % of width

* Wire loads
* Estimated at 5 fF per segment node until the layout is extracted.
xcw_g5 g5 vss cparasitic c=5f
xcw_g4 g4 vss cparasitic c=5f
xcw_g3 g3 vss cparasitic c=5f
xcw_g2 g2 vss cparasitic c=5f
xcw_g1 g1 vss cparasitic c=5f
xcw_msb msb vss cparasitic c=5f

.ends trim_switches
