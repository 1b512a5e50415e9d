Biquad LP output offset
* ============================================================================
* offset.sp  LP output offset at the operating point
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

* Code 8 unless a row gives its own (measure/settled_op.py states it again)
.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* Start the search from the released pulse timer. With the power-up pulse
* latched on, the QF gates are tied to their bias and the search can settle
* there, which is a state that the filter leaves within 100 us of power-up
.nodeset v(xdut.xloop.xdac.timer)={vdd}

* ---- Analysis --------------------------------------------------------------
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running, or with the QF gates still moving on their
* pseudo-resistors. The bench runs under measure/settled_op.py, which reruns
* the deck from the state written below where the log shows the fallback.
* Settled, each QF gate sits within a few mV of vqf, the pseudo-resistors'
* drop under the gate leakage; the 1 ms fallback left them 17 to 25 mV above
* it. A run that ends elsewhere stops with an error, so no figure comes from
* a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(in_lp) v(xdut.xloop.rst)
save v(xdut.xloop.xv1.gp) v(xdut.xloop.xv1.gn) v(xdut.xloop.xv1.vqf)
save v(xdut.xloop.xv2.gp) v(xdut.xloop.xv2.gn) v(xdut.xloop.xv2.vqf)
op
wrnodev state.ns
if v(xdut.xloop.rst) > 0.3
  echo "offset: rst is high at the operating point, which is not the released state"
  quit 1
end
let qf1 = max(abs(v(xdut.xloop.xv1.gp) - v(xdut.xloop.xv1.vqf)), abs(v(xdut.xloop.xv1.gn) - v(xdut.xloop.xv1.vqf)))
let qf2 = max(abs(v(xdut.xloop.xv2.gp) - v(xdut.xloop.xv2.vqf)), abs(v(xdut.xloop.xv2.gn) - v(xdut.xloop.xv2.vqf)))
let qf_gate_mv = 1000*max(qf1, qf2)
print qf_gate_mv
if qf_gate_mv > 8
  echo "offset: a QF gate is more than 8 mV off vqf, so the operating point is not settled"
  quit 1
end
let offset_mv = 1000*(v(out) - v(in_lp))
print offset_mv
.endc

.end
