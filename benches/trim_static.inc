* ----------------------------------------------------------------------------
* trim_static.inc  Trim pins held at their levels, for DC and AC runs
* ----------------------------------------------------------------------------

.include trim_code.inc

vtrim4 drive4 0 {vdd_core*pin4}
vtrim3 drive3 0 {vdd_core*pin3}
vtrim2 drive2 0 {vdd_core*pin2}
vtrim1 drive1 0 {vdd_core*pin1}
vtrim0 drive0 0 {vdd_core*pin0}
