* ============================================================================
* common.spice  Supplies, reference current and code pins of the benches
* ============================================================================
* A bench sets its own code, and a start-up bench its vdd_start and ramp,
* after this include, because the last definition of a parameter wins.

* ----------------------------------------------------------------------------
* Code, Q setting and supply ramp
* ----------------------------------------------------------------------------
.param code=8
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}
* The Q pins, q1 q0 read as a number, sit at vss (setting 0, the default)
* unless a bench sets qset
.param qset=0
.param qbit0={vdd*(qset-2*floor(qset/2))}
.param qbit1={vdd*floor(qset/2)}
.param vdd_start={vdd}
.param ramp=10u

* ----------------------------------------------------------------------------
* Supplies, reference, code and Q pins
* ----------------------------------------------------------------------------
* The DC value serves .op, .dc, .ac and .noise; a transient follows the PWL,
* which stays flat unless vdd_start is lowered
Vdd        vdd       0     DC {vdd}  PWL(0 {vdd_start} {ramp} {vdd})
Vrefsupply refsupply 0     DC {vdd}  PWL(0 {vdd_start} {ramp} {vdd})
Iref       refsupply iref  200n
Vb0        b0        0     DC {bit0} PWL(0 {bit0*vdd_start/vdd} 10n {bit0})
Vb1        b1        0     DC {bit1} PWL(0 {bit1*vdd_start/vdd} 10n {bit1})
Vb2        b2        0     DC {bit2} PWL(0 {bit2*vdd_start/vdd} 10n {bit2})
Vb3        b3        0     DC {bit3} PWL(0 {bit3*vdd_start/vdd} 10n {bit3})
Vq0        q0        0     DC {qbit0} PWL(0 {qbit0*vdd_start/vdd} 10n {qbit0})
Vq1        q1        0     DC {qbit1} PWL(0 {qbit1*vdd_start/vdd} 10n {qbit1})

* System reference buffer, so the signal source does not load the vcm pin
Ebuf       vcmbuf    0     vcm 0 1

* ----------------------------------------------------------------------------
* Idle DAC legs
* ----------------------------------------------------------------------------
* A bench of one VDIBA lands the other VDIBA's legs on diodes like its inputs
.subckt idle_legs itail ibuf ibias vdd vss
XTD   itail itail vdd   vdd  sg13_lv_pmos w=2u l=8u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBF   ibuf  ibuf  vss   vss  sg13_lv_nmos w=2u l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBD   ibias ibias vss   vss  sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends idle_legs
