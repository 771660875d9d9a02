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
.save v(vdd) v(pd) v(vref)
.tran 0.1u 90u 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.txt v(vdd) v(pd) v(vref)
.endc

.end
