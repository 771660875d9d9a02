cairn-vref response to a small load step
* ----------------------------------------------------------------------------
* step.sp  Load-current step on the settled output
* ----------------------------------------------------------------------------

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* ---- Load step ---------------------------------------------------------------------
* The far end of 300 kOhm falls from 0 to -0.6 V at 60 us and returns at 80 us,
* with 100 ns edges, so the load on VREF steps by 2 uA and back.
rstep vref sink 300k
vstep sink 0 pwl(0 0 60u 0 60.1u -0.6 80u -0.6 80.1u 0)

* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). The kit's poly resistors can leave even that trivial
* operating point with a singular matrix.
.save v(vref)
.tran 20n 100u 0 0.2u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(vref)
.endc

.end
