cairn-vref loop gain broken at the base node
* ----------------------------------------------------------------------------
* stability.sp  Brokaw loop return ratio by double injection
* ----------------------------------------------------------------------------
* The blocks are placed as in the top cell, except that the follower's output
* (vb_drive) reaches the base node (vref) through the probe. The 5 pF load and
* the correction branch stay on the base node.
*
* Two identical copies carry the two injections, so that both runs share one
* operating point. Separate runs each find their own, and the return ratio
* computed from two slightly different points was not repeatable.

.include ../circuits/blocks.spice
.include trim_static.inc

.param vdd = 3.3
.param vdd_core = 1.2

vsupply vdd 0 {vdd}

* ---- Copy driven by the voltage probe ---------------------------------------------
cload_v vref_v 0 5p
xcore_v c1_v c2_v vref_v g5_v g4_v g3_v g2_v g1_v 0 brokaw_core
xmirror_v vdd 0 x_v y_v c1_v c2_v vref_v vcas_v load_mirror
xamp_v vdd 0 x_v y_v z_v vb_drive_v nb_v error_amplifier
xstart_v vdd 0 x_v nb_v vcas_v startup
xtrim_v g5_v g4_v g3_v g2_v g1_v 0 trim4 trim3 trim2 trim1 trim0 trim_switches
vprobe_v vb_drive_v vref_v dc 0 ac 1
iinj_v 0 vb_drive_v dc 0 ac 0

* ---- Copy driven by the current injection -------------------------------------------
cload_i vref_i 0 5p
xcore_i c1_i c2_i vref_i g5_i g4_i g3_i g2_i g1_i 0 brokaw_core
xmirror_i vdd 0 x_i y_i c1_i c2_i vref_i vcas_i load_mirror
xamp_i vdd 0 x_i y_i z_i vb_drive_i nb_i error_amplifier
xstart_i vdd 0 x_i nb_i vcas_i startup
xtrim_i g5_i g4_i g3_i g2_i g1_i 0 trim4 trim3 trim2 trim1 trim0 trim_switches
vprobe_i vb_drive_i vref_i dc 0 ac 0
iinj_i 0 vb_drive_i dc 0 ac 1

* Starting guess for both copies. Without it Newton's method stalls for minutes
* on the kit's poly resistor models.
.nodeset v(vref_v)=1.04 v(c1_v)=1.25 v(c2_v)=1.25 v(x_v)={vdd-1.0} v(y_v)={vdd-1.0} v(z_v)=1.9 v(vcas_v)=2.2 v(nb_v)=0.8
.nodeset v(vref_i)=1.04 v(c1_i)=1.25 v(c2_i)=1.25 v(x_i)={vdd-1.0} v(y_i)={vdd-1.0} v(z_i)=1.9 v(vcas_i)=2.2 v(nb_i)=0.8

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
print v(vref_v) v(vref_i)
wrdata stability.txt v(vb_drive_v) i(vprobe_v) v(vb_drive_i) i(vprobe_i)
.endc

.end
