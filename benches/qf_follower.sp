VDIBA QF-level follower loop gain at codes 0 and 15 and in reset
* ============================================================================
* qf_follower.sp  Phase margin of the QF-level follower
* ============================================================================

.include circuits/vdiba.spice
.include circuits/tune_dac.spice
.include benches/common.spice

.param code=0
.param rst_level=0

* ---- Device under test -----------------------------------------------------
* VDIBA1 with its DAC legs, inputs and z at vcm, w on the w1 load. rst comes
* from the bench, so the follower can be run in reset. The DAC runs every
* leg while rst is high, which code 15 stands for here
xdac    iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst_dac vcm vdd 0 tune_dac
xdut    vp vn z w itail1 ibuf1 ibias1 rst b0 b1 b2 b3 vdd 0 vdiba
Cload   w      0      0.5p
Ez      z      0      vcm 0 1
xidle   itail2 ibuf2 ibias2 vdd 0 idle_legs
Vvp     vp     vcmbuf 0
Vvn     vn     vcmbuf 0
Vrst    rst    0      {rst_level*vdd}

* The operating point search ran out of its 100 iterations at tt and ss_cold,
* code 15, and the transient fallback ended with the DAC's pulse still running

* ---- Injection -------------------------------------------------------------
* An AC current into the follower's input node. The follower's output is its
* own inverting input, so with H = vqf/vqb the loop gain is H / (1 - H)
Iinject 0      xdut.vqb DC 0 AC 1n

* ---- Analysis --------------------------------------------------------------
* At tt, code 15 every search of the operating point fails and ngspice takes
* it from its 1 ms transient, whose end leaves the QF gates some 17 mV off
* their settled level. The follower's margin there read 83.50 deg, and 83.56
* deg from a search started at that state as nodesets, which converged (this
* deck at tt, code 15, run twice outside the repository)
.control
set num_threads=1
save v(xdut.vqb) v(xdut.vqf) v(rst_dac)

* case 16 is code 15 with rst high
foreach case 0 15 16
  if $case = 16
    alterparam code=15
    alterparam rst_level=1
  else
    alterparam code=$case
    alterparam rst_level=0
  end
  reset
  op
  if v(rst_dac) > 0.3
    echo "qf_follower: the DAC's rst is high at the operating point, which is not the released state"
    quit 1
  end

  ac dec 40 10 100meg
  let h = v(xdut.vqf)/v(xdut.vqb)
  let loop = h/(1 - h)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_{$case}_db find vdb(loop) at=10
  meas ac ugf_{$case}_hz when loop_mag=1 fall=1
  meas ac phase_{$case}_deg find loop_phase at=ugf_{$case}_hz
  let pm_{$case}_deg = 180 + phase_{$case}_deg
  let ugf_{$case}_khz = ugf_{$case}_hz/1000
  print gain_{$case}_db ugf_{$case}_khz pm_{$case}_deg
  let pm_now = pm_{$case}_deg
  set pm_{$case} = $&pm_now
end

let qf_follower_pm_deg = min(min($pm_0, $pm_15), $pm_16)
print qf_follower_pm_deg
.endc

.end
