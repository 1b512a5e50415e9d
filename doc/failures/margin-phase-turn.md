# Phase Margin a Turn Off

In a sign-off run of this revision's first layout, the stability bench read a filter loop phase margin of 405.3 deg at ss_cold, which passed the loop_stability row. Run again from the same extracted vdiba, the margin at ss_cold was 45.1 deg.

measure/margin.py unwraps the loop gain's phase from the lowest frequency and took the start in (-270, 90] deg. The loop's phase at low frequency carries the QF gates' high pass, and a start outside that window, or a step of more than 180 deg between two points of the sweep, leaves the unwrapped phase a whole turn off at the crossover. The margin was then read as 180 deg plus that phase, with no wrap.

The margin is now taken in [-180, 180) deg, so a turn no longer changes it, and a loop with positive feedback at low frequency still reads a negative margin. Two tests cover it, each on an analytic two-pole loop: one with two zeros at the origin and a 20 Hz corner, whose phase starts at +127 deg, and one with a 200 deg step below 100 Hz in either sense. Both failed before the change.
