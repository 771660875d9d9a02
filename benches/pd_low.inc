* ----------------------------------------------------------------------------
* pd_low.inc  PD held low and the ready pin's load
* ----------------------------------------------------------------------------
* PD comes from the always-on domain with about 1 kOhm of source impedance.

vpd drive_pd 0 0
rpd drive_pd pd 1k
cready ready 0 1p
