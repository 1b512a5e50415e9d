Biquad supply rejection, codes 0 and 15
* ============================================================================
* psrr.sp  Ripple on vdd to out, with the source fixed and riding vcm
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
* Riding: the source sits on vcm through the system's reference buffer Ebuf,
* so a ripple on vcm reaches in_lp as it does in use. Fixed: Ebuf's gain is
* set to zero and Vsig holds in_lp's source at the operating point's vcm, so
* the operating point is the same and only the ripple is taken off the source
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* The ripple is 1 V of AC on Vdd alone. Vrefsupply carries none: it feeds
* only the ideal current source Iref, whose current does not depend on the
* voltage across it, so a ripple there reaches no node of the filter. The
* code and Q pins hold their DC levels, because they drive only the gates of
* the DAC's and buffers' input inverters, at the rails.
*
* Two readings at each code, in dB of the ripple:
*   psrr_out    v(out)/v(vdd), in_lp's source fixed
*   psrr_vcm    (v(out) - v(vcm))/v(vdd), in_lp's source riding vcm
* The second is what an ADC that samples out against vcm sees. To explain
* them, vcm_node is v(vcm)/v(vdd), the ripple on vcm alone. Each code
* writes both readings and vcm's own ripple over frequency to psrr_code<c>.txt
* (vectors fixed, riding and vcm_alone) for the datasheet.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(vcm) v(vdd) v(in_lp) v(xdut.xloop.rst)
set wr_singlescale
set wr_vecnames

foreach c 0 15
  alterparam code=$c
  reset
  alter vdd acmag=1

  * Riding vcm
  alter ebuf gain=1
  alter vsig dc=0
  op
  if v(xdut.xloop.rst) > 0.3
    echo "psrr: rst is high at the operating point, which is not the released state"
    quit 1
  end
  let vcm_op = v(vcm)
  set vcm_level = $&vcm_op
  ac dec 20 100 10meg
  let riding = mag((v(out) - v(vcm))/v(vdd))
  set riding_plot = $curplot

  * Fixed source at the same operating point
  alter ebuf gain=0
  alter vsig dc=$vcm_level
  op
  if v(xdut.xloop.rst) > 0.3
    echo "psrr: rst is high at the operating point, which is not the released state"
    quit 1
  end
  let drift = abs(v(vcm) - $vcm_level)
  if drift > 1e-4
    echo "psrr: the fixed source moved the operating point by $&drift V"
    quit 1
  end
  ac dec 20 100 10meg
  let fixed = mag(v(out)/v(vdd))
  let vcm_alone = mag(v(vcm)/v(vdd))
  let riding = {$riding_plot}.riding

  foreach f 1k 10k 100k 1meg
    meas ac g_out_{$f} find fixed at=$f
    meas ac g_vcm_{$f} find riding at=$f
    meas ac g_node_{$f} find vcm_alone at=$f
  end
  let psrr_out_1k_code{$c}_db = db(g_out_1k)
  let psrr_out_10k_code{$c}_db = db(g_out_10k)
  let psrr_out_100k_code{$c}_db = db(g_out_100k)
  let psrr_out_1meg_code{$c}_db = db(g_out_1meg)
  let psrr_vcm_1k_code{$c}_db = db(g_vcm_1k)
  let psrr_vcm_10k_code{$c}_db = db(g_vcm_10k)
  let psrr_vcm_100k_code{$c}_db = db(g_vcm_100k)
  let psrr_vcm_1meg_code{$c}_db = db(g_vcm_1meg)
  print psrr_out_1k_code{$c}_db psrr_out_10k_code{$c}_db psrr_out_100k_code{$c}_db psrr_out_1meg_code{$c}_db
  print psrr_vcm_1k_code{$c}_db psrr_vcm_10k_code{$c}_db psrr_vcm_100k_code{$c}_db psrr_vcm_1meg_code{$c}_db
  let vcm_node_1k_code{$c}_db = db(g_node_1k)
  let vcm_node_10k_code{$c}_db = db(g_node_10k)
  let vcm_node_100k_code{$c}_db = db(g_node_100k)
  let vcm_node_1meg_code{$c}_db = db(g_node_1meg)
  print vcm_node_1k_code{$c}_db vcm_node_10k_code{$c}_db vcm_node_100k_code{$c}_db vcm_node_1meg_code{$c}_db

  * The row's figure, once a code
  let psrr_vcm_1k_db = psrr_vcm_1k_code{$c}_db
  print psrr_vcm_1k_db
  wrdata psrr_code{$c}.txt fixed riding vcm_alone
end
.endc

.end
