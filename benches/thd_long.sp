Biquad LP distortion over 20 ms, 200 mVpp at 5 kHz, code 8
* ============================================================================
* thd_long.sp  LP output record for THD after the QF gates settle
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

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* The pseudo-resistors take milliseconds to settle the QF gates under the
* tone, longer than the thd record. This run lasts 20 ms, and the post step
* takes the last four whole periods of the record.
* gate_drift_mv is the largest move of a QF gate's mean offset from vqf
* between the first whole periods after 1 ms and the last ones, and
* gate_error_mv the largest mean offset at the end.
* A dead output must void the run before the post step reads it, so the
* crossing 50 mV above the mean is measured and printed.
.control
set num_threads=1
save v(out) v(xdut.xloop.xv1.gp) v(xdut.xloop.xv1.gn) v(xdut.xloop.xv1.vqf)
+    v(xdut.xloop.xv2.gp) v(xdut.xloop.xv2.gn) v(xdut.xloop.xv2.vqf)
tran 0.2u 20m 0 0.2u
let reached = time[length(time)-1]
if reached < 19.999m
  echo "thd_long: the transient stopped at $&reached s, before its end"
  quit 1
end

meas tran out_mean avg v(out) from=19.2m to=20m
let crest = out_mean + 50m
meas tran out_crest_time when v(out)=$&crest rise=1 from=19.2m
print out_crest_time

* mean offset of each QF gate early and late
let offset_1p = v(xdut.xloop.xv1.gp) - v(xdut.xloop.xv1.vqf)
let offset_1n = v(xdut.xloop.xv1.gn) - v(xdut.xloop.xv1.vqf)
let offset_2p = v(xdut.xloop.xv2.gp) - v(xdut.xloop.xv2.vqf)
let offset_2n = v(xdut.xloop.xv2.gn) - v(xdut.xloop.xv2.vqf)
meas tran early_1p avg offset_1p from=1m to=1.8m
meas tran early_1n avg offset_1n from=1m to=1.8m
meas tran early_2p avg offset_2p from=1m to=1.8m
meas tran early_2n avg offset_2n from=1m to=1.8m
meas tran late_1p avg offset_1p from=19.2m to=20m
meas tran late_1n avg offset_1n from=19.2m to=20m
meas tran late_2p avg offset_2p from=19.2m to=20m
meas tran late_2n avg offset_2n from=19.2m to=20m
let drift_1 = max(abs(late_1p - early_1p), abs(late_1n - early_1n))
let drift_2 = max(abs(late_2p - early_2p), abs(late_2n - early_2n))
let gate_drift_mv = 1000*max(drift_1, drift_2)
let error_1 = max(abs(late_1p), abs(late_1n))
let error_2 = max(abs(late_2p), abs(late_2n))
let gate_error_mv = 1000*max(error_1, error_2)
print gate_drift_mv gate_error_mv

set wr_singlescale
set wr_vecnames
wrdata thd_long.txt v(out)
.endc

.end
