Biquad LP response at the four Q settings, codes 0 and 15
* ============================================================================
* qmodes.sp  f0 and Q at each Q setting
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0
.param qset=0

* ---- Device under test -----------------------------------------------------
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0          2p

* ---- Source ----------------------------------------------------------------
Vsig    src    vcmbuf DC 0 AC 1
Rsource src    in_lp  10k

* ---- Analysis --------------------------------------------------------------
* f0 and Q as lp_ac reads them. The default setting runs first, and each
* other setting is given against its f0 at the same code. Settings are named
* by q1 q0: 00 Butterworth, 01 Bessel, 10 and 11 Chebyshev of 1 and 3 dB.
.control
set num_threads=1
save v(out) v(in_lp) v(xdut.xloop.rst)

foreach s 0 1 2 3
  * pins q1 q0 and the nominal Q of the setting
  if $s = 0
    set pins = q00
    set nominal = 0.7071
  end
  if $s = 1
    set pins = q01
    set nominal = 0.5774
  end
  if $s = 2
    set pins = q10
    set nominal = 0.9565
  end
  if $s = 3
    set pins = q11
    set nominal = 1.3049
  end

  foreach c 0 15
    alterparam qset=$s
    alterparam code=$c
    reset
    op
    if v(xdut.xloop.rst) > 0.3
      echo "qmodes: rst is high at the operating point, which is not the released state"
      quit 1
    end
    ac dec 100 100 10meg

    let h = v(out)/v(in_lp)
    let gain = mag(h)
    let phase = 180/pi*cph(h)
    meas ac f0_hz when phase=-90 cross=1
    let f0_now = f0_hz
    meas ac gain_f0 find gain at=$&f0_now
    meas ac gain_ref find gain at=1k

    let f0_khz = f0_hz/1000
    let q_now = gain_f0/gain_ref
    let q_dev = 100*(q_now/$nominal - 1)
    echo "f0_{$pins}_code{$c}_khz = $&f0_khz"
    echo "q_{$pins}_code{$c} = $&q_now"
    echo "q_dev_{$pins}_pct = $&q_dev"

    * The default's f0 at this code, kept as a string past its plot
    if $s = 0
      if $c = 0
        set f0_default_code0 = $&f0_khz
      else
        set f0_default_code15 = $&f0_khz
      end
    else
      if $c = 0
        let f0_dev = 100*(f0_khz/$f0_default_code0 - 1)
      else
        let f0_dev = 100*(f0_khz/$f0_default_code15 - 1)
      end
      echo "f0_dev_{$pins}_pct = $&f0_dev"
    end
  end
end
.endc

.end
