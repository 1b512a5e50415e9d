tune_dac pin currents into the vdiba diodes at codes 0, 8 and 15
* ==============================================================================
* dac_currents.sp  tune_dac output currents, vcm and own supply
* ==============================================================================
.include circuits/tune_dac.spice

* ------------------------------------------------------------------------------
* Supplies and code
* ------------------------------------------------------------------------------
* The DAC, its loads and the reference each have their own source, so the
* DAC supply current can be read alone.
.param code = 0

Vdac     vdd_dac   0  {vdd}
Vload    vdd_load  0  {vdd}
Vrefsup  vrefsup   0  {vdd}
Iref     vrefsup   iref  200n

Vb0  b0  0  {vdd * (code - 2 * floor(code / 2))}
Vb1  b1  0  {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2  b2  0  {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3  b3  0  {vdd * floor(code / 8)}
Vq0  q0  0  0
Vq1  q1  0  0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdac  iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd_dac 0
+ tune_dac

* ------------------------------------------------------------------------------
* Receiving diodes
* ------------------------------------------------------------------------------
* Sense sources point along the current, so every reading is positive.
Vsense_tail1  tail1_load  itail1  0
Vsense_tail2  tail2_load  itail2  0
XMload_tail1  tail1_load  tail1_load  vdd_load  vdd_load  sg13_lv_pmos  w=4u l=4u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_tail2  tail2_load  tail2_load  vdd_load  vdd_load  sg13_lv_pmos  w=4u l=4u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

Vsense_buf1   ibuf1   buf1_load   0
Vsense_buf2   ibuf2   buf2_load   0
Vsense_bias1  ibias1  bias1_load  0
Vsense_bias2  ibias2  bias2_load  0
XMload_buf1   buf1_load   buf1_load   0  0  sg13_lv_nmos  w=2u l=4u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_buf2   buf2_load   buf2_load   0  0  sg13_lv_nmos  w=2u l=4u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_bias1  bias1_load  bias1_load  0  0  sg13_lv_nmos  w=2u l=4u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_bias2  bias2_load  bias2_load  0  0  sg13_lv_nmos  w=2u l=4u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vcm vdac#branch vsense_tail1#branch vsense_tail2#branch vsense_buf1#branch vsense_buf2#branch vsense_bias1#branch vsense_bias2#branch

foreach point 0 8 15
  alterparam code = $point
  reset
  op
  let tail1_na = 1e9 * i(vsense_tail1)
  let tail2_na = 1e9 * i(vsense_tail2)
  let buf1_na  = 1e9 * i(vsense_buf1)
  let buf2_na  = 1e9 * i(vsense_buf2)
  echo "itail1_code{$point}_na = $&tail1_na"
  echo "itail2_code{$point}_na = $&tail2_na"
  echo "ibuf1_code{$point}_na = $&buf1_na"
  echo "ibuf2_code{$point}_na = $&buf2_na"

  * Code 8 also gives the code-independent figures
  if $point = 8
    let bias1_na = 1e9 * i(vsense_bias1)
    let vcm_level = v(vcm)
    let sourced = i(vsense_buf1) + i(vsense_buf2) + i(vsense_bias1) + i(vsense_bias2)
    let supply_ua = 1e6 * (-i(vdac) - sourced)
    echo "ibias1_na = $&bias1_na"
    echo "vcm_v = $&vcm_level"
    echo "dac_supply_ua = $&supply_ua"
  end
end
.endc

.end
