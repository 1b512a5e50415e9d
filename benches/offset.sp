Biquad LP output offset, code 8
* ============================================================================
* offset.sp  LP output offset at the operating point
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
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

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
