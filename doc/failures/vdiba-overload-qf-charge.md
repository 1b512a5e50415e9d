# QF Gates Charged by an Input Held at a Rail

Review entry R22 found that an input held at the negative rail leaves charge on VDIBA1's QF gates. The overload bench (benches/overload.sp) holds in_lp at vss (rail 0) or at vdd (rail 1) for 0.5 ms through 10 kOhm at code 8 and reads out - in_lp 1 ms after the release. Before the fix it gave the figures below (`signoff sim signoff/biquad.toml overload --corner CORNER --at rail=R` on the tree before the fix, vdiba and capbank extracted, tune_dac schematic). The row allows ±10 mV. The review's own case (in_lp at 0.04 V, ss_cold) gave +26.8 mV; the bench takes the source all the way to the rail.

| Corner | Rail 0: error, gn shift | Rail 1: error, gn shift |
|---|---|---|
| tt | +88.8 mV, +106.7 mV | -25.9 mV, -30.2 mV |
| ss_cold | +54.3 mV, +63.3 mV | -29.2 mV, -34.8 mV |
| ss_hot | +39.5 mV, +48.9 mV | -17.7 mV, -24.4 mV |
| ff_hot | +118.2 mV, +136.1 mV | -35.4 mV, -46.0 mV |
| ff_hot_lowv | +108.2 mV, +125.9 mV | -35.4 mV, -48.0 mV |

A step of the input moves gn by the same amount, because gn is coupled to in_lp through 15 pF. Rail 0 took gn to -0.28 V at ss_cold (vqf 0.25 V, vcm 0.54 V) and to -0.10 V at ff_hot (vqf 0.81 V, vcm 0.92 V). Rail 1 took it to 0.79 V at ss_cold and 1.21 V at ff_hot. gp moves with out, so it never left the rails, and its shift 1 ms after the release is out's error seen through its own coupling capacitor.

## Where the charge went

A copy of the schematic vdiba with a 0 V source in series with every element on gn and gp, integrated from 90 us to 1 ms after the release, at ss_cold:

- Rail 0: the reset switch XRSN, a thin-oxide NMOS of 0.15u/1u with its gate at vss, put 0.875 pC into gn through its channel (its junction to the substrate passed 5 aC). With gn 0.28 V below its gate it runs in weak inversion from the gn side, 1 to 15 nA. The coupling capacitors took 0.884 pC, a gn shift of 59 mV. The pair and degeneration gates gave -26 fC (gate tunnelling) and the pseudo-resistor +17 fC.
- Rail 1: the pseudo-resistor XPRN took 0.270 pC off gn; the switch and the gates gave under 4 fC. Its middle node m follows the higher of its two ends, so m rose to 0.77 V, and the follower node f = m + Vsg(XF) ran into vdd under its source XI1. The fixed sink XI2 then pulled the element's gate g down, Vsg of the conducting device rose 75 mV over its bias and the element passed some 0.5 nA for the whole 0.5 ms.
- Extracted, rail 1 at ss_cold still lost 0.37 pC after the sink was fixed (-22.3 mV): the drawn wiring put some 20 fF from g to fixed nets, so g, held by a few nA, lagged m by up to 0.4 V for about 4 us after the step, and the element passed near 0.1 uA.

The junctions on the QF node below vss and the gate tunnelling of the pair were measured and are not the path.

## Fix Tried

- Each reset switch was made a thick-oxide NMOS (sg13_hv_nmos 1u/1u, gate rst) in parallel with a thin-oxide PMOS (1u/0.13u, gate rstb, well on vdd). The thick-oxide threshold keeps the NMOS off with gn 0.28 V below its gate (under 30 fC per overload at every corner); it passes the reset level where vqf is low (ss, -40 C), and the PMOS passes it where vqf is high (ff, 85 C). A minimum-length thin-oxide NMOS was tried first: it held ss_cold to +4.2 mV but still put 0.91 pC into gn at ff_hot (+55 mV, schematic).
- The pseudo-resistor's sink XI2 copied half of XF's current through a new diode XH (two fingers of XI2's size, 0.15u/24u each) instead of taking a fixed share of ibias. When XI1 runs out of room, XF, XH and XI2 starve together, Is falls with XI1's current and the element turns off instead of on.
- A PMOS capacitor XC (5u/4u, gate g, the rest on m) in the element's own well bootstrapped g to m, so g follows a step of m at once.

The change met the overload row at every corner (below), but it is not in the product. With it, the offset row's 40 fixed-seed samples at tt gave 26.8 mV at 3 sigma against the specification's 25 mV, and 76 samples of a 200-sample run gave a sigma of 8.33 mV, against 7.03 mV in the 200-sample record of the design without it (doc/records/offset200.md); the 200-sample run was stopped there for time. The HP gain a decade above the BP peak at code 0 also fell from -2.917 to -3.041 dB at ff_hot (modes runs, extracted), under its -3 dB row, from the wiring that the new devices added. Narrowing the PMOS switches to 0.3u moved neither (26.7 mV, -3.038 dB). The record Overload Recovery in doc/attempts holds the attempts, and the row stands on the pending list.

## With the Change

The same bench with the change (`signoff sim signoff/biquad.toml overload --corner CORNER --at rail=R`, vdiba and capbank extracted, tune_dac schematic). The error before the step (start_error_mv) is the filter's own offset at that corner.

| Corner | Error before the step | Rail 0: error, gn shift | Rail 1: error, gn shift |
|---|---|---|---|
| tt | -1.90 mV | +2.13 mV, +8.8 mV | +1.19 mV, -1.1 mV |
| ss_cold | +0.39 mV | +2.92 mV, +4.5 mV | +0.36 mV, -2.0 mV |
| ss_hot | +0.14 mV | +2.16 mV, +5.2 mV | +0.49 mV, -2.4 mV |
| ff_hot | -3.55 mV | +4.61 mV, +19.4 mV | -9.10 mV, -16.5 mV |
| ff_hot_lowv | -1.88 mV | +3.80 mV, +16.4 mV | -8.51 mV, -16.3 mV |

What is left at 85 C on the fast process is the pseudo-resistor's own current near its saturation (Is some 0.4 nA at ff_hot) over the 0.5 ms with 0.4 to 0.9 V across it, about 0.15 pC, and 0.05 to 0.1 pC through the gates of the pair and the degeneration (schematic trace at ff_hot); the element takes it back with a time constant of about 2 ms (15 pF times 2 UT over Is, by calculation). Rail 1 at ff_hot keeps 0.9 mV to the row's limit.

The 10 ms record at ss_cold with the change (`make overload10` on that design; the committed record is of the product without it), before the step +0.39 mV:

| Rail | Error at 1 ms | 5 ms | 10 ms | gn shift at 1, 5, 10 ms | gp shift at 1 ms |
|---|---|---|---|---|---|
| 0 (vss) | +2.92 mV | +2.81 mV | +2.67 mV | +4.5, +3.3, +2.3 mV | +4.0 mV |
| 1 (vdd) | +0.36 mV | +0.36 mV | +0.36 mV | -2.0, -1.5, -1.0 mV | -2.0 mV |

The new devices move the pseudo-resistor's current a little: the QFG corner is 11.8 Hz at ss_cold and 92.7 Hz at ff_hot (82.1 Hz before), pr_ratio at most 1.123 (ss_cold), pr_margin at least 14.0 at ss_hot (33.6 before: the QF node's leakage there rose from 2.0 to 5.2 pA, of which the off PMOS of the reset switch, 1u/0.13u with its gate at vdd, gives some 3.3 pA in a DC run of the device alone), qfg_error at most 4.7 mV (ss_hot, 2.1 mV before), all within their rows (qfg runs). A narrower PMOS would take most of that leakage back at the cost of reset current at tt and ff; it was not tried. The locked lp_ac rows hold at tt and ss_cold, start-up settles in 71 to 98 us (startup runs; 68 to 91 us before), the DC error after a power-up under a tone is -0.92 to -1.56 mV (startup_signal runs; -0.83 to -1.40 mV before), and the drawn vdiba is DRC and LVS clean (`signoff run signoff/vdiba.toml`), 571.34 by 233.73 um against 560.61 by 230.19 um before.
