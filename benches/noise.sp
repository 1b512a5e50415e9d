Biquad LP output noise, code 8
* ============================================================================
* noise.sp  Integrated LP output noise, 100 Hz to 200 kHz
* ============================================================================

.include circuits/biquad.spice

.param code=8
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 vdd 0 biquad
Cload   out    0          2p

* ---- Supplies and code -----------------------------------------------------
Vdd        vdd       0     {vdd}
Vrefsupply refsupply 0     {vdd}
Iref       refsupply iref  200n
Vb0        b0        0     {bit0}
Vb1        b1        0     {bit1}
Vb2        b2        0     {bit2}
Vb3        b3        0     {bit3}

* ---- Source ----------------------------------------------------------------
Ebuf    vcmbuf 0      vcm 0 1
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
