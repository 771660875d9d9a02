cairn-vref junction and saturation headroom
* ----------------------------------------------------------------------------
* headroom.sp  Smallest Vcb, largest Vce and MOS saturation margins
* ----------------------------------------------------------------------------
* Each margin is the kit's vsat, drain-source voltage less its saturation
* voltage, so a device in saturation reads positive.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_static.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 {vdd}
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cairn_vref
cload vref 0 5p

* The operating point is found by a 100 us transient from rest. Newton's method
* from the usual starting guess stalls for minutes or fails at some corners. A
* first step of 100 ns stopped with "timestep too small" with fast devices, slow
* passives, 3.0 V and 125 C.
.control
optran 0 0 0 50n 100u 0
op

* npn groups
let vcb_q1_v = v(xdut.c1) - v(vref)
let vcb_q2_v = v(xdut.c2) - v(vref)
let vcb_balance_v = v(xdut.c2) - v(xdut.xcore.e)
let vce_q1_v = v(xdut.c1) - v(xdut.xcore.e1)
let vce_q2_v = v(xdut.c2) - v(xdut.xcore.e)
let vce_diode1_v = v(xdut.xcore.d1) - v(xdut.xcore.d2)
let vce_diode2_v = v(xdut.xcore.d2) - v(xdut.xcore.tap)
* ngspice has no two-argument min or max, so they are written out.
let vcb_min_v = (vcb_q1_v + vcb_q2_v - abs(vcb_q1_v - vcb_q2_v))/2
let vcb_min_v = (vcb_min_v + vcb_balance_v - abs(vcb_min_v - vcb_balance_v))/2
let vce_max_v = (vce_q1_v + vce_q2_v + abs(vce_q1_v - vce_q2_v))/2
let vce_max_v = (vce_max_v + vce_diode1_v + abs(vce_max_v - vce_diode1_v))/2
let vce_max_v = (vce_max_v + vce_diode2_v + abs(vce_max_v - vce_diode2_v))/2
print vcb_q1_v vcb_q2_v vcb_balance_v vcb_min_v
print vce_q1_v vce_q2_v vce_diode1_v vce_diode2_v vce_max_v

* saturation margins
let margin_mp1_v = @n.xdut.xmirror.xmp1.nsg13_hv_pmos[vsat]
let margin_mp2_v = @n.xdut.xmirror.xmp2.nsg13_hv_pmos[vsat]
let margin_mc1_v = @n.xdut.xmirror.xmc1.nsg13_hv_nmos[vsat]
let margin_mc2_v = @n.xdut.xmirror.xmc2.nsg13_hv_nmos[vsat]
let margin_ma1_v = @n.xdut.xamp.xma1_0.nsg13_hv_pmos[vsat]
let margin_ma2_v = @n.xdut.xamp.xma2_0.nsg13_hv_pmos[vsat]
let margin_mn1_v = @n.xdut.xamp.xmn1.nsg13_hv_nmos[vsat]
let margin_mn2_v = @n.xdut.xamp.xmn2.nsg13_hv_nmos[vsat]
let margin_mnf_v = @n.xdut.xamp.xmnf.nsg13_hv_nmos[vsat]
let margin_mns_v = @n.xdut.xamp.xmns.nsg13_hv_nmos[vsat]
print margin_mp1_v margin_mp2_v margin_mc1_v margin_mc2_v
print margin_ma1_v margin_ma2_v margin_mn1_v margin_mn2_v margin_mnf_v margin_mns_v
.endc

.end
