Biquad supply power, code 8
* ============================================================================
* power.sp  Supply power with a quiet input
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=8

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

.options method=gear reltol=1e-4

* ---- Analysis --------------------------------------------------------------
* Iref hangs from its own supply, so the reference current is not counted.
.control
set num_threads=1
save v(vdd) i(Vdd)
tran 1u 2m 0 1u
let supply_power = -v(vdd)*i(Vdd)
meas tran power_avg avg supply_power from=1.5m to=2m
let supply_uw = power_avg*1e6
print supply_uw
.endc

.end
