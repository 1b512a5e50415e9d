Biquad LP pass and stop gain in transient, code 8
* ============================================================================
* lp_tran.sp  LP gain at 5 kHz and 1 MHz
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vpass   mid    vcmbuf DC 0 SIN(0 50m 5k)
Vstop   src    mid    DC 0 SIN(0 50m 1meg)
Rsource src    in_lp  10k

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* Each tone is found by correlation from 400 to 800 us, two whole 5 kHz
* periods after two of settling. The window also spans whole 1 MHz periods,
* so the tones do not leak into each other.
.control
set num_threads=1
save v(out) v(in_lp)
tran 20n 800u 0 20n

foreach f 5e3 1e6
  let cosine = cos(2*pi*$f*time)
  let sine = sin(2*pi*$f*time)
  let out_cos = v(out)*cosine
  let out_sin = v(out)*sine
  let in_cos = v(in_lp)*cosine
  let in_sin = v(in_lp)*sine
  meas tran out_cos_{$f} integ out_cos from=400u to=800u
  meas tran out_sin_{$f} integ out_sin from=400u to=800u
  meas tran in_cos_{$f} integ in_cos from=400u to=800u
  meas tran in_sin_{$f} integ in_sin from=400u to=800u
  let out_amplitude = sqrt(out_cos_{$f}^2 + out_sin_{$f}^2)
  let in_amplitude = sqrt(in_cos_{$f}^2 + in_sin_{$f}^2)
  let gain_{$f} = db(out_amplitude/in_amplitude)
end

let pass_gain_db = gain_5e3
let stop_gain_db = gain_1e6
print pass_gain_db
print stop_gain_db
.endc

.end
