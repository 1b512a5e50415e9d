VDIBA quasi-floating-gate corner, DC error and pseudo-resistor symmetry at codes 0 and 15
* ============================================================================
* qfg.sp  QF-gate corner, DC error and pseudo-resistor symmetry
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
xdac    iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac
xdut    w in z w itail2 ibuf2 ibias2 rst b0 b1 b2 b3 vdd 0 vdiba
xcap    0 0 z 0 0 capbank
Cload   w      0      2p
xidle   itail1 ibuf1 ibias1 vdd 0 idle_legs

* ---- Source ----------------------------------------------------------------
Vsig       src       vcmbuf DC 0 AC 1
Rsource    src       in    10k

* ---- Pseudo-resistor probe -------------------------------------------------
* A copy of the pseudo-resistor on the DUT's own bias lines, with one end on
* a buffered copy of vqf and the other end stepped through Vprobe. The copy
* keeps the probe current out of the QF gates and off vqf
Eqf        probe_b   0     xdut.vqf 0 1
Vprobe     probe_a   probe_b DC 0
xprobe     probe_a   probe_b xdut.vprp ibias2 vdd 0 vdiba_pr

* The operating point search can run out of its 100 iterations

* ---- Analysis --------------------------------------------------------------
* Each QF gate sees its input through a high-pass. The corner is where the
* coupling falls 3 dB below its value at 10 kHz. The DC error is the gate's
* offset from the level that its pseudo-resistor holds it to (vqf).
* pr_ratio is the larger over the smaller current magnitude at +100 and
* -100 mV across the pseudo-resistor. pr_margin is the smaller of those two
* currents over the current that the pseudo-resistor carries at the gate's DC
* error, which is the QF node's leakage.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(in) v(w) v(xdut.gp) v(xdut.gn) v(xdut.vqf) v(rst) i(vprobe)

foreach c 0 15
  alterparam code=$c
  reset

  * operating point and gate error
  alter vprobe dc = 0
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
  let gate_p = error_p/1000
  let gate_n = error_n/1000
  set gate_p = $&gate_p
  set gate_n = $&gate_n

  * leakage: the probe's current at each gate's error
  alter vprobe dc = $gate_p
  op
  let leak_p = 1e12*abs(i(vprobe))
  set leak_p = $&leak_p
  alter vprobe dc = $gate_n
  op
  let leak_n = 1e12*abs(i(vprobe))
  let leak_code{$c}_pa = max($leak_p, leak_n)
  print leak_code{$c}_pa
  let leak_now = leak_code{$c}_pa
  set leak{$c} = $&leak_now

  * pseudo-resistor at -100, 0 and +100 mV
  dc vprobe -0.1 0.1 0.1
  let minus = abs(i(vprobe)[0])
  let plus = abs(i(vprobe)[2])
  if min(minus, plus) <= 0
    echo "qfg: the pseudo-resistor probe carries no current"
    quit 1
  end
  let ratio_code{$c} = max(plus, minus)/min(plus, minus)
  let current_code{$c}_pa = 1e12*min(plus, minus)
  print ratio_code{$c} current_code{$c}_pa
  let ratio_now = ratio_code{$c}
  set ratio{$c} = $&ratio_now
  let current_now = current_code{$c}_pa
  set current{$c} = $&current_now

  * input corner
  alter vprobe dc = 0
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
let pr_ratio = max($ratio0, $ratio15)
let pr_margin = min($current0, $current15)/max($leak0, $leak15)
print lf_corner_hz qfg_error_mv pr_ratio pr_margin
.endc

.end
