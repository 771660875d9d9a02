* ----------------------------------------------------------------------------
* trim_code.inc  Trim code and the pins' levels and source impedance
* ----------------------------------------------------------------------------
* Each pin is a logic output of the 1.2 V domain with about 1 kOhm of source
* impedance. A deck sets code (0 to 31, mid code 16) after including this file.
* The pins carry the code less mid code in two's complement, so pin4 is the
* inverse of the code's top bit and every pin is low at mid code.

.param code = 16
.param pin4 = {1 - floor(code/16)}
.param pin3 = {floor(code/8) - 2*floor(code/16)}
.param pin2 = {floor(code/4) - 2*floor(code/8)}
.param pin1 = {floor(code/2) - 2*floor(code/4)}
.param pin0 = {code - 2*floor(code/2)}

rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
