VDIBA mirror loop peaking and mirror input drain voltage, codes 0 and 15, by Q setting
* ============================================================================
* mirror_loop.sp  Local loop of the level-shifted NMOS mirrors
* ============================================================================

.include circuits/biquad.spice
.include benches/common.spice

.param code=0
* Settings run: 0 the default setting, 1 the settings 01 and 11. The planted
* fault of the bypass reruns the default alone
.param settings=0
.csparam settings_run={settings}

* ---- Device under test -----------------------------------------------------
* The whole filter, so every node sits at its level in use. Large capacitors
* ground z1 and z2 above a few hertz, which opens the filter loop and leaves
* only the VDIBAs' mirror loops in the AC response
xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
Cload   out    0      2p
Cz1     xdut.xloop.z1 0 1u
Cz2     xdut.xloop.z2 0 1u

* ---- Sources ---------------------------------------------------------------
Vsig    src    vcmbuf DC 0
Rsource src    in_lp  10k

* Test currents into the four mirror inputs, one driven at a time
Ia1     0      xdut.xloop.xv1.da DC 0 AC 0
Ib1     0      xdut.xloop.xv1.db DC 0 AC 0
Ia2     0      xdut.xloop.xv2.da DC 0 AC 0
Ib2     0      xdut.xloop.xv2.db DC 0 AC 0

* Thermal voltage at the run's temperature
But     ut     0      V=8.617333e-5*(temper+273.15)

* ---- Analysis --------------------------------------------------------------
* The mirror gate voltage over the test current is 1/gm of the mirror input
* well below the loop's crossover. Peaking is its largest value over that
* low-frequency value, on either side of either VDIBA. A Q setting thickens
* one tail (VDIBA2's at 01, VDIBA1's at 11) and the thickest tail peaks
* most, so each setting is run. The drain-source voltage of the mirror
* inputs, the least of both VDIBAs, is read at the operating point.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
.control
set num_threads=1
save v(xdut.xloop.xv1.da) v(xdut.xloop.xv1.db) v(xdut.xloop.xv2.da) v(xdut.xloop.xv2.db) v(xdut.xloop.xv1.ga) v(xdut.xloop.xv1.gb) v(xdut.xloop.xv2.ga) v(xdut.xloop.xv2.gb) v(xdut.xloop.rst) v(ut)

set peak_least = 0
set vds_least = 1e9
if settings_run = 0
  set qlist = ( 0 )
else
  set qlist = ( 1 3 )
end
foreach s $qlist
  foreach c 0 15
    alterparam qset=$s
    alterparam code=$c
    reset
    op
    if v(xdut.xloop.rst) > 0.3
      echo "mirror_loop: rst is high at the operating point, which is not the released state"
      quit 1
    end
    let vds_now = min(min(v(xdut.xloop.xv1.da), v(xdut.xloop.xv1.db)), min(v(xdut.xloop.xv2.da), v(xdut.xloop.xv2.db)))
    let vds_ut = vds_now/v(ut)
    let vds_mv = 1000*vds_now
    echo "vds_diode_q{$s}_code{$c}_mv = $&vds_mv"
    if vds_ut < $vds_least
      set vds_least = $&vds_ut
    end

    foreach k 1 2
      foreach side a b
        alter @Ia1[acmag]=0
        alter @Ib1[acmag]=0
        alter @Ia2[acmag]=0
        alter @Ib2[acmag]=0
        alter @I{$side}{$k}[acmag]=1
        ac dec 50 1k 100meg
        let zgate = mag(v(xdut.xloop.xv{$k}.g{$side}))
        meas ac zlow find zgate at=1k
        meas ac zpeak max zgate
        let peak_db = 20*log10(zpeak/zlow)
        echo "mirror_peak_vdiba{$k}{$side}_q{$s}_code{$c}_db = $&peak_db"
        if peak_db > $peak_least
          set peak_least = $&peak_db
        end
      end
    end
  end
end

echo "mirror_peak_db = $peak_least"
echo "vds_diode_min_ut = $vds_least"
.endc

.end
