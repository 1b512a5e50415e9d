Biquad LP response at codes 0, 8 and 15
* ============================================================================
* lp_ac.sp  LP response, f0 and Q over code
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 AC 1
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* f0 is the -90 degree point of h. Q is |h| there over |h| at 1 kHz, which
* stands for the DC gain and lies a decade below f0 at code 0.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(in_lp) v(xdut.xloop.rst)

foreach c 0 8 15
  alterparam code=$c
  reset
  op
  if v(xdut.xloop.rst) > 0.3
    echo "lp_ac: rst is high at the operating point, which is not the released state"
    quit 1
  end
  ac dec 100 100 10meg

  let h = v(out)/v(in_lp)
  let gain = mag(h)
  let phase = 180/pi*cph(h)
  meas ac f0_code{$c}_hz when phase=-90 cross=1
  let f0 = f0_code{$c}_hz
  meas ac gain_f0_code{$c} find gain at=$&f0
  meas ac gain_ref_code{$c} find gain at=1k

  let f0_code{$c}_khz = f0_code{$c}_hz/1000
  let q_code{$c} = gain_f0_code{$c}/gain_ref_code{$c}
  print f0_code{$c}_khz
  print q_code{$c}
end
.endc

.end
