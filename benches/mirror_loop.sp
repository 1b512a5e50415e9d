VDIBA mirror loop peaking and mirror input drain voltage at codes 0 and 15
* ============================================================================
* mirror_loop.sp  Local loop of the level-shifted NMOS mirrors
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0

* ---- Device under test -----------------------------------------------------
* The whole filter, so every node sits at its level in use. A large capacitor
* grounds z1 above a few hertz, which opens the filter loop and leaves only
* VDIBA1's mirror loops in the AC response
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0      2p
Cz      xdut.xloop.z1 0 1u

* ---- Sources ---------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* Test currents into the two mirror inputs, one driven at a time
Ia      0      xdut.xloop.xv1.da DC 0 AC 1
Ib      0      xdut.xloop.xv1.db DC 0 AC 0

* Thermal voltage at the run's temperature
But     ut     0      V=8.617333e-5*(temper+273.15)

* ---- Analysis --------------------------------------------------------------
* The mirror gate voltage over the test current is 1/gm of the mirror input
* well below the loop's crossover. Peaking is its largest value over that
* low-frequency value, on either side. The drain-source voltage of the mirror
* inputs, the least of both VDIBAs, is read at the operating point.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(xdut.xloop.xv1.da) v(xdut.xloop.xv1.db) v(xdut.xloop.xv2.da) v(xdut.xloop.xv2.db) v(xdut.xloop.xv1.ga) v(xdut.xloop.xv1.gb) v(xdut.xloop.rst) v(ut)

foreach c 0 15
  alterparam code=$c
  reset
  op
  if v(xdut.xloop.rst) > 0.3
    echo "mirror_loop: rst is high at the operating point, which is not the released state"
    quit 1
  end
  let vds_least = min(min(v(xdut.xloop.xv1.da), v(xdut.xloop.xv1.db)), min(v(xdut.xloop.xv2.da), v(xdut.xloop.xv2.db)))
  let vds_diode_code{$c}_mv = 1000*vds_least
  let vds_diode_code{$c}_ut = vds_least/v(ut)
  print vds_diode_code{$c}_mv vds_diode_code{$c}_ut
  let vds_now = vds_diode_code{$c}_ut
  set vds{$c} = $&vds_now

  * Side A
  alter @Ia[acmag]=1
  alter @Ib[acmag]=0
  ac dec 50 1k 100meg
  let zgate = mag(v(xdut.xloop.xv1.ga))
  meas ac zlow_a_code{$c} find zgate at=1k
  meas ac zpeak_a_code{$c} max zgate
  let peak_db = 20*log10(zpeak_a_code{$c}/zlow_a_code{$c})
  set peak_a = $&peak_db

  * Side B
  alter @Ia[acmag]=0
  alter @Ib[acmag]=1
  ac dec 50 1k 100meg
  let zgate = mag(v(xdut.xloop.xv1.gb))
  meas ac zlow_b_code{$c} find zgate at=1k
  meas ac zpeak_b_code{$c} max zgate
  let peak_db = 20*log10(zpeak_b_code{$c}/zlow_b_code{$c})
  set peak_b = $&peak_db

  let mirror_peak_code{$c}_db = max($peak_a, $peak_b)
  print mirror_peak_code{$c}_db
  let peak_now = mirror_peak_code{$c}_db
  set peak{$c} = $&peak_now
end

let mirror_peak_db = max($peak0, $peak15)
let vds_diode_min_ut = min($vds0, $vds15)
print mirror_peak_db vds_diode_min_ut
.endc

.end
