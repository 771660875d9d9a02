* ----------------------------------------------------------------------------
* stability.inc  Brokaw loop broken at the base node
* ----------------------------------------------------------------------------
* The blocks are placed as in the top cell, except that the follower's output
* (vb_drive) leaves the cell and reaches the base node (vref) through the probe.
* The 5 pF load and the correction branch stay on the base node. The reset lines
* sit at their on-state levels, with the supply monitor's outputs on nets of
* their own, for the reason given in the Newton decks' top cell
* (benches/newton_top.inc).

.subckt cairn_vref_broken vdd vss vref vb_drive trim4 trim3 trim2 trim1 trim0 pd ready
xcore c1 c2 vref g5 g4 g3 g2 g1 vss brokaw_core
xmirror vdd vss x y c1 c2 vref vcas vcg rst rstb load_mirror
xamp vdd vss x y z vb_drive nb c1 rst error_amplifier
xstart vdd vss c1 c2 nb vcas vcg rst startup
xtrim g5 g4 g3 g2 g1 vdd vss trim4 trim3 trim2 trim1 trim0 rst trim_switches
xmon vdd vss pd rst_monitor rstb_monitor ready supply_monitor
vrst rst vss 0
vrstb vdd rstb 0
.ends cairn_vref_broken

vsupply vdd 0 {vdd}
xdut vdd 0 vref vb_drive trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref_broken
cload vref 0 5p

* ---- Break point ------------------------------------------------------------------
* Tian's double injection: the probe carries the AC voltage in the first run and
* the current source the AC current in the second. Each run is a deck of its own
* and sets both magnitudes with alter.
vprobe vb_drive vref dc 0 ac 1
iinj 0 vb_drive dc 0 ac 0
