# Wiring capacitance on the mirror nodes

With the extracted vdiba in the filter, Q at code 15 rose from 0.786 on the schematic to 0.928 at tt, over the 0.85 limit (signoff sim of signoff/biquad.toml, lp_ac, tt). The mirror nets da, ga, db and gb each carried about 175 fF of wiring and pm 100 fF. Every net that spans rows ran on a Metal4 trunk in the field at the left edge, and the mirrors, the output mirror and the bypass capacitors lay 150 to 250 um from the pair, so the mirror nets ran on long Metal3 tracks beside each other. Removing the C elements of single nets from the extracted netlist found two further paths that lifted Q. The tracks of vp and vn ran the width of the block beside vcml and vprp, and ibias ran one line away from db and from w where two track bands meet. Its 18 fF to those two nets alone added 0.02 to Q at tt.

The mirrors are now split by side. Each is interdigitated between its own dummies (XMA2 XMA XMA XMA2, and the same for B) on the side of its pair drains, with the cascodes and level shifts between the two, centred under the pair. XPM1, XPM2 and XJA sit in a well of their own between XPRN and the pair, XJB in one between the pair and XPRP, and the bypass capacitors XCBA and XCBB lie over the pair between the coupling capacitors. The nets da, ga, db, gb, pm, vp and vn are joined by trunks at their own devices instead of in the field, and their labels sit on those trunks. The two track bands of every channel are 1.8 um apart, and a single-finger gate gets a short poly strap.

The wiring capacitance per net, summed from the C elements of build/extracted/vdiba.spice, is given below.

| Net   | Before (fF) | After (fF) |
|-------|-------------|------------|
| da    | 167 | 43 |
| ga    | 172 | 58 |
| db    | 180 | 40 |
| gb    | 178 | 59 |
| pm    | 101 | 25 |
| vp    | 184 | 68 |
| vn    | 135 | 45 |
| ibias | 218 | 187 |

The bottom plate of each bypass capacitor is a mirror gate, which keeps ga and gb above da and db. The block measures 126,570 um² (127,013 um² before).

The lp_ac bench gives the figures below.

| Corner | f0 at code 0 (kHz) | Q at code 0 | f0 at code 15 (kHz) | Q at code 15 |
|--------|--------------------|-------------|---------------------|--------------|
| tt     | 16.5 | 0.701 | 125.1 | 0.822 |
| ff_hot | 17.6 | 0.725 | 125.3 | 0.849 |

signoff run of signoff/vdiba.toml passes, and kit_rules.py finds no violation. With the bands 2 um apart the secant search of vdiba_gm at ss_cold landed twice on the same printed z (0.530373) at code 15 and divided by zero, so ngspice reported errors although w was within 0.03 mV of vcm. The slope in that bench is computed before its convergence test, and any layout can meet the same case.

The bench now tests for convergence before it computes the slope.
