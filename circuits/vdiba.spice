* ============================================================================
* vdiba.spice  BD-QFG VDIBA with code-sliced inverting buffer
* ============================================================================
.subckt vdiba vp vn z w itail ibuf ibias rst b0 b1 b2 b3 vdd vss

* ----------------------------------------------------------------------------
* Bias from ibias
* ----------------------------------------------------------------------------
* 50 nA in, 25 nA a unit device. L of 16 um holds the copies within a few
* percent over their 0.1 to 0.9 V of drain voltage
XBD1  ibias ibias vss   vss  sg13_lv_nmos w=1u    l=16u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBD2  ibias ibias vss   vss  sg13_lv_nmos w=1u    l=16u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Common-mode replica sink, 125 nA, and QF-gate replica sinks, 7 nA together
* at tt (a narrow device carries about 2.5 times its W/L share of a unit)
XBS1  vcml  ibias vss   vss  sg13_lv_nmos w=5u    l=16u  ng=5 as=1.02p ad=0.85p ps=8.04u pd=6.7u
XBS4  vqb   ibias vss   vss  sg13_lv_nmos w=0.15u l=48u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XBS5  vqb   ibias vss   vss  sg13_lv_nmos w=0.15u l=40u  ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u

* Level-shift follower sinks, 100 nA each
XBS2  xa    ibias vss   vss  sg13_lv_nmos w=4u    l=16u  ng=4 as=0.85p ad=0.68p ps=6.7u  pd=5.36u
XBS3  xb    ibias vss   vss  sg13_lv_nmos w=4u    l=16u  ng=4 as=0.85p ad=0.68p ps=6.7u  pd=5.36u

* Pseudo-resistor bias, three times the sink inside each pseudo-resistor.
* Same narrow device as that sink, so the ratio holds at every corner
XBS6  vprp  ibias vss   vss  sg13_lv_nmos w=0.15u l=24u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XBS7  vprp  ibias vss   vss  sg13_lv_nmos w=0.15u l=24u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XBS8  vprp  ibias vss   vss  sg13_lv_nmos w=0.15u l=24u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Common-mode and QF-gate bias replica
* ----------------------------------------------------------------------------
* One buffer load unit at its quiescent 125 nA, so vcml sits at vcm
XRL   vcml  vcml  vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input-pair replica at zero source-bulk bias, well below the pair's density
* at mid code, so the pair's sources settle about 0.1 V above the bulks. That
* keeps the pair saturated over the level-shifted mirror at 1.08 V and -40 C
XQR   vqb   vqb   vcml  vcml sg13_lv_pmos w=16u   l=1u   ng=2 as=3.4p  ad=2.72p ps=22.7u pd=19.4u

* Pseudo-resistor bias diode, 17 nA at tt
XPRB  vprp  vprp  vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* QF-gate level buffer. vqb carries a few nA and cannot pull 20 pF of gates
* and coupling plates down from vdd within the reset, nor take the
* pseudo-resistors' current while the gates are far off. A PMOS-input
* follower copies it to vqf, which holds the pseudo-resistors and is the
* reset level. Its offset moves both gates alike, so it sets no input
* offset. One itail unit keeps it live; rst adds eight more so that it
* slews the gates by 0.7 V within some 20 us of the reset
XQT   qs    itail vdd   vdd  sg13_lv_pmos w=3.2u  l=8u   ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
XQTB  qsb   itail vdd   vdd  sg13_lv_pmos w=25.6u l=8u   ng=8 as=5.82p ad=4.86p ps=35.6u pd=28.6u
XQTS  qs    rstb  qsb   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Pair in its own well on qs, 8u/1u keeps its offset near 5 mV
XQ1   qd    vqb   qs    qs   sg13_lv_pmos w=8u    l=1u   ng=2 as=1.7p  ad=1.36p ps=12.7u pd=10.4u
XQ2   vqf   vqf   qs    qs   sg13_lv_pmos w=8u    l=1u   ng=2 as=1.7p  ad=1.36p ps=12.7u pd=10.4u
* NMOS mirror, narrow and long so the diode keeps its drain above 3 UT at ff
* and 85 C, which halves the follower's error there
XQ3   qd    qd    vss   vss  sg13_lv_nmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ4   vqf   qd    vss   vss  sg13_lv_nmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 pF puts the output pole below the mirror pole while rst is low
XCQ   vqf   vss   cap_cmim w=17.8u l=17.8u

* ----------------------------------------------------------------------------
* Reset control
* ----------------------------------------------------------------------------
XRI1  rstb  rst   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.1p ad=0.1p  ps=1.28u pd=1.28u
XRI2  rstb  rst   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Quasi-floating gates
* ----------------------------------------------------------------------------
* Coupling capacitors, 15 pF in three 5 pF parts, each under the kit's largest
* MIM. The pseudo-resistors pass tenfold the gate leakage at 85 C only with this
* much capacitance holding the input corner below 100 Hz
XCP1  gp    cip   cap_cmim w=57.7u l=57.7u
XCP2  gp    cip   cap_cmim w=57.7u l=57.7u
XCP3  gp    cip   cap_cmim w=57.7u l=57.7u
XCN1  gn    cin   cap_cmim w=57.7u l=57.7u
XCN2  gn    cin   cap_cmim w=57.7u l=57.7u
XCN3  gn    cin   cap_cmim w=57.7u l=57.7u

* Capacitor inputs: the inputs in use, vcml while rst is high. The gates then
* store no input difference when rst falls
XSP1  vp    rstb  cip   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2  vp    rst   cip   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP3  vcml  rst   cip   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN1  vn    rstb  cin   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN2  vn    rst   cin   vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN3  vcml  rst   cin   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pseudo-resistors to the buffered level vqf
XPRP  gp    vqf   vprp  ibias vdd   vss   vdiba_pr
XPRN  gn    vqf   vprp  ibias vdd   vss   vdiba_pr

* Reset switches to vqf, long so that their off leakage stays under the
* pseudo-resistors'; on, they still pass microamps, well over the buffer's slew
XRSP  gp    rst   vqf   vss  sg13_lv_nmos w=0.15u l=1u   ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XRSN  gn    rst   vqf   vss  sg13_lv_nmos w=0.15u l=1u   ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* Tail: itail into a diode, x1.25 into each half. With the light degeneration
* below this sets the f0 range, and the mirrors carry little current for the
* transconductance, which keeps their share of the offset small at code 0
XTD   itail itail vdd   vdd  sg13_lv_pmos w=3.2u  l=8u   ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
XTA   sa    itail vdd   vdd  sg13_lv_pmos w=4u    l=8u   ng=2 as=0.85p ad=0.68p ps=6.7u  pd=5.36u
XTB   sb    itail vdd   vdd  sg13_lv_pmos w=4u    l=8u   ng=2 as=0.85p ad=0.68p ps=6.7u  pd=5.36u

* Bulk-driven pair, each device in its own n-well on its input. L stays at
* 1 um, because the gate tunneling of a longer pair outweighs the
* pseudo-resistors at -40 C and the operating point search then fails at
* ss_cold (from L = 1.5 um)
XPA   da    gp    sa    vp   sg13_lv_pmos w=30u   l=1u   ng=4 as=7.65p ad=5.1p  ps=47u   pd=31.4u
XPB   db    gn    sb    vn   sg13_lv_pmos w=30u   l=1u   ng=4 as=7.65p ad=5.1p  ps=47u   pd=31.4u

* Source degeneration on the QF gates, five times the pair's W/L, a factor
* near 1.4 at every code. A factor near 2 refers the mirrors' mismatch to
* the input through too small a transconductance and misses the offset row
* at code 0
XDA   sa    gp    mid   vp   sg13_lv_pmos w=48u   l=0.3u ng=6 as=11.5p ad=9.12p ps=66.9u pd=50.3u
XDB   mid   gn    sb    vn   sg13_lv_pmos w=48u   l=0.3u ng=6 as=11.5p ad=9.12p ps=66.9u pd=50.3u

* NMOS mirrors at W/L of 0.1 and 68 um2. At code 0 each carries some 33 nA,
* near weak inversion, and their mismatch sets most of the LP offset there.
* The area is as large as the cascode source capacitors can take back the
* lag of the gates at every corner
XMA   da    ga    vss   vss  sg13_lv_nmos w=2.6u  l=26u  ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMA2  za    ga    vss   vss  sg13_lv_nmos w=2.6u  l=26u  ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMB   db    gb    vss   vss  sg13_lv_nmos w=2.6u  l=26u  ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMB2  zb    gb    vss   vss  sg13_lv_nmos w=2.6u  l=26u  ng=1 as=0.88p ad=0.88p ps=5.88u pd=5.88u

* Output copies cascoded from the mirror inputs. z and pm sit up to 0.35 V
* apart, and without the cascodes the copies' output conductance turned that
* into the code-0 offset. Wide, so that the copies' drains sit some 20 mV
* higher, where the cascodes' drain-induced shift between z and pm moves the
* copies' ratio less
XCA   z     da    za    vss  sg13_lv_nmos w=16u   l=1u   ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XCB   pm    db    zb    vss  sg13_lv_nmos w=16u   l=1u   ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u

* Cascode source capacitors. Each cascode source follows its mirror input,
* so the capacitor's current s C v(da) adds to the copy and puts a zero near
* the mirror input pole. Both are set by the mirror's gm and track over code
* and corner. Without them that pole took some 10 deg of the filter loop's
* phase margin at code 15. 1.27 pF takes back the lag of the gates, the
* bypass below and the mirror input's wiring, and 1.45 pF on the vn side also
* that of the output mirror. The MIM corners move them against the gates, so
* larger mirrors, with more capacitance here, spread Q over the corners by
* more than they gain
XCZA  za    vss   cap_cmim w=29u l=29u
XCZB  zb    vss   cap_cmim w=31u l=31u

* Level shift: each input drain sits the difference of two Vgs above its
* mirror gate, a follower at 75 nA against a diode at 25 nA and 2.25 times its
* width. Both share one source node, so the thresholds cancel. The wider
* diode keeps the mirror inputs above 3 UT at ff_hot with the lighter tail
XLA   vdd   da    xa    vss  sg13_lv_nmos w=4u    l=2u   ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XKA   ga    ga    xa    vss  sg13_lv_nmos w=9u    l=2u   ng=2 as=3.06p ad=1.53p ps=19.4u pd=9.68u
XLB   vdd   db    xb    vss  sg13_lv_nmos w=4u    l=2u   ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XKB   gb    gb    xb    vss  sg13_lv_nmos w=9u    l=2u   ng=2 as=3.06p ad=1.53p ps=19.4u pd=9.68u

* Diode currents, 25 nA
XJS   lsp   ibias vss   vss  sg13_lv_nmos w=1u    l=16u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XJD   lsp   lsp   vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XJA   ga    lsp   vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XJB   gb    lsp   vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bypass from each mirror input to its gates, 1.35 pF against some 0.9 pF on
* the gates, so that the follower loop acts as a diode near its 2 MHz peak.
* The thickest tail of a Q setting at code 0, ff_hot, peaks most. A larger
* bypass loads the mirror input with the gates and lifts Q at code 15
XCBA  da    ga    cap_cmim w=30u l=30u
XCBB  db    gb    cap_cmim w=30u l=30u

* Output mirror at W/L of 0.1, turns the vn side around into z. 19.6 um2
* each: at 10 um2 its mismatch gave 3.4 mV of the LP offset's 7.3 mV sigma;
* 4 times the area lifted Q at code 15 by 0.09 and took 6 deg of the loop's
* phase margin at tt through the pm pole, twice takes 2 deg
XPM1  pm    pm    vdd   vdd  sg13_lv_pmos w=1.4u  l=14u  ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
XPM2  z     pm    vdd   vdd  sg13_lv_pmos w=1.4u  l=14u  ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u

* ----------------------------------------------------------------------------
* Inverting buffer
* ----------------------------------------------------------------------------
* Tail: ibuf into a diode, x10
XBFD  ibuf  ibuf  vss   vss  sg13_lv_nmos w=2u    l=4u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBFT  tail  ibuf  vss   vss  sg13_lv_nmos w=24u   l=4u   ng=12 as=4.42p ad=4.08p ps=32.8u pd=29.8u

* Reference side, one fixed load
XBL2  dref  dref  vdd   vdd  sg13_lv_pmos w=8u    l=1u   ng=2 as=1.7p  ad=1.36p ps=12.7u pd=10.4u

* Reference input level
XRB   bref  vcml  vdd   vdd  sg13_lv_pmos w=0.4u  l=8u   ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XRN   bref  bref  vss   vss  sg13_lv_nmos w=0.15u l=16u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* Slices: a base of two units always on, then 1, 2, 4 and 8 units switched
* with the code, so every unit keeps its density and the swing holds at every
* code. A unit is one input device, one reference device and one load. The
* switches sit in sources, where they carry DC but see no signal swing.
* The DAC runs every leg while rst is high, so every slice is on then too:
* en = b OR rst, from a NOR (series PMOS twice as wide) and an inverter a bit
Xs0a  w     z     bref  dref  tail  vdd   vss   vdiba_unit
Xs0b  w     z     bref  dref  tail  vdd   vss   vdiba_unit
XI0a  en0m b0    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI0b  en0b rst   en0m  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI0c  en0b b0    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI0d  en0b rst   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI0e  en0  en0b  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XI0f  en0  en0b  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
Xs1a  w     z     bref  dref  tail  en0   en0b  vdd   vss   vdiba_unit_switched
XI1a  en1m b1    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI1b  en1b rst   en1m  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI1c  en1b b1    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI1d  en1b rst   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI1e  en1  en1b  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XI1f  en1  en1b  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
Xs2a  w     z     bref  dref  tail  en1   en1b  vdd   vss   vdiba_unit_switched
Xs2b  w     z     bref  dref  tail  en1   en1b  vdd   vss   vdiba_unit_switched
XI2a  en2m b2    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI2b  en2b rst   en2m  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI2c  en2b b2    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI2d  en2b rst   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI2e  en2  en2b  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XI2f  en2  en2b  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
Xs4a  w     z     bref  dref  tail  en2   en2b  vdd   vss   vdiba_unit_switched
Xs4b  w     z     bref  dref  tail  en2   en2b  vdd   vss   vdiba_unit_switched
Xs4c  w     z     bref  dref  tail  en2   en2b  vdd   vss   vdiba_unit_switched
Xs4d  w     z     bref  dref  tail  en2   en2b  vdd   vss   vdiba_unit_switched
XI3a  en3m b3    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI3b  en3b rst   en3m  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XI3c  en3b b3    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI3d  en3b rst   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XI3e  en3  en3b  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XI3f  en3  en3b  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
Xs8a  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8b  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8c  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8d  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8e  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8f  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8g  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
Xs8h  w     z     bref  dref  tail  en3   en3b  vdd   vss   vdiba_unit_switched
.ends vdiba

* ----------------------------------------------------------------------------
* Buffer unit, always on
* ----------------------------------------------------------------------------
.subckt vdiba_unit w z ref dref tail vdd vss
* Moderate inversion sets the gain near one against the load
XN1   w     z     tail  vss  sg13_lv_nmos w=0.5u  l=6u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2   dref  ref   tail  vss  sg13_lv_nmos w=2u    l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 125 nA at about 0.15 V overdrive, for 120 mV of down swing
XL    w     w     vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vdiba_unit

* ----------------------------------------------------------------------------
* Buffer unit, switched by one code bit
* ----------------------------------------------------------------------------
.subckt vdiba_unit_switched w z ref dref tail en enb vdd vss
XN1   w     z     s1    vss  sg13_lv_nmos w=0.5u  l=6u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2   dref  ref   s2    vss  sg13_lv_nmos w=2u    l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL    w     w     sl    vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switches, a few mV of drop at the unit's current
XS1   s1    en    tail  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2   s2    en    tail  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL   sl    enb   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vdiba_unit_switched

* ----------------------------------------------------------------------------
* Pseudo-resistor, symmetric for either sign
* ----------------------------------------------------------------------------
.subckt vdiba_pr a b pbias ibias vdd vss
* Anti-series pair with its own n-well on the middle node. A gate held a
* fixed Vsg below m gives Is tanh(V / 2 UT) for either sign of V. Wide and
* short, so that the gate stays above vss at ss and -40 C, where vqf is 0.25 V
XA    a     g     m     m    sg13_lv_pmos w=14.4u l=0.3u ng=8 as=3.06p ad=2.45p ps=21.4u pd=17.1u
XB    b     g     m     m    sg13_lv_pmos w=14.4u l=0.3u ng=8 as=3.06p ad=2.45p ps=21.4u pd=17.1u

* Floating gate bias. Only the gate of XF sits on m, so no DC current is
* drawn from it. The loop XF, XD1, XD2 sets Vsg(XA) = Vsg(XD1) + Vsg(XD2) -
* Vsg(XF), so Is follows the sink current. XF runs at some 65 times the
* density of XD1, which lifts XD2's Vsg above XA's. At ff and 85 C XA runs at
* -0.1 V of Vsg, and XD2 still at 36 mV
XF    vss   m     f     f    sg13_lv_pmos w=0.6u  l=1u   ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XD1   f2    f2    f     f    sg13_lv_pmos w=20u   l=1u   ng=4 as=5.1p  ad=3.4p  ps=32u   pd=21.4u
XD2   g     g     f2    f2   sg13_lv_pmos w=14.4u l=0.3u ng=8 as=3.06p ad=2.45p ps=21.4u pd=17.1u

* Chain currents, 3 and 1 narrow sink units, 5.4 nA a unit at tt
XI1   f     pbias vdd   vdd  sg13_lv_pmos w=1u    l=8u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2   g     ibias vss   vss  sg13_lv_nmos w=0.15u l=24u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends vdiba_pr
