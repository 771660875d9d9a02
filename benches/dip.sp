cairn-vref recovery from a supply dip
* ----------------------------------------------------------------------------
* dip.sp  Supply dip to 1.0 V and return, settling and overshoot
* ----------------------------------------------------------------------------

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2
.param dip = 2u

* ---- Supply, reference and load ----------------------------------------------
* The supply settles for 50 us after its ramp, falls to 1.0 V in 1 us, stays
* there for the dip and returns in 1 us.
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.0 {61u + dip} 1.0 {62u + dip} {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* ---- Dip and recovery --------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). At a step limit of 0.5 us the start-up stopped with
* "timestep too small" at slow_cold.
.save v(vdd) v(vref)
.tran 0.1u {62u + dip + 120u} 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata dip.txt v(vdd) v(vref)
.endc

.end
