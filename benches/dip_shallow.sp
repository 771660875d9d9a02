cairn-vref recovery from a shallow supply dip
* ----------------------------------------------------------------------------
* dip_shallow.sp  2 us supply dips that end above the reset's trip level
* ----------------------------------------------------------------------------
* The supply falls in 1 us to the dip's depth, stays there for 2 us and returns
* in 1 us. Depths from 1.5 to 2.6 V returned through the amplifier's head start
* before the supply monitor existed and overshot by up to 306 mV. Below the
* monitor's trip level such a dip ends as a wake. 1.8 V lies in the worst part
* of that band, and a depth of 0 selects a level 30 mV above the corner's
* falling trip level, so that the dip returns without a reset. The trip levels
* are those that the monitor bench printed at slow_cold, typical and fast_hot
* (2.766, 2.746 and 2.728 V), and the corner is recognised by its supply. At the
* crossings (make crossings) the level follows the supply alone, so it may lie
* below that crossing's trip level, and the dip then ends as a wake.

.include ../circuits/blocks.spice
.include ../circuits/cairn_vref.spice
.include trim_edges.inc
.include pd_low.inc

.param vdd = 3.3
.param vdd_core = 1.2
.param dip = 2u
.param depth = 1.8
.param trip = {vdd < 3.15 ? 2.766 : vdd < 3.45 ? 2.746 : 2.728}
.param level = {depth > 0 ? depth : trip + 0.03}

* ---- Supply, reference and load ----------------------------------------------
* The supply settles for 50 us after its ramp.
vsupply vdd 0 dc 0 pwl(0 0 10u {vdd} 60u {vdd} 61u {level} {61u + dip} {level} {62u + dip} {vdd})
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready cairn_vref
cload vref 0 5p

* ---- Dip and recovery --------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic).
.save v(vdd) v(vref)
.tran 0.1u {62u + dip + 120u} 0 0.25u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata dip.txt v(vdd) v(vref)
.endc

.end
