Biquad LP output noise, code 8
* ============================================================================
* noise.sp  Integrated LP output noise, 100 Hz to 200 kHz
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 AC 1
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* The deck has no save line, because a save list leaves the noise analysis
* with no data. Keep the default Sparse solver, because KLU breaks .noise.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
op
if v(xdut.xloop.rst) > 0.3
  echo "noise: rst is high at the operating point, which is not the released state"
  quit 1
end
noise v(out) Vsig dec 20 100 200k
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc

.end
