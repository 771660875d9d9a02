cairn-vref junction and saturation headroom
* ----------------------------------------------------------------------------
* headroom.sp  Smallest Vcb, largest Vce and MOS saturation margins
* ----------------------------------------------------------------------------
* Each margin is the kit's vsat, drain-source voltage less its saturation
* voltage, so a device in saturation reads positive.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_static.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* The figures are read at the last point of a 100 us transient from rest, with
* the supply monitor in place, except the largest npn Vce, which post takes over
* the whole run. The operating point by ngspice's transient
* method (optran) ran for over 20 minutes at fast_hot without an end once the
* monitor drove the reset, and stopped with "timestep too small" with the reset
* lines at their on-state levels. Newton's method from the usual starting guess
* stalls for minutes or fails at some corners.
.save v(vref) v(xdut.c1) v(xdut.c2) v(xdut.xcore.e) v(xdut.xcore.e1) v(xdut.xcore.d1) v(xdut.xcore.d2)
+ v(xdut.xcore.tap)
+ @n.xdut.xmirror.xmp1.nsg13_hv_pmos[vsat] @n.xdut.xmirror.xmp2.nsg13_hv_pmos[vsat]
+ @n.xdut.xmirror.xmc1.nsg13_hv_nmos[vsat] @n.xdut.xmirror.xmc2.nsg13_hv_nmos[vsat]
+ @n.xdut.xamp.xma1_0.nsg13_hv_pmos[vsat] @n.xdut.xamp.xma2_0.nsg13_hv_pmos[vsat]
+ @n.xdut.xamp.xmn1.nsg13_hv_nmos[vsat] @n.xdut.xamp.xmn2.nsg13_hv_nmos[vsat]
+ @n.xdut.xamp.xmnf.nsg13_hv_nmos[vsat] @n.xdut.xamp.xmns.nsg13_hv_nmos[vsat]
* The solver's own error control takes steps of 1 to 7 ns through the start-up,
* so the 0.25 us limit costs nothing there, and post refuses a Vce peak that is
* not resolved. The peak read the same with limits of 250, 20, 10 and 5 ns at
* fast_hot, 3.6 V and 125 C.
.tran 0.1u 100u 0 0.25u uic

.control
run
* the last point of each record
let last = length(time) - 1
let end_vref = v(vref)[last]
let end_c1 = v(xdut.c1)[last]
let end_c2 = v(xdut.c2)[last]
let end_e = v(xdut.xcore.e)[last]
let end_e1 = v(xdut.xcore.e1)[last]
let end_d1 = v(xdut.xcore.d1)[last]
let end_d2 = v(xdut.xcore.d2)[last]
let end_tap = v(xdut.xcore.tap)[last]

* Vce of each npn group over the run, for post
let vce_q1 = v(xdut.c1) - v(xdut.xcore.e1)
let vce_q2 = v(xdut.c2) - v(xdut.xcore.e)
let vce_diode1 = v(xdut.xcore.d1) - v(xdut.xcore.d2)
let vce_diode2 = v(xdut.xcore.d2) - v(xdut.xcore.tap)
set wr_singlescale
set wr_vecnames
wrdata headroom.txt vce_q1 vce_q2 vce_diode1 vce_diode2

* npn groups at the end
let vcb_q1_v = end_c1 - end_vref
let vcb_q2_v = end_c2 - end_vref
let vcb_balance_v = end_c2 - end_e
let vce_q1_v = end_c1 - end_e1
let vce_q2_v = end_c2 - end_e
let vce_diode1_v = end_d1 - end_d2
let vce_diode2_v = end_d2 - end_tap
* ngspice has no two-argument min or max, so they are written out.
let vcb_min_v = (vcb_q1_v + vcb_q2_v - abs(vcb_q1_v - vcb_q2_v))/2
let vcb_min_v = (vcb_min_v + vcb_balance_v - abs(vcb_min_v - vcb_balance_v))/2
print vcb_q1_v vcb_q2_v vcb_balance_v vcb_min_v
print vce_q1_v vce_q2_v vce_diode1_v vce_diode2_v

* saturation margins
let sat_mp1 = @n.xdut.xmirror.xmp1.nsg13_hv_pmos[vsat]
let margin_mp1_v = sat_mp1[last]
let sat_mp2 = @n.xdut.xmirror.xmp2.nsg13_hv_pmos[vsat]
let margin_mp2_v = sat_mp2[last]
let sat_mc1 = @n.xdut.xmirror.xmc1.nsg13_hv_nmos[vsat]
let margin_mc1_v = sat_mc1[last]
let sat_mc2 = @n.xdut.xmirror.xmc2.nsg13_hv_nmos[vsat]
let margin_mc2_v = sat_mc2[last]
let sat_ma1 = @n.xdut.xamp.xma1_0.nsg13_hv_pmos[vsat]
let margin_ma1_v = sat_ma1[last]
let sat_ma2 = @n.xdut.xamp.xma2_0.nsg13_hv_pmos[vsat]
let margin_ma2_v = sat_ma2[last]
let sat_mn1 = @n.xdut.xamp.xmn1.nsg13_hv_nmos[vsat]
let margin_mn1_v = sat_mn1[last]
let sat_mn2 = @n.xdut.xamp.xmn2.nsg13_hv_nmos[vsat]
let margin_mn2_v = sat_mn2[last]
let sat_mnf = @n.xdut.xamp.xmnf.nsg13_hv_nmos[vsat]
let margin_mnf_v = sat_mnf[last]
let sat_mns = @n.xdut.xamp.xmns.nsg13_hv_nmos[vsat]
let margin_mns_v = sat_mns[last]
print margin_mp1_v margin_mp2_v margin_mc1_v margin_mc2_v
print margin_ma1_v margin_ma2_v margin_mn1_v margin_mn2_v margin_mnf_v margin_mns_v
let margin_min_v = (margin_mp1_v + margin_mp2_v - abs(margin_mp1_v - margin_mp2_v))/2
let margin_min_v = (margin_min_v + margin_mc1_v - abs(margin_min_v - margin_mc1_v))/2
let margin_min_v = (margin_min_v + margin_mc2_v - abs(margin_min_v - margin_mc2_v))/2
let margin_min_v = (margin_min_v + margin_ma1_v - abs(margin_min_v - margin_ma1_v))/2
let margin_min_v = (margin_min_v + margin_ma2_v - abs(margin_min_v - margin_ma2_v))/2
let margin_min_v = (margin_min_v + margin_mn1_v - abs(margin_min_v - margin_mn1_v))/2
let margin_min_v = (margin_min_v + margin_mn2_v - abs(margin_min_v - margin_mn2_v))/2
let margin_min_v = (margin_min_v + margin_mnf_v - abs(margin_min_v - margin_mnf_v))/2
let margin_min_v = (margin_min_v + margin_mns_v - abs(margin_min_v - margin_mns_v))/2
print margin_min_v
.endc

.end
