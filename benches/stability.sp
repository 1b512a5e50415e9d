Biquad loop gain by double injection at out, codes 0 and 15, Q settings 00 and 11
* ============================================================================
* stability.sp  Filter loop gain by double injection
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0
.param vinj=1
.param iinj=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 outw out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad_loop
Cload   out    0          2p

* ---- Injection -------------------------------------------------------------
* Vinj closes the loop from the buffer output (outw) to the loop input (out).
Vinj    out    outw  DC 0 AC {vinj}
Iinj    0      out   DC 0 AC {iinj}

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* Each file holds the frequency, then tv and ti as real and imaginary pairs:
*   tv = -v(outw)/v(out)                        Vinj on, Iinj off
*   ti = -i_y/i_x = i(Vinj)/(1 - i(Vinj))       Iinj on, Vinj off
* where i_x = 1 - i(Vinj) is the injected current that enters the loop input
* on out and i_y = -i(Vinj) is the current that leaves the buffer at outw.
* The loop gain is T = (tv*ti - 1)/(tv + ti + 2).
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(outw) i(Vinj) v(xdut.rst)
set wr_singlescale
set wr_vecnames

* The default setting, then q1 q0 = 11, whose Q of 1.3 leaves the least margin
foreach s 0 3
  if $s = 0
    set tag = code
  else
    set tag = q11_code
  end
  foreach c 0 15
    alterparam qset=$s
    alterparam code=$c
    alterparam vinj=1
    alterparam iinj=0
    reset
    op
    if v(xdut.rst) > 0.3
      echo "stability: rst is high at the operating point, which is not the released state"
      quit 1
    end
    ac dec 50 10 100meg
    let tv = -v(outw)/v(out)
    set voltage_plot = $curplot

    alterparam vinj=0
    alterparam iinj=1
    reset
    op
    if v(xdut.rst) > 0.3
      echo "stability: rst is high at the operating point, which is not the released state"
      quit 1
    end
    ac dec 50 10 100meg
    let ti = i(Vinj)/(1 - i(Vinj))
    let tv = {$voltage_plot}.tv
    wrdata stability_{$tag}{$c}.txt tv ti
  end
end
.endc

.end
