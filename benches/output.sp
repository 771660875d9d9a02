cairn-vref output at mid code
* ----------------------------------------------------------------------------
* output.sp  Settled output and supply current at mid code
* ----------------------------------------------------------------------------

.include ../circuits/target.spice
.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* ---- Steady state ------------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). The kit's poly resistors can leave even that trivial
* operating point with a singular matrix.
.save v(vref) i(vsupply) @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids]
.tran 0.5u 120u 0 0.5u uic

.meas tran vref_v avg v(vref) from=100u to=120u
.meas tran vref_mv param='vref_v*1000'
.meas tran error_mv param='(vref_v - vref_target)*1000'
.meas tran supply_a avg i(vsupply) from=100u to=120u
.meas tran idd_ua param='-supply_a*1e6'
.meas tran q1_a avg @n.xdut.xmirror.xmc1.nsg13_hv_nmos[ids] from=100u to=120u
.meas tran q2_a avg @n.xdut.xmirror.xmc2.nsg13_hv_nmos[ids] from=100u to=120u
.meas tran core_ua param='(q1_a + q2_a)*1e6'

.end
