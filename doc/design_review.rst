==============================================
Design Review of the Current-Tuned VDIBA Biquad
==============================================

1 Plan Review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported only faults they could show. The findings, the fix taken in this design and the run that covers each are listed below. Run names are benches of ``signoff/biquad.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop holds out at half the supply, so a diode-loaded buffer sized for one corner either starves (out pole below f0 at ss_cold, oscillation) or cannot pull out low enough (ff_hot, the loop rails).
     - blocking
     - A replica of the buffer's output branch sets vcm, and every input sits at vcm, so the load always carries its share of the DAC tail.
     - stability and lp_ac at codes 0 and 15; headroom prints the supply current of vdiba and the bandwidth
   * - R2
     - A 150 mV swing within 10% of gain needs some 84 uW of buffer current.
     - blocking
     - The buffer runs with its tail five times its output branch, for at least 120 mV of down swing before the gain halves. The loop absorbs the buffer's gain error.
     - headroom at codes 0 and 15; thd
   * - R3
     - The 10 kOhm source on the unused capacitor inputs adds zeros near 1 and 2 MHz and pulls Q to 0.47 at ss_cold.
     - blocking
     - Unused capacitor inputs are tied to vss in every bench. Only the driven input sees 10 kOhm.
     - lp_ac, modes
   * - R4
     - The QF gates keep their power-up charge and hold out some 0.3 V off for milliseconds to seconds.
     - high
     - A power-up pulse ties each QF gate to its bias level while the bias settles. The start-up row times out to within 10 mV of in_lp.
     - startup, with gates started at 0 V and at vdd
   * - R5
     - A DC sweep reports a starved buffer's gain as healthy.
     - high
     - The headroom bench runs codes 0 and 15 and prints the supply current of vdiba and the bandwidth into the real load beside the swing.
     - headroom
   * - R6
     - At DC the offset is referred through the bulk alone, so small pair devices give 55 mV at 3 sigma.
     - high
     - Low degeneration factor and large pair and mirror devices.
     - offset, 40 samples (still missed, see section 3)
   * - R7
     - Degeneration biased from a fixed current shrinks the gm span from 8.5 to 3.2.
     - high
     - The degeneration gates ride on the QF gates, so the degeneration factor does not move with the code.
     - lp_ac
   * - R8
     - Buffer 1's distortion reaches out with only about 20 dB of loop suppression.
     - medium
     - Each buffer alone is held under -25 dB at 100 mV.
     - thd
   * - R9
     - The power budget left out the DAC copy branches.
     - medium
     - The receiving mirrors multiply by 4 and the budget counts the copies.
     - power
   * - R10
     - With both buffer poles at 10 x f0, Q reads 0.87 at the -90 degree point.
     - blocking
     - The w1 buffer sees only about 0.5 pF and VDIBA1's tail is 5/6 of VDIBA2's, which centres Q near 0.75.
     - lp_ac
   * - R11
     - A plain pseudo-resistor conducts three decades less at -40 C, so gate current can set the QF gate level.
     - high
     - Bias-controlled pseudo-resistors, whose conductance is set by a replica current.
     - qfg prints the gate's DC error beside the corner

2 Second Review
===============

A second reading of the plan found four cases. Each was run on the transistors at tt, and all four held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Case
     - Outcome
     - Row
   * - 1
     - The reset stores the loop's unsettled error on the QF gates. At code 0 the integrator needs some 300 us to slew, longer than the pulse.
     - Held for the plan, and still open. While rst is high, every DAC leg and buffer slice is now on, so the loop settles at the full-code tails before the gates are released. A quiet start at code 0 now leaves -3.4 mV at 1.2 ms (tt, 1.08 V, -40 C), against about 90 mV at tt, 1.2 V and 27 C before the change (hand runs of the startup_signal deck with the tone set to zero, schematic). Under the tone the row is still missed (-20.8 mV at tt, startup_signal run, schematic), from the -12.5 mV offset at code 0 and the pseudo-resistors' rectification of the tone (design failure note "Start-up at code 0 left the loop's error on the QF gates").
     - start_offset, from startup_signal (code 0, 200 mVpp 5 kHz tone during power-up, 1.08 V, -40 C)
   * - 2
     - A single buffer load cannot give 120 mV of swing at both code 0 and code 15.
     - Fixed. The buffer loads and input devices are slices switched by the code, so their current density is the same at every code.
     - buffer_headroom at codes 0 and 15
   * - 3
     - On a slow supply ramp the pulse ends before the bias is valid.
     - Fixed. The timer is held discharged until a replica of the DAC's tail switch has headroom and the PMOS mirror carries its current. On a 10 ms ramp to 1.08 V at tt and -40 C (startup_slow run, schematic), rst falls at 7.3 ms with vdd at 0.79 V, and out is within 10 mV of in_lp at the end of the ramp.
     - settle_slow, from startup_slow (code 0, 10 ms ramp, 1.08 V, -40 C)
   * - 4
     - No transistor bench drives the BP or HP input, so swapped capacitor inputs would pass every row.
     - Fixed. The modes bench drives in_bp and in_hp through 10 kOhm at codes 0 and 15 and checks the BP peak, its phase and the HP pass and stop gains.
     - bp_peak, bp_phase, hp_pass and hp_stop rows at codes 0 and 15

3 Review of the First Cut
=========================

The first cut was read as a design review: its netlists, the operating point of every key node at the corners and the THD waveforms of the internal nodes. A further review of the revised plan worked cases through with single-device runs. The cases, under the review entries R12 to R21 where they have one, are listed below with the fix taken and the run or row that covers each. Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12, case 1
     - At ss_cold, code 8, the 200 mVpp tone moves both inputs of each transconductor together. A follower lifted the input devices' drains by one NMOS Vgs (233 mV), leaving 88 mV of source-drain voltage at rest and 8 mV at the negative peak. THD was -27.9 dB.
     - blocking
     - The lift is the difference of two NMOS Vgs on one source node (a follower at 75 nA against a diode at 25 nA), so the thresholds cancel, and the mirrors run at W/L of 0.1 (design failure note "Mirror level shift set by a threshold").
     - pair_headroom (thd prints the least source-drain voltage of the input devices over the record, in UT), thd
   * - R13, case 2
     - At ff_hot, code 0, the follower ran at -34 mV of Vgs and the mirror diode at 54 mV (1.8 UT).
     - high
     - The same level shift. The mirror input keeps at least 3 UT at every corner and code.
     - mirror_input_vds, from mirror_loop at codes 0 and 15
   * - R19, cases 2 and 9
     - The follower and the mirror gates form a local two-pole loop that peaks near 2 MHz.
     - blocking
     - A MIM capacitor from each mirror input to its gates carries the gates at high frequency (design failure note "Ringing in the level-shifted mirror").
     - mirror_peaking, from mirror_loop at codes 0 and 15
   * - R14, case 3
     - The buffer's input device rested with its drain at the reference gate's level, so its drain-source voltage was the reference device's Vgs (0.24 V at ff_hot_lowv). The buffer alone gave -25.5 dB at 100 mV peak and the filter -32.3 dB.
     - blocking
     - The reference input takes its own level, bref, which holds the tail node near 0.1 to 0.15 V, and the tail is six times the output branch (design failure note "Buffer input device out of headroom at 85 C"). The buffer alone still misses the -45 dB budget at code 0, where the out load's current sets it (attempts record "Buffer THD Against the -45 dB Budget").
     - thd at every corner; buffer_thd, from headroom at codes 0 and 15
   * - R15, case 4
     - At ss_cold, code 15, the headroom bench's operating point search failed and its transient fallback ended inside the power-up pulse.
     - high
     - The power-up pulse has two DC states. Every bench now allows 1000 Newton iterations, finds a failed operating point by a 1 ms first-order transient that passes the pulse, and the headroom deck starts from the released timer. The check that rst is low stays (design failure note "Operating point at ss_cold").
     - buffer_headroom at five corners
   * - R16, R20, R21, case 5
     - Pair and mirror devices of 32 um2 gave -40.4 mV at 3 sigma. A wider pair leaks more gate current, and a large PMOS output mirror at the same W/L pulls its pole toward f0.
     - blocking
     - The mirrors run at W/L of 0.1 (NMOS 2.6u/26u, PMOS 1.4u/14u), the output copies are cascoded, the degeneration factor is 1.4 on a tail of 1.25 itail, and the pseudo-resistors are larger. The pair stays at 30u/1u, because a longer pair's gate tunneling set the QF gates at -40 C (design failure notes "Transconductor offset" and "Offset at Code 0"). The sign-off run gives -18.7 mV at code 8 and -21.6 mV at code 0, each at 3 sigma of 40 samples (tt, vdiba and capbank extracted).
     - offset and offset_code0, 40 samples each in CI; 200 samples by make offset200
   * - R17, case 6
     - A one-sided pseudo-resistor let the pair's gate leakage set the QF gate (75 mV off at ff_hot, code 0) and would rectify the tone.
     - high
     - Two PMOS in anti-series with their well on the middle node and their gates on a floating bias that carries the replica's Vsg, so the element conducts the same for either sign. Coupling capacitors of 15 pF keep the corner below 100 Hz at the higher conductance (design failure note "Pseudo-resistor symmetry").
     - pr_symmetry, qfg_error, pr_margin, qfg_corner from qfg; start_offset; make thd20
   * - Case 7
     - Code 0 carried -12.5 mV of systematic offset at tt, most of start_offset.
     - high
     - The NMOS output copies sat at different drain voltages (z and pm). They are now cascoded, which leaves -0.2 mV at code 0 (design failure note "Systematic offset at code 0").
     - start_offset, offset
   * - R18, case 8
     - The lowest f0 at code 15 came at ss, 1.08 V, 85 C with the high MIM capacitance, a corner that CI did not run.
     - high
     - The corner ss_hot was added to the lock, and every row runs at five corners.
     - every row at five corners
   * - Case 9
     - The QF-level follower and the mirror loop are feedback amplifiers whose stability no bench showed.
     - high
     - qf_follower prints the follower's loop phase margin at codes 0 and 15 and in reset, and mirror_loop the mirror's peaking.
     - qf_follower_margin, mirror_peaking
   * - Case 10
     - Every bench repeated the same supplies, reference, code pins and vcm source.
     - low
     - benches/common.spice holds them, and each bench keeps only its own lines.
     - every bench

4 Review of the Drawn Filter and of the Q Setting
=================================================

The filter with vdiba and capbank extracted was run outside its benches, at five more corners, under a supply ripple, through code steps and through input overloads, and the plan for the Q setting and power-down was worked through by hand. The cases that belong to the Q setting and to the filter as built are listed below (R22 to R26, R28 and R31 to R33), with the fix taken and the run or row that covers each. Every figure is from ``signoff sim signoff/biquad.toml`` with vdiba and capbank extracted and tune_dac as a schematic, unless a case says otherwise. R27, R29 and R30 belong to power-down and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - An input taken to a rail leaves charge on VDIBA1's QF gates. At ss_cold, code 8, in_lp from vcm to 0.04 V for 0.5 ms through 10 kOhm left out +26.8 mV off in_lp 1 ms after the release and +26.0 mV after 5 ms. The overload bench, which takes the source to the rail itself, gives errors of tens of millivolts with in_lp at either rail (datasheet, Input Overload).
     - high, open
     - Traced by a 0 V source in series with every element on gn and gp (design failure note "QF Gates Charged by an Input Held at a Rail"). With in_lp at vss, gn falls 0.28 V below the gate of its thin-oxide reset NMOS, which conducts from the gn side (0.88 pC at ss_cold). With in_lp at vdd, the pseudo-resistor's bias runs into vdd and its fixed sink turns the element on (0.27 pC), and its gate lags a step through its wiring capacitance (0.37 pC, extracted). Junctions below vss and gate tunnelling were measured and are not the path. Thick-oxide reset switches beside thin-oxide PMOS, a pseudo-resistor sink that copies its follower's current and a bootstrap capacitor met the row at every corner, but left the offset row without margin, so they are not in the product (record "Overload Recovery").
     - overload_recovery, from overload with in_lp at each rail, on the pending list; ``make overload10`` for the 10 ms record at ss_cold
   * - R23
     - Supply rejection was not characterised. At tt, code 8, a ripple on vdd reached out at -33.3 dB at 1 kHz and +3.6 dB at 100 kHz with the source fixed, because out and vcm sit one PMOS Vsg below vdd and the loop corrects only within its band.
     - medium
     - The datasheet gives both readings, out alone and out against vcm with the source riding vcm, and tells the user to sample out against vcm. No circuit was changed: the figure above 10 kHz is set by out following vdd less closely than vcm's replica does, and closing that needs a replica that follows out at each code (datasheet, Supply Rejection).
     - psrr_vcm_1k, from psrr at codes 0 and 15, with both readings at 1 kHz, 10 kHz, 100 kHz and 1 MHz printed
   * - R24
     - A change of code during use was never simulated. At tt, steps 8 to 15 to 0 to 8 settled within 10 mV after 0.7, 18.4 and 1.4 us, with rst low and the QF gates unmoved.
     - low
     - No fix was needed. The steps code 0 to 15 and back and Q setting 00 to 11 and back each run from the operating point of the first setting, and the settle time is found by measure.settle.
     - code_step_settle, from code_step, each step at every corner
   * - R25
     - No figure of the model was shown to move under a circuit fault. short_msb_legs was caught by lp_ac's f0_code15, and the model bench was not run against it.
     - medium
     - A project row holds the model's own f0 at code 15 at 80 kHz or more, and a second fault entry plants short_msb_legs and must fail it (document "Planted Faults").
     - f0_model_code15, from model; the fault short_msb_legs_model
   * - R26
     - The lags of the buffers and mirrors shift 1/Q by a nearly fixed amount, so a setting centred on Q at one point leaves its window at Q = 1.3.
     - high
     - Each setting's tail ratio was centred on the middle of 1/Q between its extremes over codes 0 and 15 and the corners, in half-unit fingers: VDIBA1 and VDIBA2 at 8 and 17 (01), 10 and 14 (00), 13 and 11 (10), 16 and 8 (11) half fingers a unit. The ratio at 11 was moved from 16 : 9 to 17 : 8 after the qmodes runs at tt, and to 16 : 8 when the larger output mirror of vdiba lifted Q at code 15 by some 4 % (design failure note "Offset Row With Settled Samples"; datasheet, Q Settings).
     - q_setting_00 to q_setting_11 and f0_setting_01 to f0_setting_11, from qmodes at codes 0 and 15; loop_stability_q11, from stability
   * - R28
     - A Q setting changes a tail's mirror loop, and mirror_loop probed VDIBA1 alone. Probed on both VDIBAs at ff_hot, code 0, the thickest tail peaked most, not the thinnest: 1.62 dB on VDIBA2 at the default setting, 1.65 dB on VDIBA2 at 01 and 1.67 dB on VDIBA1 at 11, against 1.5 dB. VDIBA2 had missed the row at the default setting since the mirror was built.
     - high
     - The mirror bypass capacitors grew from 0.6 to 0.8 pF, and the cascode source capacitors from 0.34 to 0.49 pF to take back the lag that the bypass adds at code 15 (design failure note "Mirror Loop Peaking at the Thickest Tail"). In the sign-off run the worst peaking is then 1.27 dB at the default setting and 1.30 dB at 01 and 11, both at ff_hot, and Q at code 15, the loop margin and the BP and HP figures are no worse than before. With the larger mirrors and lighter tail of the present revision, they are 1.19 dB (tt) and 1.31 dB (ff_hot) (sign-off run).
     - mirror_peaking and mirror_input_vds at the default setting, mirror_peaking_q and mirror_input_vds_q at 01 and 11, from mirror_loop on both sides of both VDIBAs, codes 0 and 15
   * - R31
     - out's 2 pF sampling load named no kind of sampler. A sampling capacitor reset between acquisitions fails the rows.
     - low
     - The datasheet and README state the loads that the rows hold with, and that one.
     - documents only
   * - R32
     - At code 0 the offset row, run at code 8 alone, read -32.8 mV at 3 sigma.
     - high
     - Degeneration factor 1.4 on a lighter tail, and larger mirrors (failure note "Offset at Code 0").
     - offset_code0
   * - R33
     - Datasheet sections 5 to 7 drew the model from parameter files of the previous revision, with f0 at code 15 about a tenth low.
     - medium
     - Model records rebuilt on this revision and the datasheet regenerated from them.
     - ``make model_records``

5 Open Items
============

The items below are open and stand on the pending list, signoff/pending, with their figures. The buffer alone misses the architecture's -45 dB THD budget at code 0 (attempts record "Buffer THD Against the -45 dB Budget"), although the filter's THD is met at every corner. The HP pass gain at code 15, met by the first cut, is missed since the transconductor that closes THD and the offset added phase lag at code 15 (attempts record "HP Pass Gain and BP Phase at Code 15"). With vdiba and capbank extracted, the filter loop's phase margin at code 15 fell under 45 deg from the NMOS mirror input pole; the cascode source capacitors of the note "Mirror Input Pole at Code 15" restored it at every corner and brought the BP phase at code 15 back within its row (attempts record "Loop Phase Margin at Code 15"). The model (its own document) and the planted faults (document "Planted Faults") are built, and their rows are judged at every corner. The tune_dac fault short_msb_legs is not caught, because f0 at code 15 stays above its row with the fault planted, and it stands on the pending list as a miss (document "Planted Faults").

The review of the drawn filter adds one open row, overload_recovery (R22, record "Overload Recovery"). Two further limits were found outside the rows in this work, and both are closed. Four of the offset run's 40 mismatch samples took their operating point from ngspice's transient fallback, whose state is not settled. The searches now start with gmin stepping, and the offset bench reruns a sample that still falls back from the fallback's state and checks the QF gates (design failure note "Offset Samples in the Transient Fallback"). With every sample settled the offset row was missed at -25.8 mV; the output mirror of vdiba is now 1.4u/14u and the Chebyshev 3 dB setting takes 16 half fingers, and the row read -23.5 mV (design failure note "Offset Row With Settled Samples"). The whole CI run on a clean clone took 33.8 minutes on 8 cores, over the 30 minutes that CI is allowed; with the searches started by gmin stepping it took 21.5 minutes. CI's run of the revision that added the offset run at code 0 took 66 minutes, over those 30 minutes.
