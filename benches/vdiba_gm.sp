VDIBA transconductance at codes 0 and 15, and its span
* ==============================================================================
* vdiba_gm.sp  Transconductance span of one VDIBA
* ==============================================================================
.include circuits/vdiba.spice

.param code = 0
.param bit  = {vdd * floor(code / 15)}

* DAC pin currents of VDIBA2 at tt, from the dac_currents run
.param itail_code0  = 32.06n
.param itail_code15 = 272.4n
.param ibuf_code0   = 126.95n
.param ibuf_code15  = 1077.8n
.param ibias_level  = 50.75n
.param zrest        = 0.5
.param itail_level  = {itail_code0 + (itail_code15 - itail_code0) * floor(code / 15)}
.param ibuf_level   = {ibuf_code0 + (ibuf_code15 - ibuf_code0) * floor(code / 15)}

* ------------------------------------------------------------------------------
* Supplies, code and DAC currents
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vrst    rst     0       0
Vb0     b0      0       {bit}
Vb1     b1      0       {bit}
Vb2     b2      0       {bit}
Vb3     b3      0       {bit}

Itail   itail   0       {itail_level}
Ibuf    vdd     ibuf    {ibuf_level}
Ibias   vdd     ibias   {ibias_level}

* ------------------------------------------------------------------------------
* Common-mode level
* ------------------------------------------------------------------------------
* The replica of tune_dac: two buffer load units at 125 nA each, so the inputs
* follow vcm over the corners. Rvcm keeps the operating point search from a
* singular matrix at vcm at -40 C, and adds under 1 nA to the 250 nA.
XMvcm1  vcm     vcm     vdd     vdd  sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvcm2  vcm     vcm     vdd     vdd  sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ivcm    vcm     0       250.7n
Rvcm    vcm     vdd     1G

Ecm     cm      0       vcm     0    1
Vp      vp      cm      DC 0 AC 0.5
Vn      vn      cm      DC 0 AC 0.5 180

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* z is held by a source, which takes the transconductor's current, and w
* carries the filter's out load
xdut    vp vn z w itail ibuf ibias rst b0 b1 b2 b3 vdd 0 vdiba
Vz      z       0       DC {zrest} AC 0
Cload   w       0       2p

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The rest level of z is where w sits at vcm, as the filter loop holds it. It
* is found by secant steps over operating points with z held, because a DC
* sweep of z, or a servo on w, lost the operating point at ss_hot and ss_cold.
* Gm is read at 1 kHz, above the QF-gate corner and far below f0, so the gates
* and the bulks both carry the input.
.control
set num_threads=1
save vcm w vz#branch

foreach c 0 15
  alterparam code = $c
  set z_last = 0.45
  set z_next = 0.55
  alterparam zrest = $z_last
  reset
  op
  let error = v(w) - v(vcm)
  set error_last = $&error

  repeat 8
    alterparam zrest = $z_next
    reset
    op
    let error = v(w) - v(vcm)
    set error_next = $&error
    if abs(error) < 1e-5
      break
    end
    let slope = (($error_next) - ($error_last)) / (($z_next) - ($z_last))
    let step = ($z_next) - ($error_next) / slope
    let step = max(0.1, min(1.0, step))
    set z_last = $z_next
    set error_last = $error_next
    set z_next = $&step
  end

  let offset_now = 1000 * (v(w) - v(vcm))
  echo "zrest_code{$c}_v = $z_next"
  echo "w_offset_code{$c}_mv = $&offset_now"
  if abs(offset_now) > 1
    echo "vdiba_gm: w did not reach vcm, so z is not at its rest level"
    quit 1
  end

  ac lin 1 1k 1k
  let gm_now = 1e9 * mag(i(vz))
  echo "gm_code{$c}_ns = $&gm_now"
  set gm{$c} = $&gm_now
end

let gm_span = $gm15 / $gm0
echo "gm_span = $&gm_span"
.endc

.end
