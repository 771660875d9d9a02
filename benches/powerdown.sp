cairn-vref power-down and wake
* ----------------------------------------------------------------------------
* powerdown.sp  PD pulse from the settled output, power-down current, wake
* ----------------------------------------------------------------------------

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc

.param vdd = 3.3
.param vdd_core = 1.2
.param pulse = 100u

* ---- Supply, PD, reference and load -------------------------------------------
* The output settles for 50 us after the supply's ramp. PD then rises with a
* 100 ns edge, stays high for the pulse and falls again. It comes from the
* always-on domain through about 1 kOhm.
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd})
vpd drive_pd 0 dc 0 pwl(0 0 60u 0 60.1u {vdd} {60.1u + pulse} {vdd} {60.2u + pulse} 0)
rpd drive_pd pd 1k
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p
cready ready 0 1p

* ---- Power-down and wake -------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). The trim switches' terminals are saved for their stress.
.save v(vdd) v(vref) v(pd) i(vsupply) i(vpd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.g5) v(xdut.g4) v(xdut.g3) v(xdut.g2) v(xdut.g1)
.tran 0.1u {60.2u + pulse + 100u} 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
let idd = -i(vsupply)
let ipd = -i(vpd)
wrdata powerdown.txt v(vdd) v(pd) v(vref) idd ipd v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.g5) v(xdut.g4) v(xdut.g3) v(xdut.g2) v(xdut.g1)
.endc

.end
