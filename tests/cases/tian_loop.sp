Tian double-injection check on a two-pole VCCS loop
* ----------------------------------------------------------------------------
* tian_loop.sp  Known return ratio for the Tian formula
* ----------------------------------------------------------------------------
* T(s) = gm1 R1 / (1 + s R1 C1) * gm2 Rn / (1 + s Rn (C2 + Cb)), Rn = R2 || Rb
* With the values below T(0) = 909.09, poles at 15.915 kHz and 11.671 MHz.

* ---- break point ------------------------------------------------------------
Vprobe  a  b  DC 0  AC 1
Iinj    0  a  DC 0  AC 0

* ---- input side loading -----------------------------------------------------
Rb      b  0  10k
Cb      b  0  0.5p

* ---- first stage, inverting -------------------------------------------------
G1      m  0  b  0  1m
R1      m  0  100k
C1      m  0  100p

* ---- second stage, non-inverting --------------------------------------------
G2      0  a  m  0  1m
R2      a  0  100k
C2      a  0  1p

.control
set wr_singlescale
set wr_vecnames

* Run 1 drives the probe, run 2 the current source.
ac dec 10 10 1g
wrdata tian_loop_voltage.txt v(a) i(vprobe)
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 10 1g
wrdata tian_loop_current.txt v(a) i(vprobe)
.endc
.end
