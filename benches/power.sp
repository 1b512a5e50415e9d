Biquad supply power, code 8
* ============================================================================
* power.sp  Supply power with a quiet input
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
