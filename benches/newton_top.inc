* ----------------------------------------------------------------------------
* newton_top.inc  Top cell for the decks that need a Newton operating point
* ----------------------------------------------------------------------------
* The blocks are placed as in the top cell, except that the reset lines sit at
* their on-state levels: rst on VSS and rstb on VDD, each through a 0 V source,
* while the supply monitor runs on with its outputs left on nets of their own.
* In the on state the monitor holds rst and rstb at the rails through its
* output stages, so its outputs carry no signal, and it lies outside every loop.
* With the monitor driving them, ngspice's source stepping ramps the supply
* through the reset's release, where the reference must leap from its
* zero-current state, and it failed at fast_hot, after gmin stepping had failed
* there as it already did without the power-down devices; the decks then fell
* back to the transient method, whose small-signal response is wrong.

.subckt cairn_vref_newton vdd vss vref trim4 trim3 trim2 trim1 trim0 pd ready
xcore c1 c2 vref g5 g4 g3 g2 g1 vss brokaw_core
xmirror vdd vss x y c1 c2 vref vcas vcg rst rstb load_mirror
xamp vdd vss x y z vref nb c1 rst error_amplifier
xstart vdd vss c1 c2 nb vcas vcg rst startup
xtrim g5 g4 g3 g2 g1 vdd vss trim4 trim3 trim2 trim1 trim0 rst trim_switches
xmon vdd vss pd rst_monitor rstb_monitor ready supply_monitor
vrst rst vss 0
vrstb vdd rstb 0
.ends cairn_vref_newton

* The reference in its on state: as above, without the supply monitor, whose
* outputs are off the reset lines anyway and whose supply is ideal, and with
* ready at its on-state level. The restart bench uses it: with the monitor in,
* the restart's held operating point ran through its hysteresis while ngspice
* stepped the sources, and failed at slow_cold. So do the settled runs of the
* tempco and trim benches, which judge VREF alone: the monitor took 28% of the
* time of such a run (7.8 against 10.8 s at typical), and those runs then start
* up without the reset, as the reference did before the monitor existed.
.subckt cairn_vref_on vdd vss vref trim4 trim3 trim2 trim1 trim0 pd ready
xcore c1 c2 vref g5 g4 g3 g2 g1 vss brokaw_core
xmirror vdd vss x y c1 c2 vref vcas vcg rst rstb load_mirror
xamp vdd vss x y z vref nb c1 rst error_amplifier
xstart vdd vss c1 c2 nb vcas vcg rst startup
xtrim g5 g4 g3 g2 g1 vdd vss trim4 trim3 trim2 trim1 trim0 rst trim_switches
vrst rst vss 0
vrstb vdd rstb 0
vready vdd ready 0
.ends cairn_vref_on
