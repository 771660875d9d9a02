cairn-vref supply rejection and line regulation
* ----------------------------------------------------------------------------
* psrr.sp  Supply ripple at 1 kHz and line steps, in a transient
* ----------------------------------------------------------------------------
* The rejection is measured on a 10 mV ripple, which needs no operating point.
* The psrr_ac bench gives the same figure from an AC analysis at a Newton point.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2

* ---- Supply: line ends, then ripple on the corner's supply ---------------------------
vsupply dc_rail 0 pwl(0 0 10u 3.0 150u 3.0 160u 3.6 300u 3.6 310u {vdd})
vripple vdd dc_rail sin(0 10m 1k 500u)
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). The kit's poly resistors can leave even that trivial
* operating point with a singular matrix.
.save v(vdd) v(vref)
.tran 0.5u 3.5m 0 2u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata psrr.txt v(vdd) v(vref)
.endc

.end
