Biquad start-up with a 5 kHz tone, code 0
* ============================================================================
* startup_signal.sp  DC error after start-up under signal
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0
.param vdd_start=0
.param ramp=10u
.param gate_start=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 SIN(0 100m 5k)
Rsource src    in_lp  10k

* ---- Quasi-floating gates at start -----------------------------------------
.ic v(xdut.xloop.xv1.gp)={gate_start} v(xdut.xloop.xv1.gn)={gate_start}
.ic v(xdut.xloop.xv2.gp)={gate_start} v(xdut.xloop.xv2.gn)={gate_start}

* First-order gear: the regenerative edges of the power-up pulse stopped
* second-order gear for a too small timestep at tt, ss and ff (1.5 ms runs
* at codes 8, both gate starts, default and tightened tolerances)
.options method=gear reltol=1e-4 maxord=1

* ---- Analysis --------------------------------------------------------------
* Mean error over four whole periods from 1.2 ms
.control
set num_threads=1
save v(out) v(in_lp)
tran 1u 2m 0 1u uic
let reached = time[length(time)-1]
if reached < 1.999m
  echo "startup_signal: the transient stopped at $&reached s, before its end"
  quit 1
end
let error = v(out) - v(in_lp)
meas tran error_mean avg error from=1.2m to=2m
let start_offset_mv = 1000*error_mean
print start_offset_mv
.endc

.end
