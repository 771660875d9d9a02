* ----------------------------------------------------------------------------
* trim_edges.inc  Trim pins loaded after the 1.2 V domain, for transients
* ----------------------------------------------------------------------------
* The pins are outputs of the 1.2 V domain, whose LDO starts from VREF: they
* stay low until that domain is up and has loaded its trim register at t_code,
* 40 us (30 us after a 10 us ramp) unless the deck sets another time, and then
* take the code's levels in 100 ns. Every pin is low at mid code. A source with
* a PWL is never given a DC value here, because ngspice's source stepping takes
* the PWL's first point regardless.

.include trim_code.inc

.param t_code = 40u

vtrim4 drive4 0 pwl(0 0 {t_code} 0 {t_code + 0.1u} {vdd_core*pin4})
vtrim3 drive3 0 pwl(0 0 {t_code} 0 {t_code + 0.1u} {vdd_core*pin3})
vtrim2 drive2 0 pwl(0 0 {t_code} 0 {t_code + 0.1u} {vdd_core*pin2})
vtrim1 drive1 0 pwl(0 0 {t_code} 0 {t_code + 0.1u} {vdd_core*pin1})
vtrim0 drive0 0 pwl(0 0 {t_code} 0 {t_code + 0.1u} {vdd_core*pin0})
