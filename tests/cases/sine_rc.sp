sine into rc low-pass
* ----------------------------------------------------------------------------
* sine_rc.sp    known sine for the raw-file reader
* ----------------------------------------------------------------------------

V1 in 0 dc 0 sin(0 10m 1.575g)
R1 in out 50
C1 out 0 1p
.tran 20p 2n
.control
set filetype=ascii
run
write sine_rc.raw v(in) v(out)
.endc
.end
