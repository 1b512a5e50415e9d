VDIBA buffer swing, branch current and bandwidth at codes 0 and 15
* ============================================================================
* headroom.sp  Buffer swing before the gain halves
* ============================================================================

.include circuits/vdiba.spice
.include circuits/tune_dac.spice
.include benches/common.spice

.param code=0
.param zbias=0.6
.param zpeak=0

* ---- Device under test -----------------------------------------------------
* VDIBA2 with its own DAC legs. z is held by a source, which takes the
* transconductor's current, and w carries the real out load: this VDIBA's
* own vp input, the 2 pF sampling capacitor and 0.3 pF for VDIBA1's vp input
xdac    iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac
xdut    w vcmbuf z w itail2 ibuf2 ibias2 rst b0 b1 b2 b3 vdd_dut 0 vdiba
Vsense  vdd    vdd_dut 0
Cload   w      0      2p
Cnext   w      0      0.3p
Vz      zsrc   0      DC {zbias} AC 1 SIN({zbias} {zpeak} 5k)
* The swing sweep drives z through Vsweep, 10 mV a step from -0.3 to 0.1 V
* and 1 mV a step from 0.1 to 1 V. Below 0.1 V the buffer input is off and
* its output sits at the top of its range, where the buffer has a second DC
* state and some sweep points fail to converge. Each costs the sign-off's
* whole fallback, so that range gets few points. Vsweep rests at 0.03 V,
* where it adds nothing
Vsweep  sweep  0      DC 0.03
Bz      z      zsrc   V = v(sweep) < 0.04 ? 10*v(sweep) - 0.3 : v(sweep) + 0.06
xidle   itail1 ibuf1 ibias1 vdd 0 idle_legs

* The power-up pulse has two DC states, released and latched in reset, and
* at ss_cold, code 15, the search without a start point ends in the second.
* Start it from the released timer, the state that the filter holds in use
.nodeset v(xdac.timer)={vdd}

* ---- Analysis --------------------------------------------------------------
* The quiescent point is where w equals vcm, as the filter loop holds it.
* z is swept from below ground, because at fast NMOS and 85 C the buffer's
* gain stays above half down to z = 0. The quiescent point is the last
* falling crossing, as a sweep point near z = 0 can jump at fs and -40 C.
* The swing is the smaller of the down and up excursions of w from there
* before the incremental gain falls to half its quiescent value.
* The operating point search can end in ngspice's transient fallback with the
* power-up pulse still running. The run then stops with an error, so no
* figure comes from a state that the filter never holds in use.
* Newton first at every search (noopiter off, against the configuration,
* and set again after each reset, which reads the options again): where the
* buffer jumps between its DC states at code 15, gmin stepping failed at six
* sweep points and each then took the 1 ms transient fallback (headroom run
* at tt). The search after the sweep starts from the state that the sweep
* left, so a sweep of one point at the quiescent point comes first; from the
* end of the sweep at z = 1 V the search fell back at code 15
.control
set num_threads=1
option noopiter=0
set wr_singlescale
set wr_vecnames

foreach c 0 15
  alterparam code=$c
  reset
  option noopiter=0
  op
  if v(rst) > 0.3
    echo "headroom: rst is high at the operating point, which is not the released state"
    quit 1
  end
  alter vz dc=0
  dc Vsweep 0 0.94 1m

  let gain = -deriv(v(w))/deriv(v(z))
  let vcm_level = v(vcm)
  meas dc vcm_code{$c} find vcm_level at=0.54
  let level = vcm_code{$c}
  meas dc sq when v(w)=$&level fall=last
  meas dc zq_code{$c} find v(z) at=$&sq
  let zq = zq_code{$c}
  meas dc gain_code{$c} find gain at=$&sq
  let half = gain_code{$c}/2
  let peak = 0.1/gain_code{$c}
  set peak_now = $&peak

  meas dc sdown when gain=$&half fall=last
  meas dc sup when gain=$&half rise=1
  meas dc zdown_code{$c} find v(z) at=$&sdown
  meas dc zup_code{$c} find v(z) at=$&sup
  meas dc wdown_code{$c} find v(w) at=$&sdown
  meas dc wup_code{$c} find v(w) at=$&sup
  let down_code{$c}_mv = 1000*(level - wdown_code{$c})
  let up_code{$c}_mv = 1000*(wup_code{$c} - level)
  let swing_code{$c}_mv = min(down_code{$c}_mv, up_code{$c}_mv)
  print down_code{$c}_mv up_code{$c}_mv swing_code{$c}_mv
  let swing_now = swing_code{$c}_mv
  set swing{$c} = $&swing_now
  set zq_now = $&zq
  set sq_now = $&sq
  dc Vsweep $sq_now $sq_now 1m

  * Supply current, tail level and bandwidth at the quiescent point. Devices
  * are renumbered in the extracted netlist, so the current is read at vdd
  alterparam zbias=$zq_now
  reset
  option noopiter=0
  op
  let tail_code{$c}_mv = 1000*v(xdut.tail)
  let vds_in_code{$c}_mv = 1000*(v(w) - v(xdut.tail))
  print tail_code{$c}_mv vds_in_code{$c}_mv
  let supply_code{$c}_ua = 1e6*abs(i(Vsense))
  print supply_code{$c}_ua
  ac dec 50 1k 100meg
  let beta = mag(v(w))
  meas ac beta_code{$c} find beta at=1k
  let corner = beta_code{$c}/sqrt(2)
  meas ac bw_code{$c}_hz when beta=$&corner fall=1
  let bw_code{$c}_khz = bw_code{$c}_hz/1000
  print bw_code{$c}_khz

  * The buffer alone at 100 mV peak on w, 5 kHz, for buffer_thd_db. The
  * post step takes the last four periods of each record
  alterparam zpeak=$peak_now
  reset
  option noopiter=0
  tran 0.5u 1m 0 0.5u
  wrdata buffer_code{$c}.txt v(w)
  alterparam zpeak=0
end

let swing_mv = min($swing0, $swing15)
print swing_mv
.endc

.end
