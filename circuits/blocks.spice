* ----------------------------------------------------------------------------
* blocks.spice  Leaf blocks of the reference
* ----------------------------------------------------------------------------

.include brokaw_core.spice
.include load_mirror.spice
.include error_amplifier.spice
.include startup.spice
.include trim_switches.spice
.include supply_monitor.spice
