cairn-vref start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Supply ramp from zero, settling and hand-over
* ----------------------------------------------------------------------------

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc

.param vdd = 3.3
.param vdd_core = 1.2
.param ramp = 10u
.param code = 16
.param t_code = {ramp + 30u}

* ---- Supply, reference and load ----------------------------------------------
* The trim pins stay low until the 1.2 V domain loads the code, 30 us after the
* ramp (benches/trim_edges.inc). At mid code they stay low throughout.
* PD is left undriven, so the macro's own pull-down must hold it low.
vsupply vdd 0 dc 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p
cready ready 0 1p

* ---- Ramp and settling -------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). The kit's poly resistors can leave even that trivial
* operating point with a singular matrix.
* The 1 ms ramp needs the 1 us step limit, or the steps grow past the settling.
.save v(vdd) v(vref) v(drive4) v(drive3) v(drive2) v(drive1) v(drive0)
+ @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
+ @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
.tran 0.1u {ramp + 150u} 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
let trickle = @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] + @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
let core = @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
wrdata startup.txt v(vdd) v(vref) trickle core v(drive4) v(drive3) v(drive2) v(drive1) v(drive0)
.endc

.end
