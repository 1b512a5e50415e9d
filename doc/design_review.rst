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
     - stability and lp_ac at codes 0 and 15; headroom prints branch current and bandwidth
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
     - The headroom bench runs codes 0 and 15 and prints branch current and bandwidth into the real load beside the swing.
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

3 Open Items
============

The offset row is missed at tt: the 40-sample offset run gives -40.4 mV at 3 sigma against 25 mV. THD is missed at ss_cold (-27.9 dB) and ff_hot_lowv (-32.3 dB) in the thd run. All figures here are from the schematic. The headroom bench does not reach an operating point at ss_cold (design failure note "Operating point at ss_cold"). Start-up under signal at code 0 (case 1) is open. The model, the drawn vdiba and capbank and the planted faults are not built yet. All of these are on the pending list, signoff/pending.
