Biquad LP recovery from an input held at a rail, code 8
* ============================================================================
* overload.sp  LP error after in_lp is held at vss or vdd for 0.5 ms
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8
* The rail that the source is taken to: 0 for vss, 1 for vdd
.param rail=0
* Record from the release, the error's sample is 1 ms into it
.param record=1m
.csparam record={record}

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
* The source sits at vcm, moves to the rail over 1 us at 100 us, stays there
* until 600 us and is back at vcm at 601 us, the release. It drives in_lp
* through 10 kOhm, so VDIBA1's QF gate gn, coupled to in_lp through 15 pF,
* falls below vss or rises towards vdd by the full step
Vmove   move   0      DC 0 PWL(0 0 100u 0 101u 1 600u 1 601u 0)
Bsig    src    0      V = v(vcmbuf)*(1 - v(move)) + {rail*vdd}*v(move)
Rsource src    in_lp  10k

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* The run starts from the operating point, in the released state. The error
* is out - in_lp 1 ms after the release (start_error_mv is the same at 90 us,
* before the step). gate_shift_mv is how far VDIBA1's QF gate gn then sits
* from its own level at 90 us, which is the charge that the excursion left
* on it, and gp_shift_mv the same for gp, which follows out through its
* coupling capacitor. A record longer than 1 ms adds the error and the shift
* of gn 5 and 10 ms after the release where it reaches them. A transient
* that stops before its end ends the run with an error and prints no figure.
.control
set num_threads=1
save v(out) v(in_lp) v(xdut.xloop.xv1.gn) v(xdut.xloop.xv1.gp)
let t_end = 601u + record + 50u
tran 1u $&t_end 0 1u
let reached = time[length(time)-1]
if reached < t_end - 1n
  echo "overload: the transient stopped at $&reached s, before its end"
  quit 1
end
let error = v(out) - v(in_lp)
meas tran error_start find error at=90u
meas tran error_1ms find error at=1.601m
meas tran gate_start find v(xdut.xloop.xv1.gn) at=90u
meas tran gate_1ms find v(xdut.xloop.xv1.gn) at=1.601m
meas tran gp_start find v(xdut.xloop.xv1.gp) at=90u
meas tran gp_1ms find v(xdut.xloop.xv1.gp) at=1.601m
let start_error_mv = 1000*error_start
let recovery_error_mv = 1000*error_1ms
let gate_shift_mv = 1000*(gate_1ms - gate_start)
let gp_shift_mv = 1000*(gp_1ms - gp_start)
print start_error_mv recovery_error_mv gate_shift_mv gp_shift_mv
if record ge 5m
  meas tran error_5ms find error at=5.601m
  meas tran gate_5ms find v(xdut.xloop.xv1.gn) at=5.601m
  let error_5ms_mv = 1000*error_5ms
  let gate_shift_5ms_mv = 1000*(gate_5ms - gate_start)
  print error_5ms_mv gate_shift_5ms_mv
end
if record ge 10m
  meas tran error_10ms find error at=10.601m
  meas tran gate_10ms find v(xdut.xloop.xv1.gn) at=10.601m
  let error_10ms_mv = 1000*error_10ms
  let gate_shift_10ms_mv = 1000*(gate_10ms - gate_start)
  print error_10ms_mv gate_shift_10ms_mv
end
.endc

.end
