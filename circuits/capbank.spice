* ==============================================================================
* capbank.spice
* Biquad integrating capacitors Cf1 and Cf2, MIM array
* ==============================================================================

* Unit placement, 5 x 5 common centroid (1 = Cf1, 2 = Cf2, D = dummy)
*
*          c1  c2  c3  c4  c5
*     r1    2   1   1   1   2
*     r2    1   1   2   1   1
*     r3    1   2   D   2   1
*     r4    1   1   2   1   1
*     r5    2   1   1   1   2
*
* Both capacitors are symmetric about the centre in rows and columns, so a
* linear gradient cancels in Cf1/Cf2 in either direction. A ring of dummy
* units (rows and columns 0 and 6) gives every active unit the same
* neighbours. Every dummy has both plates on vss, as drawn.

.subckt capbank z1 bp z2 hp vss

* Unit side 25.77u gives 1.000 pF (1.5 fF/um2 and 40 aF/um edge) on a 10 nm step.
.param unit_side = 25.77u

* Cf1, 16 units, top plate on z1
XC1_r1c2  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r1c3  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r1c4  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r2c1  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r2c2  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r2c4  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r2c5  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r3c1  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r3c5  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r4c1  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r4c2  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r4c4  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r4c5  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r5c2  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r5c3  z1  bp   cap_cmim  w={unit_side}  l={unit_side}
XC1_r5c4  z1  bp   cap_cmim  w={unit_side}  l={unit_side}

* Cf2, 8 units, top plate on z2
XC2_r1c1  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r1c5  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r2c3  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r3c2  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r3c4  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r4c3  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r5c1  z2  hp   cap_cmim  w={unit_side}  l={unit_side}
XC2_r5c5  z2  hp   cap_cmim  w={unit_side}  l={unit_side}

* Centre dummy
XCD_r3c3  vss vss  cap_cmim  w={unit_side}  l={unit_side}

* Dummy ring, rows and columns 0 and 6
XCD_r0c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c1  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c2  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c3  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c4  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c5  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r0c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r1c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r1c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r2c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r2c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r3c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r3c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r4c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r4c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r5c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r5c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c0  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c1  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c2  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c3  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c4  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c5  vss vss  cap_cmim  w={unit_side}  l={unit_side}
XCD_r6c6  vss vss  cap_cmim  w={unit_side}  l={unit_side}

.ends capbank
