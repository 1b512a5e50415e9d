Biquad start-up from the supply ramp, code 8
* ============================================================================
* startup.sp  Start-up with the gates at 0 V and at vdd
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8
.param vdd_start=0
.param ramp=10u
.param gate_high=0
.param gate_start={vdd*gate_high}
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
* The run starts with uic, so every node is at 0 V but the gates at their
* .ic level. An operating point at t = 0 would instead charge out towards a
* gate held at vdd through the pseudo-resistors.
*
* The settle time runs from the end of the ramp to the last sample at which
* |v(out) - v(in_lp)| is 10 mV or more. A run still outside 10 mV at its end
* reports the run length. A transient that stops before its end ends the
* run with an error and prints no figure.
.control
set num_threads=1
save v(out) v(in_lp)

foreach level 0 1
  alterparam gate_high=$level
  reset
  tran 1u 1.5m 0 1u uic
  let reached = time[length(time)-1]
  if reached < 1.499m
    echo "startup: the transient stopped at $&reached s, before its end"
    quit 1
  end
  let error = abs(v(out) - v(in_lp))
  let outside = (error ge 10m)*(time ge ramp)
  let last_outside = vecmax(outside*time) - ramp
  let unsettled = outside[length(outside)-1]
  let settled_at = (last_outside + abs(last_outside))/2
  let settle = 1e6*(unsettled*1.5m + (1 - unsettled)*settled_at)
  set settle_plot_{$level} = $curplot
end

let settle_zero_us = {$settle_plot_0}.settle
let settle_vdd_us = {$settle_plot_1}.settle
let spread = abs(settle_zero_us - settle_vdd_us)
let settle_us = (settle_zero_us + settle_vdd_us + spread)/2
print settle_zero_us
print settle_vdd_us
print settle_us
.endc

.end
