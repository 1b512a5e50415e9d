RC low-pass wrdata tables for the reader tests
* ==============================================================================
* rc_wrdata.sp
* Writes rc_ac.txt and rc_tran.txt in this folder
* ==============================================================================
* Run from this folder with ngspice -b rc_wrdata.sp. The corner is 1 kHz
* (1 kOhm, 159.155 nF) and the sine is 0.5 V at 1 kHz.

vin   in   0  dc 0 ac 1 sin(0 0.5 1k)
r1    in   out  1k
c1    out  0    159.155n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 5 10 100k
let h = v(out)/v(in)
wrdata rc_ac.txt h v(out)

tran 5u 3m
wrdata rc_tran.txt v(out) v(in)
.endc
.end
