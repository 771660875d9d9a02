* trim_switches block testbench
* ----------------------------------------------------------------------------
* trim_switches.sp  On resistance and off leakage of the trim switches
* ----------------------------------------------------------------------------
.include ../../circuits/trim_switches.spice

* ----------------------------------------------------------------------------
* Bias levels
* ----------------------------------------------------------------------------
* vdd, vdd_core and the model corners come from the deck that includes this one.
* vds_leak is the drop across the 16-unit segment and sets every other level
* by its weight.
.param vds_leak = 26m
.param vds_on   = 0.1m

* ----------------------------------------------------------------------------
* On resistance
* ----------------------------------------------------------------------------
* Each instance turns on one switch with its source at the highest level it
* sees in the string (all lower segments in) and its bulk at ground. The MSB's
* switch is on with trim4 low and the others with their pins high; its driver
* runs from vdd, with rst low. Where both ends of the MSB's segment are one
* node, trim4 is held high so that its driver is off.
vdrive vdrive 0 dc {vdd}
vhigh  high   0 dc {vdd_core}

vgon3  gon3 0    dc 0 pwl(0 0 1n 0 2n {vdd_core})
vgon2  gon2 0    dc 0 pwl(0 0 1n 0 2n {vdd_core})
vgon1  gon1 0    dc 0 pwl(0 0 1n 0 2n {vdd_core})
vgon0  gon0 0    dc 0 pwl(0 0 1n 0 2n {vdd_core})

vson4  son4 0    dc {vds_leak*15/16}
vson3  son3 0    dc {vds_leak*7/16}
vson2  son2 0    dc {vds_leak*3/16}
vson1  son1 0    dc {vds_leak*1/16}

vdon4  don4 son4 dc {vds_on}
vdon3  don3 son3 dc {vds_on}
vdon2  don2 son2 dc {vds_on}
vdon1  don1 son1 dc {vds_on}
vdon0  don0 0    dc {vds_on}

xon4 don4 son4 son4 son4 son4 vdrive 0 0    0    0    0    0    0 trim_switches
xon3 don3 don3 son3 son3 son3 vdrive 0 high gon3 0    0    0    0 trim_switches
xon2 don2 don2 don2 son2 son2 vdrive 0 high 0    gon2 0    0    0 trim_switches
xon1 don1 don1 don1 don1 son1 vdrive 0 high 0    0    gon1 0    0 trim_switches
xon0 don0 don0 don0 don0 don0 vdrive 0 high 0    0    0    gon0 0 trim_switches

* ----------------------------------------------------------------------------
* Off leakage
* ----------------------------------------------------------------------------
* The source of the switch under test is held at ground, which gives the
* largest subthreshold current for a grounded gate.
vdoff4 doff4 0   dc {vds_leak}
vdoff3 doff3 0   dc {vds_leak*8/16}
vdoff2 doff2 0   dc {vds_leak*4/16}
vdoff1 doff1 0   dc {vds_leak*2/16}
vdoff0 doff0 0   dc {vds_leak*1/16}

xoff4 doff4 0     0     0     0     vdrive 0 high 0 0 0 0 0 trim_switches
xoff3 doff3 doff3 0     0     0     vdrive 0 high 0 0 0 0 0 trim_switches
xoff2 doff2 doff2 doff2 0     0     vdrive 0 high 0 0 0 0 0 trim_switches
xoff1 doff1 doff1 doff1 doff1 0     vdrive 0 high 0 0 0 0 0 trim_switches
xoff0 doff0 doff0 doff0 doff0 doff0 vdrive 0 high 0 0 0 0 0 trim_switches

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
.tran 10p 20n

.meas tran ron4_ohm  find par('-vds_on/i(vdon4)') at=20n
.meas tran ron3_ohm  find par('-vds_on/i(vdon3)') at=20n
.meas tran ron2_ohm  find par('-vds_on/i(vdon2)') at=20n
.meas tran ron1_ohm  find par('-vds_on/i(vdon1)') at=20n
.meas tran ron0_ohm  find par('-vds_on/i(vdon0)') at=20n

.meas tran leak4_na  find par('-i(vdoff4)*1e9') at=20n
.meas tran leak3_na  find par('-i(vdoff3)*1e9') at=20n
.meas tran leak2_na  find par('-i(vdoff2)*1e9') at=20n
.meas tran leak1_na  find par('-i(vdoff1)*1e9') at=20n
.meas tran leak0_na  find par('-i(vdoff0)*1e9') at=20n

* Gate charge per pin
* Each gate current is integrated on 1 pF so that the charge is read with a
* plain find. The 1 GOhm bleed only gives the node a DC path. trim4 drives
* only the MSB driver's 4 um by 0.5 um input, whose charge is not measured.
bq3 0 q3 i={-i(vgon3)}
bq2 0 q2 i={-i(vgon2)}
bq1 0 q1 i={-i(vgon1)}
bq0 0 q0 i={-i(vgon0)}
cq3 q3 0 1p
cq2 q2 0 1p
cq1 q1 0 1p
cq0 q0 0 1p
rq3 q3 0 1g
rq2 q2 0 1g
rq1 q1 0 1g
rq0 q0 0 1g

.meas tran cgate3_ff find par('v(q3)*1e3/vdd_core') at=20n
.meas tran cgate2_ff find par('v(q2)*1e3/vdd_core') at=20n
.meas tran cgate1_ff find par('v(q1)*1e3/vdd_core') at=20n
.meas tran cgate0_ff find par('v(q0)*1e3/vdd_core') at=20n

.end
