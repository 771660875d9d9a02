* ----------------------------------------------------------------------------
* trim_edges.inc  Trim pins rising with 100 ns edges, for transients
* ----------------------------------------------------------------------------
* The pins rise at 1 us. A source with a PWL is never given a DC value here,
* because ngspice's source stepping takes the PWL's first point regardless.

.include trim_code.inc

vtrim4 drive4 0 pwl(0 0 1u 0 1.1u {vdd_core*bit4})
vtrim3 drive3 0 pwl(0 0 1u 0 1.1u {vdd_core*bit3})
vtrim2 drive2 0 pwl(0 0 1u 0 1.1u {vdd_core*bit2})
vtrim1 drive1 0 pwl(0 0 1u 0 1.1u {vdd_core*bit1})
vtrim0 drive0 0 pwl(0 0 1u 0 1.1u {vdd_core*bit0})
