* ============================================================================
* biquad.spice  Current-tuned VDIBA biquad, top level
* ============================================================================

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
.subckt biquad in_lp in_bp in_hp out vcm iref b0 b1 b2 b3 q0 q1 vdd vss
Xloop in_lp in_bp in_hp out   out   vcm   iref  b0    b1    b2    b3    q0    q1    vdd   vss   biquad_loop
.ends biquad

* ----------------------------------------------------------------------------
* Filter loop, with VDIBA2's output brought out apart from the out net
* ----------------------------------------------------------------------------
* The stability testbench breaks the loop between outw and out. Everywhere
* else both ports sit on one net
.subckt biquad_loop in_lp in_bp in_hp outw out vcm iref b0 b1 b2 b3 q0 q1 vdd vss

* Integrators
Xv1   out   in_lp z1    w1    itail1 ibuf1 ibias1 rst  b0    b1    b2    b3    vdd   vss   vdiba
Xv2   out   w1    z2    outw  itail2 ibuf2 ibias2 rst  b0    b1    b2    b3    vdd   vss   vdiba
Xcap  z1    in_bp z2    in_hp vss    capbank

* Tuning
Xdac  iref  b0    b1    b2    b3    q0    q1    itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd vss tune_dac

* Estimated wire loads
* Signal nets, about 150 um of Metal2 each between the two VDIBAs and the array
Xw1   out    vss  cparasitic c=25f
Xw2   w1     vss  cparasitic c=20f
Xw3   z1     vss  cparasitic c=15f
Xw4   z2     vss  cparasitic c=15f
Xw5   in_lp  vss  cparasitic c=10f
* Bias and control nets from the DAC, about 300 um each
Xw6   itail1 vss  cparasitic c=30f
Xw7   itail2 vss  cparasitic c=30f
Xw8   ibuf1  vss  cparasitic c=30f
Xw9   ibuf2  vss  cparasitic c=30f
Xw10  ibias1 vss  cparasitic c=30f
Xw11  ibias2 vss  cparasitic c=30f
Xw12  rst    vss  cparasitic c=40f
Xw13  vcm    vss  cparasitic c=20f
.ends biquad_loop
