Biquad LP pass and stop gain in transient, code 8
* ============================================================================
* lp_tran.sp  LP gain at 5 kHz and 1 MHz
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
.param pass_amplitude=50m
.param stop_amplitude=0
Vpass   mid    vcmbuf DC 0 SIN(0 {pass_amplitude} 5k)
Vstop   src    mid    DC 0 SIN(0 {stop_amplitude} 1meg)
Rsource src    in_lp  10k

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* Each tone has a run of its own and is found by correlation over whole
* periods after the filter has settled (its time constant is about 4 us at
* code 8). The 1 MHz tone needs 20 ns steps, which over the 5 kHz record ran
* past the 20 minute limit on the extracted netlist, so it gets a short run.
.control
set num_threads=1
save v(out) v(in_lp)

* 5 kHz, one period from 100 to 300 us
tran 200n 300u 0 200n
let f = 5e3
let cosine = cos(2*pi*f*time)
let sine = sin(2*pi*f*time)
let out_cos = v(out)*cosine
let out_sin = v(out)*sine
let in_cos = v(in_lp)*cosine
let in_sin = v(in_lp)*sine
meas tran out_cos_pass integ out_cos from=100u to=300u
meas tran out_sin_pass integ out_sin from=100u to=300u
meas tran in_cos_pass integ in_cos from=100u to=300u
meas tran in_sin_pass integ in_sin from=100u to=300u
let pass_gain_db = db(sqrt(out_cos_pass^2 + out_sin_pass^2)/sqrt(in_cos_pass^2 + in_sin_pass^2))
print pass_gain_db

* 1 MHz, twenty periods from 10 to 30 us
alterparam pass_amplitude=0
alterparam stop_amplitude=50m
reset
tran 20n 30u 0 20n
let f = 1e6
let cosine = cos(2*pi*f*time)
let sine = sin(2*pi*f*time)
let out_cos = v(out)*cosine
let out_sin = v(out)*sine
let in_cos = v(in_lp)*cosine
let in_sin = v(in_lp)*sine
meas tran out_cos_stop integ out_cos from=10u to=30u
meas tran out_sin_stop integ out_sin from=10u to=30u
meas tran in_cos_stop integ in_cos from=10u to=30u
meas tran in_sin_stop integ in_sin from=10u to=30u
let stop_gain_db = db(sqrt(out_cos_stop^2 + out_sin_stop^2)/sqrt(in_cos_stop^2 + in_sin_stop^2))
print stop_gain_db
.endc

.end
