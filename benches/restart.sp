cairn-vref restart from the zero-current state
* ----------------------------------------------------------------------------
* restart.sp  Zero-current state imposed with the supply up
* ----------------------------------------------------------------------------
* Every named node of the reference takes the level it has when no branch
* conducts: the supply side of each PMOS and resistor at the supply, and the
* collectors, the cascode gates, Z, the base node and the NMOS side at ground,
* which is where the reset leaves them. The operating point holds these levels
* and solves every other node, so that no node leaves the rails in the first
* nanoseconds (restart_rails); the transient then releases them. With only the
* output, Z, VCAS, X, Y and the collectors imposed, and no operating point
* (uic), VCAS read -2.77 V one nanosecond after the start at slow_cold.
* The top cell (benches/newton_top.inc) holds the reset lines at their on-state
* levels and leaves the supply monitor out: a restart is the start-up with the
* reset released. With the monitor in, the held operating point failed at
* slow_cold.

.include ../circuits/blocks.spice
.include newton_top.inc
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 {vdd}
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref_on
cload vref 0 5p

* ---- Zero-current state ----------------------------------------------------------------
.ic v(vref)=0 v(xdut.z)=0 v(xdut.vcas)=0 v(xdut.vcg)=0 v(xdut.nb)=0
+ v(xdut.x)={vdd} v(xdut.y)={vdd} v(xdut.c1)=0 v(xdut.c2)=0
+ v(xdut.xmirror.s1)={vdd} v(xdut.xmirror.s2)={vdd} v(xdut.xmirror.rs1__1)={vdd} v(xdut.xmirror.rs2__1)={vdd}
+ v(xdut.xmirror.sc)={vdd} v(xdut.xmirror.rsc__1)={vdd} v(xdut.xmirror.rsc__2)={vdd} v(xdut.xmirror.rsc__3)={vdd}
+ v(xdut.xmirror.rsc__4)={vdd}
+ v(xdut.xamp.sa)={vdd} v(xdut.xamp.rtop)={vdd} v(xdut.xamp.rt__1)={vdd} v(xdut.xamp.rt__2)={vdd}
+ v(xdut.xamp.rt__3)={vdd} v(xdut.xamp.rt__4)={vdd} v(xdut.xamp.zc)=0 v(xdut.xamp.rz__1)=0 v(xdut.xamp.rz__2)=0
+ v(xdut.xamp.vrefd)=0
+ v(xdut.xstart.sref)={vdd} v(xdut.xstart.ref)=0 v(xdut.xstart.sense)=0 v(xdut.xstart.tail1)=0
+ v(xdut.xstart.tail2)=0 v(xdut.xstart.sn1)={vdd} v(xdut.xstart.lift)=0 v(xdut.xstart.lclamp1)=0
+ v(xdut.xstart.lclamp2)=0
+ v(xdut.xtrim.msb)=0

* ---- Release -------------------------------------------------------------------------
.save v(vdd) v(vref) v(xdut.z) v(xdut.vcas) v(xdut.vcg) v(xdut.nb) v(xdut.x) v(xdut.y) v(xdut.c1) v(xdut.c2)
+ v(xdut.xmirror.s1) v(xdut.xmirror.s2) v(xdut.xamp.sa) v(xdut.xstart.ref) v(xdut.xstart.sense)
+ v(xdut.xtrim.msb) v(xdut.rst) v(xdut.rstb)
+ @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
+ @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
* Larger step limits let mismatch samples step into the npn units' turn-on and
* stop with "timestep too small".
.tran 0.1u 150u 0 0.25u

.control
set wr_singlescale
set wr_vecnames
run
let trickle = @n.xdut.xstart.xmnsw1.nsg13_hv_nmos[ids] + @n.xdut.xstart.xmnsw2.nsg13_hv_nmos[ids]
let core = @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
wrdata restart.txt v(vdd) v(vref) trickle core v(xdut.vcas)
wrdata restart_nodes.txt v(vref) v(xdut.z) v(xdut.vcas) v(xdut.vcg) v(xdut.nb) v(xdut.x) v(xdut.y) v(xdut.c1) v(xdut.c2) v(xdut.xmirror.s1) v(xdut.xmirror.s2) v(xdut.xamp.sa) v(xdut.xstart.ref) v(xdut.xstart.sense) v(xdut.xtrim.msb) v(xdut.rst) v(xdut.rstb)
.endc

.end
