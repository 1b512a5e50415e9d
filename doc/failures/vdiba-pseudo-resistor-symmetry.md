# One-sided pseudo-resistors

Each QF gate was held by one PMOS pseudo-resistor with its gate on a ground-referenced bias (vprc). When the gate fell below vqf the device sourced only its saturation current of about 5 pA, against some 35 pA of gate leakage from the input pair, so the gate sat 75 mV below vqf at ff_hot, code 0. At ss_cold the bias node collapsed to 8 mV and the gates sat 25 mV high. Such an element also rectifies a tone, because it passes far more current for one sign of voltage than for the other, and under the 200 mVpp tone the gates drifted low over milliseconds. Both were found by reading the operating point of the qfg run and the start_offset row.

Each pseudo-resistor is now the subcircuit vdiba_pr. Two PMOS in anti-series have their n-well on the middle node m and their gates a fixed Vsg below m, so the element conducts Is tanh(V / 2 UT) for either sign. The gate bias floats on m through a follower whose gate is the only device on m, so no DC current is drawn from it, and a translinear loop of three PMOS sets the Vsg from a narrow sink current. Is follows the process like the leakage does, as listed below (qfg runs, schematic, with the stand-in pair of 30u/6u and degeneration of 7.5u/1.5u).

| Corner | Is | Leakage, worst code | pr_ratio | qfg_error_mv | lf_corner_hz |
|---|---|---|---|---|---|
| tt | 117 pA | 23.9 pA | 1.028 | 10.7 | 23.1 |
| ss_cold | 35 pA | 12.6 pA | 1.147 | 14.3 | 10.1 |
| ss_hot | 67 pA | 10.1 pA | 1.012 | 9.7 | 10.1 |
| ff_hot | 424 pA | 34.0 pA | 1.021 | 4.1 | 81.9 |
| ff_hot_lowv | 420 pA | 40.3 pA | 1.020 | 6.9 | 65.9 |

The pair is wide and short (eight fingers of 1.8u/0.3u) because vqf is only 0.25 V at ss_cold, and the bias must keep the gate above the sink's saturation voltage there. At ss_cold the sink still sits at about 4 UT, which sets the ratio of 1.15.

Tenfold the 85 C leakage and a corner below 100 Hz could not both be had with 10 pF coupling capacitors, which gave 134 Hz at ff_hot with Is near 470 pA. The sizing above assumes 15 pF.

With the input pair as built (30u/1u, degeneration 16u/0.3u) and the 15 pF coupling capacitors, the qfg runs (schematic, five corners) give a QF gate error of at most 3.2 mV, pr_ratio of at most 1.146 (ss_cold), pr_margin of at least 13.3 and a corner of at most 83 Hz (ff_hot).
