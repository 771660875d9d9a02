* ----------------------------------------------------------------------------
* trim_code.inc  Trim code bits and the pins' source impedance
* ----------------------------------------------------------------------------
* Each pin is a logic output of the 1.2 V domain with about 1 kOhm of source
* impedance. A deck sets code after including this file.

.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
