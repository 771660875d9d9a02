cairn-vref wake from a power-down held since power-up
* ----------------------------------------------------------------------------
* wake.sp  Wake from PD falling, for the mismatch samples
* ----------------------------------------------------------------------------
* PD rises with the supply, so the reference powers up into power-down and
* rests there, and falls at 30 us. The power-down state holds every node, so it
* is the state that a PD pulse from the working state leaves (design notes,
* section 60), and the run skips the start-up and the pulse that the power-down
* bench simulates first.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, PD, reference and load -------------------------------------------
* PD comes from the always-on domain through about 1 kOhm and falls in 100 ns.
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd})
vpd drive_pd 0 dc 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
rpd drive_pd pd 1k
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p
cready ready 0 1p

* ---- Wake ----------------------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic).
* The collectors and emitters give each npn group's Vce over the run.
.save v(vdd) v(pd) v(vref) v(xdut.c1) v(xdut.c2) v(xdut.xcore.e) v(xdut.xcore.e1) v(xdut.xcore.d1)
+ v(xdut.xcore.d2) v(xdut.xcore.tap)
.tran 0.1u 90u 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
let vce_q1 = v(xdut.c1) - v(xdut.xcore.e1)
let vce_q2 = v(xdut.c2) - v(xdut.xcore.e)
let vce_diode1 = v(xdut.xcore.d1) - v(xdut.xcore.d2)
let vce_diode2 = v(xdut.xcore.d2) - v(xdut.xcore.tap)
wrdata wake.txt v(vdd) v(pd) v(vref) vce_q1 vce_q2 vce_diode1 vce_diode2
.endc

.end
