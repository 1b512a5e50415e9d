Biquad LP output offset, code 8
* ============================================================================
* offset.sp  LP output offset at the operating point
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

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
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(in_lp) v(xdut.xloop.rst)
op
if v(xdut.xloop.rst) > 0.3
  echo "offset: rst is high at the operating point, which is not the released state"
  quit 1
end
let offset_mv = 1000*(v(out) - v(in_lp))
print offset_mv
.endc

.end
