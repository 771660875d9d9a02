RC low-pass example records for the wrdata reader
* ----------------------------------------------------------------------------
* rc_lowpass.sp  Transient and AC records of a 1 us RC
* ----------------------------------------------------------------------------
V1  in   0  DC 0  AC 1  PULSE(0 1 1u 1n 1n 1 2)
R1  in   out  1k
C1  out  0    1n

.control
set wr_singlescale
set wr_vecnames
tran 50n 8u 0 50n
wrdata wrdata_tran.txt v(out) i(v1)
ac dec 5 1k 10meg
wrdata wrdata_ac.txt v(out) vdb(out) i(v1)
.endc
.end
