* ----------------------------------------------------------------------------
* trim_switches.spice  Trim segment switches of the R2 string
* ----------------------------------------------------------------------------

.subckt trim_switches g5 g4 g3 g2 g1 vss trim4 trim3 trim2 trim1 trim0

* Segment switches
* Every switch is the same 22 x 5 um cell with the drain on the inner strips.
* The width is set by trim4, whose source sits highest in the string.
xm4 g5 trim4 g4 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ 8.8 Ohm at ss, 125 C, 1.08 V with 1 Ohm left for layout wiring
xm3 g4 trim3 g3 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm4, a smaller one would save under 5 % of width
xm2 g3 trim2 g2 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm4, a smaller one would save under 5 % of width
xm1 g2 trim1 g1 vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm4, a smaller one would save under 5 % of width
xm0 g1 trim0 vss vss sg13_lv_nmos w=110u l=0.13u ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u $ same cell as xm4, a smaller one would save under 5 % of width

* Wire loads
* Estimated at 5 fF per segment node until the layout is extracted.
xcw_g5 g5 vss cparasitic c=5f
xcw_g4 g4 vss cparasitic c=5f
xcw_g3 g3 vss cparasitic c=5f
xcw_g2 g2 vss cparasitic c=5f
xcw_g1 g1 vss cparasitic c=5f

.ends trim_switches
