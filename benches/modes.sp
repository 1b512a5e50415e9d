Biquad BP and HP responses at codes 0 and 15
* ============================================================================
* modes.sp  BP and HP responses through the capacitor inputs
* ============================================================================

.include circuits/biquad.spice

.param code=0
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}

* ---- Devices under test ----------------------------------------------------
* One filter is driven on in_bp and another on in_hp, so that each keeps its
* unused capacitor input on vss and one AC run gives both responses.
xbp     lp_bp  bp_in 0     bp_out vcm_bp iref_bp b0 b1 b2 b3 vdd 0 biquad
xhp     lp_hp  0     hp_in hp_out vcm_hp iref_hp b0 b1 b2 b3 vdd 0 biquad
Cload_bp bp_out 0    2p
Cload_hp hp_out 0    2p

* ---- Supplies and code -----------------------------------------------------
Vdd        vdd       0        {vdd}
Vrefsupply refsupply 0        {vdd}
Iref_bp    refsupply iref_bp  200n
Iref_hp    refsupply iref_hp  200n
Vb0        b0        0        {bit0}
Vb1        b1        0        {bit1}
Vb2        b2        0        {bit2}
Vb3        b3        0        {bit3}

* ---- Sources ---------------------------------------------------------------
Ebuf_bp    vcmbuf_bp 0         vcm_bp 0 1
Vsig_bp    src_bp    vcmbuf_bp DC 0 AC 1
Rsource_bp src_bp    bp_in     10k
Rhold_bp   vcmbuf_bp lp_bp     10k

Ebuf_hp    vcmbuf_hp 0         vcm_hp 0 1
Vsig_hp    src_hp    vcmbuf_hp DC 0 AC 1
Rsource_hp src_hp    hp_in     10k
Rhold_hp   vcmbuf_hp lp_hp     10k

* ---- Analysis --------------------------------------------------------------
* The BP phase is unwrapped from -90 degrees at 100 Hz, so it reads near -180
* at the peak. The HP gain is read a decade either side of the BP peak.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(bp_out) v(bp_in) v(hp_out) v(hp_in) v(xbp.xloop.rst) v(xhp.xloop.rst)

foreach c 0 15
  alterparam code=$c
  reset
  op
  if v(xbp.xloop.rst) > 0.3
    echo "modes: rst is high at the operating point, which is not the released state"
    quit 1
  end
  if v(xhp.xloop.rst) > 0.3
    echo "modes: rst is high at the operating point, which is not the released state"
    quit 1
  end
  ac dec 200 100 10meg

  let bp = v(bp_out)/v(bp_in)
  let bp_gain = db(bp)
  let bp_phase = 180/pi*cph(bp)
  let hp_gain = db(v(hp_out)/v(hp_in))

  meas ac bp_peak_code{$c}_hz max_at bp_gain
  meas ac bp_gain_code{$c}_db max bp_gain
  let peak = bp_peak_code{$c}_hz
  let above = 10*peak
  let below = peak/10
  meas ac bp_phase_code{$c}_deg find bp_phase at=$&peak
  meas ac hp_high_code{$c}_db find hp_gain at=$&above
  meas ac hp_low_code{$c}_db find hp_gain at=$&below

  let bp_peak_code{$c}_khz = bp_peak_code{$c}_hz/1000
  print bp_peak_code{$c}_khz
end
.endc

.end
