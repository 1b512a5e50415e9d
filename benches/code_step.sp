Biquad code and Q steps during use
* ============================================================================
* code_step.sp  Settle time and glitch after one step of the code or Q pins
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

* ---- Step ------------------------------------------------------------------
* One step a run, chosen by the parameter step (the row sets it):
*   1  code 0 to 15, Q setting 00
*   2  code 15 to 0, Q setting 00
*   3  Q setting (q1 q0) 00 to 11, code 0
*   4  Q setting 11 to 00, code 0
* The Q steps run at code 0, the slowest loop (lowest f0) and the thinnest
* tails of the Q setting, where a step is expected to settle slowest.
.param step=1
.param step_known={(step==1)+(step==2)+(step==3)+(step==4)}
.param code_from={step==2 ? 15 : 0}
.param code_to={step==1 ? 15 : 0}
.param q_from={step==4 ? 3 : 0}
.param q_to={step==3 ? 3 : 0}

* The pins of common.spice sit at vss here (code and qset 0), and a source of
* this bench in series with each pin gives its level: the setting before the
* step at the operating point and until tstep, the setting after it from
* tstep + edge on. The record runs trecord past the step, longer than the
* 100 us of the settle row, so a step that never settles reads the record's
* length and fails the row. The bench's post in signoff/biquad.toml is told
* the step time (--step 10u) and the least record (--min-record 120u): change
* them with tstep and trecord.
.param code=0
.param qset=0
.param tstep=10u
.param edge=10n
.param trecord=150u
.param tstop={tstep+trecord}

.param from0={vdd*(code_from-2*floor(code_from/2))}
.param from1={vdd*(floor(code_from/2)-2*floor(code_from/4))}
.param from2={vdd*(floor(code_from/4)-2*floor(code_from/8))}
.param from3={vdd*floor(code_from/8)}
.param to0={vdd*(code_to-2*floor(code_to/2))}
.param to1={vdd*(floor(code_to/2)-2*floor(code_to/4))}
.param to2={vdd*(floor(code_to/4)-2*floor(code_to/8))}
.param to3={vdd*floor(code_to/8)}
.param qfrom0={vdd*(q_from-2*floor(q_from/2))}
.param qfrom1={vdd*floor(q_from/2)}
.param qto0={vdd*(q_to-2*floor(q_to/2))}
.param qto1={vdd*floor(q_to/2)}

Vs0   sb0  b0  DC {from0}  PWL(0 {from0}  {tstep} {from0}  {tstep+edge} {to0})
Vs1   sb1  b1  DC {from1}  PWL(0 {from1}  {tstep} {from1}  {tstep+edge} {to1})
Vs2   sb2  b2  DC {from2}  PWL(0 {from2}  {tstep} {from2}  {tstep+edge} {to2})
Vs3   sb3  b3  DC {from3}  PWL(0 {from3}  {tstep} {from3}  {tstep+edge} {to3})
Vsq0  sq0  q0  DC {qfrom0} PWL(0 {qfrom0} {tstep} {qfrom0} {tstep+edge} {qto0})
Vsq1  sq1  q1  DC {qfrom1} PWL(0 {qfrom1} {tstep} {qfrom1} {tstep+edge} {qto1})

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref sb0 sb1 sb2 sb3 sq0 sq1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
* in_lp rides vcm through the system's reference buffer (Ebuf of common.spice)
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* The transient starts from the operating point of the setting before the
* step. It writes code_step.txt for measure.settle (the bench's post):
*   err                v(out) - v(in_lp)
*   rst                the power-up pulse, which must stay low
*   g1p g1n g2p g2n    the QF gates of both VDIBAs, which must not move
* The run stops with an error, and prints no figure, for an unknown step, an
* operating point with rst high (ngspice's transient fallback ending inside
* the power-up pulse) or a transient that stops before its end.
.csparam step_c={step}
.csparam step_known_c={step_known}
.csparam tstop_c={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in_lp) v(xdut.xloop.rst)
+ v(xdut.xloop.xv1.gp) v(xdut.xloop.xv1.gn) v(xdut.xloop.xv2.gp) v(xdut.xloop.xv2.gn)

if step_known_c < 1
  echo "code_step: step must be 1, 2, 3 or 4"
  quit 1
end

set step_v = $&step_c
set tstop_v = $&tstop_c
tran 50n $tstop_v 0 100n
let reached = time[length(time)-1]
if reached < 0.999*$tstop_v
  echo "code_step: step $step_v stopped at $&reached s, before its end"
  quit 1
end
if v(xdut.xloop.rst)[0] > 0.3
  echo "code_step: rst is high at the operating point, which is not the released state"
  quit 1
end

let err = v(out) - v(in_lp)
let rst = v(xdut.xloop.rst)
let g1p = v(xdut.xloop.xv1.gp)
let g1n = v(xdut.xloop.xv1.gn)
let g2p = v(xdut.xloop.xv2.gp)
let g2n = v(xdut.xloop.xv2.gn)
wrdata code_step.txt err rst g1p g1n g2p g2n
.endc

.end
