* ==============================================================================
* tune_dac.spice
* 4-bit tuning current DAC, Q setting, vcm replica and power-up pulse
* ==============================================================================
.subckt tune_dac iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2
+ rst vcm vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Every NMOS current source is a thick-oxide finger of 1u/8u at 2.67 nA. A
* thin-oxide 1u/8u NMOS gains 20% of drain current from 0.2 to 0.7 V of drain
* voltage, while sg13_hv_nmos stays within 2% over the pin range.
XMref    iref   iref   vss  vss  sg13_hv_nmos  w=75u  l=8u  ng=75  as=14.4p ad=14.4p ps=105u  pd=105u

* PMOS reference, 200 nA into 16 fingers of 12.5 nA
XMpfeed  pbias  iref   vss  vss  sg13_hv_nmos  w=75u  l=8u  ng=75  as=14.4p ad=14.4p ps=105u  pd=105u
XMpref   pbias  pbias  vdd  vdd  sg13_lv_pmos  w=16u  l=8u  ng=16  as=3.34p ad=3.04p ps=24.7u pd=22.1u

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* on = b OR rst. Every leg is on while rst is high, so the loop settles on
* the bulk drive alone at the full-code tails (some 30 us to slew the 16 pF
* integrator) before the QF gates are released. At code 0 the 27 nA tail
* needs some 300 us, longer than the pulse, and the released gates would
* store the loop's unsettled error.
XMrstbn  rstbd  rst    vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrstbp  rstbd  rst    vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* off = NOT b, on = NAND(off, rstbd). The series NMOS are twice as wide
XMoffn0  off0   b0     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp0  off0   b0     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn0a  on0    off0   ns0   vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn0b  ns0    rstbd  vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp0a  on0    off0   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp0b  on0    rstbd  vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMoffn1  off1   b1     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp1  off1   b1     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn1a  on1    off1   ns1   vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn1b  ns1    rstbd  vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp1a  on1    off1   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp1b  on1    rstbd  vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMoffn2  off2   b2     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp2  off2   b2     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn2a  on2    off2   ns2   vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn2b  ns2    rstbd  vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp2a  on2    off2   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp2b  on2    rstbd  vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMoffn3  off3   b3     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp3  off3   b3     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn3a  on3    off3   ns3   vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonn3b  ns3    rstbd  vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp3a  on3    off3   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMonp3b  on3    rstbd  vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Q setting
* ------------------------------------------------------------------------------
* Thermometer of the Q rank: 01 (Bessel) 0, 00 (default) 1, 10 (1 dB
* Chebyshev) 2, 11 (3 dB Chebyshev) 3. tq1 = q1 OR NOT q0, tq2 = q1,
* tq3 = q1 AND q0, each beside its complement for the other tail.
XMq0bn   q0b    q0     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq0bp   q0b    q0     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ntq1 = NOR(q1, q0b), series PMOS twice as wide
XMnt1n1  ntq1   q1     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt1n2  ntq1   q0b    vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt1p1  nt1m   q1     vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnt1p2  ntq1   q0b    nt1m vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1n    tq1    ntq1   vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1p    tq1    ntq1   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ntq2 = NOT q1
XMnt2n   ntq2   q1     vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt2p   ntq2   q1     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2n    tq2    ntq2   vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2p    tq2    ntq2   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ntq3 = NAND(q1, q0), series NMOS twice as wide
XMnt3n1  ntq3   q1     nt3m vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnt3n2  nt3m   q0     vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnt3p1  ntq3   q1     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnt3p2  ntq3   q0     vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3n    tq3    ntq3   vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3p    tq3    ntq3   vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Transconductor tails
* ------------------------------------------------------------------------------
* The switches sit on the drain side, so the shared gate lines never move with
* the code. The base legs keep a switch held on to match the drain drop.
* The switches are thick oxide, because an off leg pulls the switch source to
* vss and a thin-oxide switch then leaks 10 nA a leg at ff_hot. Their 10u
* width keeps the Vgs low, and they still set the lowest supply of the DAC.
*
* A unit of code is counted in half fingers (1.33 nA). itail1 carries 8, 10,
* 13 or 16 a unit and itail2 17, 14, 11 or 8 at Q rank 0 to 3, so gm1/gm2
* moves Q while the product, 128 to 143, holds f0 within 5%. Each ratio
* centres Q between its extremes over codes 0 and 15 and the corners, because
* the lags shift 1/Q; rank 3 took 17 until the larger output mirror of vdiba
* lifted Q at code 15, to 14.9% over its nominal at ff_hot. Each leg is a fixed part and
* three groups, each group behind a Q switch in series with the code switch.
* The Q switch carries a share of the leg's current at the same gate drive,
* so it sits in triode with a few mV across it. Whole fingers of one geometry
* hold the ratios, and a half finger is two of them in series.

* itail1: fixed 8 half fingers a unit, then +2 on tq1, +3 on tq2, +3 on tq3
XMt1fb   tail1_base  iref  vss  vss  sg13_hv_nmos  w=8u   l=8u  ng=8   as=1.7p ad=1.36p ps=12.7u pd=10.4u
XMt1f1   tail1_leg1  iref  vss  vss  sg13_hv_nmos  w=4u   l=8u  ng=4   as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMt1f2   tail1_leg2  iref  vss  vss  sg13_hv_nmos  w=8u   l=8u  ng=8   as=1.7p ad=1.36p ps=12.7u pd=10.4u
XMt1f4   tail1_leg4  iref  vss  vss  sg13_hv_nmos  w=16u  l=8u  ng=16  as=3.34p ad=3.04p ps=24.7u pd=22.1u
XMt1f8   tail1_leg8  iref  vss  vss  sg13_hv_nmos  w=32u  l=8u  ng=32  as=6.5p ad=6.08p ps=46.6u pd=44.2u

XMt1ab   t1a_base    iref  vss  vss  sg13_hv_nmos  w=2u   l=8u  ng=2   as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMt1a1   t1a_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1a2   t1a_leg2    iref  vss  vss  sg13_hv_nmos  w=2u   l=8u  ng=2   as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMt1a4   t1a_leg4    iref  vss  vss  sg13_hv_nmos  w=4u   l=8u  ng=4   as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMt1a8   t1a_leg8    iref  vss  vss  sg13_hv_nmos  w=8u   l=8u  ng=8   as=1.7p ad=1.36p ps=12.7u pd=10.4u

XMt1bb   t1b_base    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt1b1   t1b_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1b1h  t1b_leg1    iref  t1b_h vss  sg13_hv_nmos w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1b1s  t1b_h       iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1b2   t1b_leg2    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt1b4   t1b_leg4    iref  vss  vss  sg13_hv_nmos  w=6u   l=8u  ng=6   as=1.3p ad=1.14p ps=9.5u pd=8.3u
XMt1b8   t1b_leg8    iref  vss  vss  sg13_hv_nmos  w=12u  l=8u  ng=12  as=2.6p ad=2.28p ps=19u  pd=16.6u

XMt1cb   t1c_base    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt1c1   t1c_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1c1h  t1c_leg1    iref  t1c_h vss  sg13_hv_nmos w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1c1s  t1c_h       iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1c2   t1c_leg2    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt1c4   t1c_leg4    iref  vss  vss  sg13_hv_nmos  w=6u   l=8u  ng=6   as=1.3p ad=1.14p ps=9.5u pd=8.3u
XMt1c8   t1c_leg8    iref  vss  vss  sg13_hv_nmos  w=12u  l=8u  ng=12  as=2.6p ad=2.28p ps=19u  pd=16.6u

* Q switches, a fifth of the code switch's width
XMt1qab  tail1_base  tq1   t1a_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qa1  tail1_leg1  tq1   t1a_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qa2  tail1_leg2  tq1   t1a_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qa4  tail1_leg4  tq1   t1a_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qa8  tail1_leg8  tq1   t1a_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qbb  tail1_base  tq2   t1b_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qb1  tail1_leg1  tq2   t1b_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qb2  tail1_leg2  tq2   t1b_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qb4  tail1_leg4  tq2   t1b_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qb8  tail1_leg8  tq2   t1b_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qcb  tail1_base  tq3   t1c_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qc1  tail1_leg1  tq3   t1c_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qc2  tail1_leg2  tq3   t1c_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qc4  tail1_leg4  tq3   t1c_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1qc8  tail1_leg8  tq3   t1c_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Code switches
XMt1sb   itail1 vdd  tail1_base  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt1s1   itail1 on0  tail1_leg1  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt1s2   itail1 on1  tail1_leg2  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt1s4   itail1 on2  tail1_leg4  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt1s8   itail1 on3  tail1_leg8  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u

* itail2: fixed 8 half fingers a unit, then +3 on ntq3, +3 on ntq2, +3 on ntq1
XMt2fb   tail2_base  iref  vss  vss  sg13_hv_nmos  w=8u   l=8u  ng=8   as=1.7p ad=1.36p ps=12.7u pd=10.4u
XMt2f1   tail2_leg1  iref  vss  vss  sg13_hv_nmos  w=4u   l=8u  ng=4   as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMt2f2   tail2_leg2  iref  vss  vss  sg13_hv_nmos  w=8u   l=8u  ng=8   as=1.7p ad=1.36p ps=12.7u pd=10.4u
XMt2f4   tail2_leg4  iref  vss  vss  sg13_hv_nmos  w=16u  l=8u  ng=16  as=3.34p ad=3.04p ps=24.7u pd=22.1u
XMt2f8   tail2_leg8  iref  vss  vss  sg13_hv_nmos  w=32u  l=8u  ng=32  as=6.5p ad=6.08p ps=46.6u pd=44.2u

XMt2ab   t2a_base    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2a1   t2a_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2a1h  t2a_leg1    iref  t2a_h vss  sg13_hv_nmos w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2a1s  t2a_h       iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2a2   t2a_leg2    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2a4   t2a_leg4    iref  vss  vss  sg13_hv_nmos  w=6u   l=8u  ng=6   as=1.3p ad=1.14p ps=9.5u pd=8.3u
XMt2a8   t2a_leg8    iref  vss  vss  sg13_hv_nmos  w=12u  l=8u  ng=12  as=2.6p ad=2.28p ps=19u  pd=16.6u

XMt2bb   t2b_base    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2b1   t2b_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2b1h  t2b_leg1    iref  t2b_h vss  sg13_hv_nmos w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2b1s  t2b_h       iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2b2   t2b_leg2    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2b4   t2b_leg4    iref  vss  vss  sg13_hv_nmos  w=6u   l=8u  ng=6   as=1.3p ad=1.14p ps=9.5u pd=8.3u
XMt2b8   t2b_leg8    iref  vss  vss  sg13_hv_nmos  w=12u  l=8u  ng=12  as=2.6p ad=2.28p ps=19u  pd=16.6u

XMt2cb   t2c_base    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2c1   t2c_leg1    iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2c1h  t2c_leg1    iref  t2c_h vss  sg13_hv_nmos w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2c1s  t2c_h       iref  vss  vss  sg13_hv_nmos  w=1u   l=8u  ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2c2   t2c_leg2    iref  vss  vss  sg13_hv_nmos  w=3u   l=8u  ng=3   as=0.7p ad=0.6p ps=5.4u pd=4.1u
XMt2c4   t2c_leg4    iref  vss  vss  sg13_hv_nmos  w=6u   l=8u  ng=6   as=1.3p ad=1.14p ps=9.5u pd=8.3u
XMt2c8   t2c_leg8    iref  vss  vss  sg13_hv_nmos  w=12u  l=8u  ng=12  as=2.6p ad=2.28p ps=19u  pd=16.6u

* Q switches
XMt2qab  tail2_base  ntq3  t2a_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qa1  tail2_leg1  ntq3  t2a_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qa2  tail2_leg2  ntq3  t2a_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qa4  tail2_leg4  ntq3  t2a_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qa8  tail2_leg8  ntq3  t2a_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qbb  tail2_base  ntq2  t2b_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qb1  tail2_leg1  ntq2  t2b_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qb2  tail2_leg2  ntq2  t2b_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qb4  tail2_leg4  ntq2  t2b_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qb8  tail2_leg8  ntq2  t2b_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qcb  tail2_base  ntq1  t2c_base  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qc1  tail2_leg1  ntq1  t2c_leg1  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qc2  tail2_leg2  ntq1  t2c_leg2  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qc4  tail2_leg4  ntq1  t2c_leg4  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2qc8  tail2_leg8  ntq1  t2c_leg8  vss  sg13_hv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Code switches
XMt2sb   itail2 vdd  tail2_base  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt2s1   itail2 on0  tail2_leg1  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt2s2   itail2 on1  tail2_leg2  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt2s4   itail2 on2  tail2_leg4  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMt2s8   itail2 on3  tail2_leg8  vss  sg13_hv_nmos  w=10u l=0.5u ng=2  as=3.4p ad=1.9p ps=21.4u pd=10.8u

* ------------------------------------------------------------------------------
* Buffer tails
* ------------------------------------------------------------------------------
* PMOS units of 5 fingers (62.5 nA). NMOS pass switches, because the pins sit
* at 0.15 to 0.45 V where a PMOS switch would barely turn on. The switch width
* trades supply headroom at ss_cold against gate and off-state leakage into
* the pin at ff_hot (6% at code 0).

* ibuf1
XMb1b    buf1_base   pbias  vdd  vdd  sg13_lv_pmos  w=10u  l=8u  ng=10  as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
XMb1l1   buf1_leg1   pbias  vdd  vdd  sg13_lv_pmos  w=5u   l=8u  ng=5   as=1.1p  ad=1.1p  ps=8.2u  pd=8.2u
XMb1l2   buf1_leg2   pbias  vdd  vdd  sg13_lv_pmos  w=10u  l=8u  ng=10  as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
XMb1l4   buf1_leg4   pbias  vdd  vdd  sg13_lv_pmos  w=20u  l=8u  ng=20  as=4.1p  ad=3.8p  ps=30.2u pd=27.6u
XMb1l8   buf1_leg8   pbias  vdd  vdd  sg13_lv_pmos  w=40u  l=8u  ng=40  as=7.9p  ad=7.6p  ps=57.8u pd=55.2u

XMb1sb   buf1_base  vdd  ibuf1  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1s1   buf1_leg1  on0  ibuf1  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1s2   buf1_leg2  on1  ibuf1  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1s4   buf1_leg4  on2  ibuf1  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1s8   buf1_leg8  on3  ibuf1  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibuf2, the out buffer. Its base is 14 fingers, not 10, which lifts the out
* pole at code 0, where it sets the HP gain a decade above the BP peak
XMb2b    buf2_base   pbias  vdd  vdd  sg13_lv_pmos  w=14u  l=8u  ng=14  as=2.98p ad=2.66p ps=21.6u pd=19.0u
XMb2l1   buf2_leg1   pbias  vdd  vdd  sg13_lv_pmos  w=5u   l=8u  ng=5   as=1.1p  ad=1.1p  ps=8.2u  pd=8.2u
XMb2l2   buf2_leg2   pbias  vdd  vdd  sg13_lv_pmos  w=10u  l=8u  ng=10  as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
XMb2l4   buf2_leg4   pbias  vdd  vdd  sg13_lv_pmos  w=20u  l=8u  ng=20  as=4.1p  ad=3.8p  ps=30.2u pd=27.6u
XMb2l8   buf2_leg8   pbias  vdd  vdd  sg13_lv_pmos  w=40u  l=8u  ng=40  as=7.9p  ad=7.6p  ps=57.8u pd=55.2u

XMb2sb   buf2_base  vdd  ibuf2  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2s1   buf2_leg1  on0  ibuf2  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2s2   buf2_leg2  on1  ibuf2  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2s4   buf2_leg4  on2  ibuf2  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2s8   buf2_leg8  on3  ibuf2  vss  sg13_lv_nmos  w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Fixed biases
* ------------------------------------------------------------------------------
XMbias1  ibias1  pbias  vdd  vdd  sg13_lv_pmos  w=4u  l=8u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMbias2  ibias2  pbias  vdd  vdd  sg13_lv_pmos  w=4u  l=8u  ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u

* ------------------------------------------------------------------------------
* Common-mode replica
* ------------------------------------------------------------------------------
* Two buffer load units at 125 nA each
XMvcm1   vcm  vcm  vdd  vdd  sg13_lv_pmos  w=1u  l=8u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvcm2   vcm  vcm  vdd  vdd  sg13_lv_pmos  w=1u  l=8u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 94 fingers give 250.7 nA
XMvsink  vcm  iref  vss  vss  sg13_hv_nmos  w=94u  l=8u  ng=94  as=18.2p ad=17.9p ps=132u pd=130u

* ------------------------------------------------------------------------------
* Power-up pulse
* ------------------------------------------------------------------------------
* Bias detector. The thick-oxide tail switches need the most supply of all the
* DAC paths, so a replica switch at about 100 times their current density
* and a 37 nA sink work against a 25 nA PMOS share. bias_low stays high
* until the supply clears the switch Vgs with margin.
XMshare  bias_low  pbias  vdd       vdd  sg13_lv_pmos  w=2u   l=8u  ng=2  as=0.68p  ad=0.38p  ps=5.36u pd=2.76u
XMrepsw  bias_low  vdd    rep_tail  vss  sg13_hv_nmos  w=0.3u l=8u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrepsnk rep_tail  iref   vss       vss  sg13_hv_nmos  w=14u  l=8u  ng=14 as=2.96p  ad=2.66p  ps=21.9u pd=19.3u

* PMOS side. bias_low also falls while pbias has not settled, because its
* PMOS share is then off, so a second node checks the PMOS side on its own:
* a 100 nA share against a 53 nA sink holds pvalid high only once the PMOS
* mirror carries more than half of its current (pbias slews its 12 pF of
* mirror gates for some 20 us after a fast ramp). At a quarter of these
* currents ngspice's operating point search failed at ss_cold and fell back
* to a transient that ended inside the reset.
XMshq    pvalid  pbias  vdd  vdd  sg13_lv_pmos  w=8u   l=8u  ng=8  as=1.7p   ad=1.36p  ps=12.7u pd=10.4u
XMsnq    pvalid  iref   vss  vss  sg13_hv_nmos  w=20u  l=8u  ng=20 as=4.1p   ad=3.8p   ps=30.2u pd=27.6u
XMpwn    pweak   pvalid vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMpwp    pweak   pvalid vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ready = NOR(bias_low, pweak): both sides of the bias are valid
XMrdyn1  ready   bias_low vss     vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrdyn2  ready   pweak    vss     vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrdyp1  rdy_mid bias_low vdd     vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdyp2  ready   pweak    rdy_mid vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Discharge switch, on while the bias is not valid. Thick oxide, because a
* thin-oxide switch leaks about 10 nA at ff_hot against the 12.5 nA charge.
XMarmn   arm    ready  vss  vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMarmp   arm    ready  vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdis    timer  arm    vss  vss  sg13_hv_nmos  w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Timer, 12.5 nA into 1.2 pF
XMcharge timer  pbias  vdd  vdd  sg13_lv_pmos  w=1u   l=8u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCtimer  timer  vss  cap_cmim  w=28u  l=28u

* Threshold. A thick-oxide NMOS against a 12.5 nA PMOS share ends the count
* at one Vgs (0.4 to 0.65 V), which does not move with the supply, so a slow
* ramp that releases at 0.65 V gets the same pulse as a fast one.
XMcmp    running  timer  vss  vss  sg13_hv_nmos  w=1u   l=8u   ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMcmpld  running  pbias  vdd  vdd  sg13_lv_pmos  w=1u   l=8u   ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Latch the timer high once it crosses. Weak enough for the discharge switch
* to win at re-arm.
XMlatch  timer  running  vdd  vdd  sg13_lv_pmos  w=0.3u l=2u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output gate. arm also holds rst, because running is not driven until pbias
* settles during a fast supply ramp.
XMnorn1  stage   running  vss      vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMnorn2  stage   arm      vss      vss  sg13_lv_nmos  w=0.5u l=0.5u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMnorp1  nor_mid running  vdd      vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMnorp2  stage   arm      nor_mid  vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMst2n   rst     stage    vss  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMst2p   rst     stage    vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Estimated wiring load
* ------------------------------------------------------------------------------
Xpar_iref   iref    vss  cparasitic  c=20f
Xpar_pbias  pbias   vss  cparasitic  c=20f
Xpar_on0    on0     vss  cparasitic  c=10f
Xpar_on1    on1     vss  cparasitic  c=10f
Xpar_on2    on2     vss  cparasitic  c=10f
Xpar_on3    on3     vss  cparasitic  c=10f
Xpar_tq1    tq1     vss  cparasitic  c=10f
Xpar_tq2    tq2     vss  cparasitic  c=10f
Xpar_tq3    tq3     vss  cparasitic  c=10f
Xpar_ntq1   ntq1    vss  cparasitic  c=10f
Xpar_ntq2   ntq2    vss  cparasitic  c=10f
Xpar_ntq3   ntq3    vss  cparasitic  c=10f
Xpar_vcm    vcm     vss  cparasitic  c=10f
Xpar_ready  ready   vss  cparasitic  c=5f
Xpar_pval   pvalid  vss  cparasitic  c=5f
Xpar_timer  timer   vss  cparasitic  c=5f
Xpar_run    running vss  cparasitic  c=5f
Xpar_rst    rst     vss  cparasitic  c=20f

.ends tune_dac
