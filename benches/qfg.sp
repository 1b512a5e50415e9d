VDIBA quasi-floating-gate corner and DC error at codes 0 and 15
* ============================================================================
* qfg.sp  QF-gate low-frequency corner and DC error
* ============================================================================

.include circuits/vdiba.spice
.include circuits/capbank.spice
.include circuits/tune_dac.spice
.include benches/common.spice

.param code=0

* ---- Device under test -----------------------------------------------------
* VDIBA2 as the damped integrator of the filter, with Cf2 of the array on z
* and the output fed back to vp, so every node sits at its loop level. The
* input comes from vcm through 10 kOhm
xdac    iref b0 b1 b2 b3 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac
xdut    w in z w itail2 ibuf2 ibias2 rst b0 b1 b2 b3 vdd 0 vdiba
xcap    0 0 z 0 0 capbank
Cload   w      0      2p
xidle   itail1 ibuf1 ibias1 vdd 0 idle_legs

* ---- Source ----------------------------------------------------------------
Vsig       src       vcmbuf DC 0 AC 1
Rsource    src       in    10k

* ---- Analysis --------------------------------------------------------------
* Each QF gate sees its input through a high-pass. The corner is where the
* coupling falls 3 dB below its value at 10 kHz. The DC error is the gate's
* offset from the level that its pseudo-resistor holds it to (vqf).
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(in) v(w) v(xdut.gp) v(xdut.gn) v(xdut.vqf) v(rst)

foreach c 0 15
  alterparam code=$c
  reset
  op
  if v(rst) > 0.3
    echo "qfg: rst is high at the operating point, which is not the released state"
    quit 1
  end
  let error_p = 1000*(v(xdut.gp) - v(xdut.vqf))
  let error_n = 1000*(v(xdut.gn) - v(xdut.vqf))
  print error_p error_n
  let error_code{$c}_mv = max(abs(error_p), abs(error_n))
  print error_code{$c}_mv
  let error_now = error_code{$c}_mv
  set error{$c} = $&error_now

  ac dec 50 0.01 1meg
  let coupling_n = mag(v(xdut.gn)/v(in))
  let coupling_p = mag(v(xdut.gp)/v(w))
  meas ac kn_code{$c} find coupling_n at=10k
  meas ac kp_code{$c} find coupling_p at=10k
  let limit_n = kn_code{$c}/sqrt(2)
  let limit_p = kp_code{$c}/sqrt(2)
  meas ac fn_code{$c} when coupling_n=$&limit_n rise=1
  meas ac fp_code{$c} when coupling_p=$&limit_p rise=1
  let corner_code{$c}_hz = max(fn_code{$c}, fp_code{$c})
  print corner_code{$c}_hz
  let corner_now = corner_code{$c}_hz
  set corner{$c} = $&corner_now
end

let lf_corner_hz = max($corner0, $corner15)
let qfg_error_mv = max($error0, $error15)
print lf_corner_hz qfg_error_mv
.endc

.end
