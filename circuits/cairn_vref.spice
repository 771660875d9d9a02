* ----------------------------------------------------------------------------
* cairn_vref.spice  Top cell of the bandgap reference
* ----------------------------------------------------------------------------

.subckt cairn_vref vdd vss vref trim4 trim3 trim2 trim1 trim0 pd ready
xcore c1 c2 vref g5 g4 g3 g2 g1 vss brokaw_core
xmirror vdd vss x y c1 c2 vref vcas vcg rst rstb load_mirror
xamp vdd vss x y z vref nb c1 rst error_amplifier
xstart vdd vss c1 c2 nb vcas vcg rst startup
xtrim g5 g4 g3 g2 g1 vdd vss trim4 trim3 trim2 trim1 trim0 rst trim_switches
xmon vdd vss pd rst rstb ready supply_monitor
.ends cairn_vref
