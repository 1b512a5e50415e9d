Biquad LP distortion, 200 mVpp at 5 kHz, code 8
* ============================================================================
* thd.sp  LP output record for THD
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 SIN(0 100m 5k)
Rsource src    in_lp  10k

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* Five periods of settling, then the record from 0.9 ms, of which the post
* step takes the last four whole periods.
* A dead output must void the run before the post step reads it, so the
* crossing 50 mV above the mean is measured and printed.
.control
set num_threads=1
save v(out)
tran 0.2u 1.8m 0.9m 0.2u

meas tran out_mean avg v(out) from=1m to=1.8m
let crest = out_mean + 50m
meas tran out_crest_time when v(out)=$&crest rise=1
print out_crest_time

set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out)
.endc

.end
