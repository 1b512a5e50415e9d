Biquad BP and HP responses at codes 0 and 15
* ============================================================================
* modes.sp  BP and HP responses through the capacitor inputs
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp  in_bp  in_hp  out  vcm  iref  b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0      2p

* ---- Sources ---------------------------------------------------------------
* The driven capacitor input sees the source through 10 kOhm, and the other
* one is tied to vss, so each run gives one response. in_lp is held at vcm.
.param drive_bp=1
.param rsource=10k
.param ropen=1e15
.param rtie=1m
Vsig_bp    src_bp  vcmbuf  DC 0 AC {drive_bp}
Vsig_hp    src_hp  vcmbuf  DC 0 AC {1-drive_bp}
Rsource_bp src_bp  in_bp   {drive_bp*rsource + (1-drive_bp)*ropen}
Rtie_bp    in_bp   0       {drive_bp*ropen + (1-drive_bp)*rtie}
Rsource_hp src_hp  in_hp   {(1-drive_bp)*rsource + drive_bp*ropen}
Rtie_hp    in_hp   0       {(1-drive_bp)*ropen + drive_bp*rtie}
Rhold      vcmbuf  in_lp   10k

* ---- Analysis --------------------------------------------------------------
* The BP phase is unwrapped from -90 degrees at 100 Hz, so it reads near -180
* at the peak. The HP gain is read a decade either side of the BP peak.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(out) v(in_bp) v(in_hp) v(xdut.xloop.rst)

foreach c 0 15
  alterparam code=$c
  alterparam drive_bp=1
  reset
  op
  if v(xdut.xloop.rst) > 0.3
    echo "modes: rst is high at the operating point, which is not the released state"
    quit 1
  end
  ac dec 200 100 10meg
  let bp = v(out)/v(in_bp)
  let bp_gain = db(bp)
  let bp_phase = 180/pi*cph(bp)
  meas ac bp_peak_code{$c}_hz max_at bp_gain
  meas ac bp_gain_code{$c}_db max bp_gain
  let peak = bp_peak_code{$c}_hz
  let above = 10*peak
  let below = peak/10
  set above_hz = $&above
  set below_hz = $&below
  meas ac bp_phase_code{$c}_deg find bp_phase at=$&peak
  let bp_peak_code{$c}_khz = bp_peak_code{$c}_hz/1000
  print bp_peak_code{$c}_khz

  alterparam drive_bp=0
  reset
  ac dec 200 100 10meg
  let hp_gain = db(v(out)/v(in_hp))
  meas ac hp_high_code{$c}_db find hp_gain at=$above_hz
  meas ac hp_low_code{$c}_db find hp_gain at=$below_hz
end
.endc

.end
