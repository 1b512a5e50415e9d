VDIBA bulk junction current at vcm +- 150 mV, codes 0 and 15
* ============================================================================
* bulk.sp  Driven-bulk junction current against the tail
* ============================================================================

.include circuits/vdiba.spice
.include circuits/tune_dac.spice
.include benches/common.spice

.param code=0
.param dp=0.15
.param dn=0.15

* ---- Device under test -----------------------------------------------------
* VDIBA1 with its DAC legs. Both inputs are forced to a corner of the input
* range, z is held at vcm, and w drives the next stage's load. The ammeter
* in the tail leg reads the DAC current that the VDIBA multiplies by four.
xdac    iref b0 b1 b2 b3 q0 q1 itail1_dac itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac
Vtail   itail1_dac itail1 0
xdut    vp vn z w itail1 ibuf1 ibias1 rst b0 b1 b2 b3 vdd 0 vdiba
Cload   w      0      0.5p
Ez      z      0      vcm 0 1
xidle   itail2 ibuf2 ibias2 vdd 0 idle_legs

* ---- Inputs ----------------------------------------------------------------
Vvp        vp        vcmbuf {dp}
Vvn        vn        vcmbuf {dn}

* ---- Analysis --------------------------------------------------------------
* The input pins take no DC but the n-well currents of the pair and its
* degeneration devices, so each pin's current is the bulk junction current.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
set worst = 0

foreach c 0 15
  foreach p 0.15 -0.15
    foreach n 0.15 -0.15
      alterparam code=$c
      alterparam dp=$p
      alterparam dn=$n
      reset
      op
      if v(rst) > 0.3
        echo "bulk: rst is high at the operating point, which is not the released state"
        quit 1
      end
      let tail = 4*abs(i(Vtail))
      let junction = max(abs(i(Vvp)), abs(i(Vvn)))
      let pct = 100*junction/tail
      echo "code $c vp $p vn $n: tail $&tail A, junction $&junction A, $&pct %"
      if pct > $worst
        set worst = $&pct
      end
    end
  end
end

let junction_pct = $worst
print junction_pct
.endc

.end
