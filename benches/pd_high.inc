* ----------------------------------------------------------------------------
* pd_high.inc  PD held at the supply and the ready pin's load
* ----------------------------------------------------------------------------

vpd drive_pd 0 {vdd}
rpd drive_pd pd 1k
cready ready 0 1p
