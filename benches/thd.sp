Biquad LP distortion, 200 mVpp at 5 kHz, code 8
* ============================================================================
* thd.sp  LP output record for THD
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 SIN(0 100m 5k)
Rsource src    in_lp  10k

* Thermal voltage at the run's temperature
But     ut     0      V=8.617333e-5*(temper+273.15)

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* Five periods of settling, then the record from 0.9 ms, of which the post
* step takes the last four whole periods.
* A dead output must void the run before the post step reads it, so the
* crossing 50 mV above the mean is measured and printed.
* The input devices' least source-drain voltage and the mirror inputs' least
* drain-source voltage are taken over the whole record, in both VDIBAs.
.control
set num_threads=1
save v(out) v(ut) v(xdut.xloop.rst)
save v(xdut.xloop.xv1.sa) v(xdut.xloop.xv1.sb) v(xdut.xloop.xv1.da) v(xdut.xloop.xv1.db)
save v(xdut.xloop.xv2.sa) v(xdut.xloop.xv2.sb) v(xdut.xloop.xv2.da) v(xdut.xloop.xv2.db)
tran 0.2u 1.8m 0.9m 0.2u

meas tran rst_end find v(xdut.xloop.rst) at=1.8m
if rst_end > 0.3
  echo "thd: rst is still high at the end of the record"
  quit 1
end

meas tran out_mean avg v(out) from=1m to=1.8m
let crest = out_mean + 50m
meas tran out_crest_time when v(out)=$&crest rise=1
print out_crest_time

* Headroom of the pair and the mirror inputs
let vsd_a1 = v(xdut.xloop.xv1.sa) - v(xdut.xloop.xv1.da)
let vsd_b1 = v(xdut.xloop.xv1.sb) - v(xdut.xloop.xv1.db)
let vsd_a2 = v(xdut.xloop.xv2.sa) - v(xdut.xloop.xv2.da)
let vsd_b2 = v(xdut.xloop.xv2.sb) - v(xdut.xloop.xv2.db)
meas tran vsd_a1_min min vsd_a1
meas tran vsd_b1_min min vsd_b1
meas tran vsd_a2_min min vsd_a2
meas tran vsd_b2_min min vsd_b2
meas tran da1_min min v(xdut.xloop.xv1.da)
meas tran db1_min min v(xdut.xloop.xv1.db)
meas tran da2_min min v(xdut.xloop.xv2.da)
meas tran db2_min min v(xdut.xloop.xv2.db)
meas tran ut_run avg v(ut)
let vsd_least = min(min(vsd_a1_min, vsd_b1_min), min(vsd_a2_min, vsd_b2_min))
let vds_least = min(min(da1_min, db1_min), min(da2_min, db2_min))
let vsd_min_mv = 1000*vsd_least
let vsd_min_ut = vsd_least/ut_run
let vds_diode_min_mv = 1000*vds_least
let vds_diode_min_ut = vds_least/ut_run
print vsd_min_mv vsd_min_ut vds_diode_min_mv vds_diode_min_ut

set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out)
.endc

.end
