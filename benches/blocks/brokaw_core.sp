brokaw_core collector balance at the datasheet target
* ----------------------------------------------------------------------------
* brokaw_core.sp  Collector current ratio of the core at the target
* ----------------------------------------------------------------------------
* The base node is held at the target, so the two collector currents are equal
* only where the core's own balance point lies on the target.

.include ../../circuits/target.spice
.include ../../circuits/brokaw_core.spice

* ---- Base node ----------------------------------------------------------------
vbase base 0 dc {vref_target} pwl(0 0 10u {vref_target})
rbase base vref 100

* ---- Collectors ----------------------------------------------------------------
* The mirror's cascodes hold both collectors about 0.2 V above the base. The
* 1 kOhm feeds drop about 5 mV and serve as the current sense.
vcollector collector 0 dc {vref_target + 0.2} pwl(0 0 10u {vref_target + 0.2})
rc1 collector c1 1k
rc2 collector c2 1k

* ---- Trim at mid code 16 -----------------------------------------------------------
* g5 is tied to g4, so the 16-unit segment is shorted and the others are in series.
xdut c1 c2 vref g4 g4 g3 g2 g1 0 brokaw_core

* ---- Settled currents ----------------------------------------------------------------
* The extracted units carry the kit's self-heating, and Newton's method fails on
* them at typical and fast_hot, so the run starts from rest and settles by 60 us.
.save v(collector) v(c1) v(c2) v(xdut.e1) v(xdut.e)
.tran 0.5u 60u 0 0.5u uic

.meas tran i1_ua find par('(v(collector) - v(c1))*1e3') at=60u
.meas tran i2_ua find par('(v(collector) - v(c2))*1e3') at=60u
.meas tran ratio param='i1_ua/i2_ua'
.meas tran dvbe_mv find par('(v(xdut.e1) - v(xdut.e))*1e3') at=60u

.end
