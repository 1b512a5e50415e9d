Biquad start-up from a 10 ms supply ramp, code 0
* ============================================================================
* startup_slow.sp  Start-up from a slow supply ramp
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0
.param vdd_start=0
.param ramp=10m
.param gate_start=0
.csparam ramp={ramp}

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* ---- Quasi-floating gates at start -----------------------------------------
.ic v(xdut.xloop.xv1.gp)={gate_start} v(xdut.xloop.xv1.gn)={gate_start}
.ic v(xdut.xloop.xv2.gp)={gate_start} v(xdut.xloop.xv2.gn)={gate_start}

* First-order gear: the regenerative edges of the power-up pulse stopped
* second-order gear for a too small timestep at tt, ss and ff (1.5 ms runs
* at codes 8, both gate starts, default and tightened tolerances)
.options method=gear reltol=1e-4 maxord=1

* ---- Analysis --------------------------------------------------------------
* The settle time runs from the end of the ramp to the last sample at which
* |v(out) - v(in_lp)| is 10 mV or more. A run still outside 10 mV at its end
* reports the run length. The run also prints the supply level and time at
* which rst released the QF gates. A transient that stops before its end ends the
* run with an error and prints no figure.
.control
set num_threads=1
save v(out) v(in_lp) v(vdd) v(xdut.xloop.rst)
tran 2u 11.5m 0 2u uic
let reached = time[length(time)-1]
if reached < 11.499m
  echo "startup_slow: the transient stopped at $&reached s, before its end"
  quit 1
end
let error = abs(v(out) - v(in_lp))
let outside = (error ge 10m)*(time ge ramp)
let last_outside = vecmax(outside*time) - ramp
let unsettled = outside[length(outside)-1]
let settled_at = (last_outside + abs(last_outside))/2
let settle_slow_us = 1e6*(unsettled*11.5m + (1 - unsettled)*settled_at)
print settle_slow_us
* Supply level at the release of the QF gates: rst falls once the bias is
* valid, not at a fixed time after the reference appears
meas tran release_vdd_v find v(vdd) when v(xdut.xloop.rst)=0.3 fall=last
meas tran release_ms when v(xdut.xloop.rst)=0.3 fall=last
let release_time_ms = 1000*release_ms
print release_time_ms
.endc

.end
