cairn-vref output swept over temperature from a settled state
* ----------------------------------------------------------------------------
* temperature_sweep.sp  Output against temperature by Newton's method
* ----------------------------------------------------------------------------
* cairn_vref/spice.py fills the fields that start with a dollar sign: the run's
* header at the sweep's first temperature, the netlist, the top cell's file and
* name, the code, the nodesets of a state settled at that temperature and the
* sweep itself.

$header
$options
$netlist
.include $top
.include $root/benches/trim_static.inc
.include $root/benches/pd_low.inc
.param code = $code

* ---- Supply, reference and load ----------------------------------------------
vsupply vdd 0 dc {vdd}
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 pd ready $cell
cload vref 0 5p

* ---- Settled state ----------------------------------------------------------------
* Newton's method starts from these at the first temperature. Every later point
* starts from the one before, so the sweep stays on the working state without
* passing through start-up.
$nodesets

* ---- Sweep ----------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
dc temp $start $stop $step
wrdata $record v(vref)
.endc

.end
