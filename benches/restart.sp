cairn-vref restart from the zero-current state
* ----------------------------------------------------------------------------
* restart.sp  Zero-current state imposed with the supply up
* ----------------------------------------------------------------------------
* The run starts from the initial conditions with no operating point (uic).
* VREF, Z and VCAS start at ground, X, Y and both collectors at the supply, which
* leaves the cascodes off, and every other node at ground. An operating point
* with the nodes held did not always converge, and ngspice's fallback then
* started from the working state instead.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 {vdd}
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cairn_vref
cload vref 0 5p

.ic v(vref)=0 v(xdut.z)=0 v(xdut.vcas)=0 v(xdut.x)={vdd} v(xdut.y)={vdd} v(xdut.c1)={vdd} v(xdut.c2)={vdd}

* ---- Release -------------------------------------------------------------------------
.save v(vdd) v(vref) v(xdut.vcas) @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
+ @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
* Larger step limits let mismatch samples step into the npn units' turn-on and
* stop with "timestep too small".
.tran 0.1u 150u 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
let trickle = @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] + @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
let core = @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
wrdata restart.txt v(vdd) v(vref) trickle core v(xdut.vcas)
.endc

.end
