# Overload Recovery

The project row overload_recovery holds out - in_lp within 10 mV 1 ms after in_lp is released from 0.5 ms at a rail through 10 kOhm, code 8, at every corner (overload bench, rail 0 at vss and rail 1 at vdd). The charge that the QF gates of VDIBA1 take at a rail was traced to three paths (design failure note "QF Gates Charged by an Input Held at a Rail"): the thin-oxide reset NMOS on gn, which conducts from the gn side when an input at vss couples gn below vss, the pseudo-resistor, whose fixed sink turns the element on when an input at vdd takes its bias out of range, and the lag of the element's gate behind a step. Every figure below is from `signoff sim signoff/biquad.toml BENCH --corner CORNER`, vdiba and capbank extracted and tune_dac as a schematic, unless a line says schematic.

## 1 Attempts

The attempts below were made.

| Attempt | Change | Overload error, worst | Other rows | Result |
|---|---|---|---|---|
| none | the design as built | +118.2 mV (ff_hot, rail 0), -35.4 mV (rail 1) | | row missed at every corner |
| 1 | reset NMOS at minimum length, thin oxide | +4.2 mV at ss_cold, +55 mV at ff_hot (schematic) | | missed at ff_hot |
| 2 | reset switches of a thick-oxide NMOS and a thin-oxide PMOS; pseudo-resistor sink copying its follower's current through a diode XH of half XI2's length; bootstrap capacitor XC | met | QFG corner 105 Hz at ff_hot, over its row | not kept |
| 3 | attempt 2 with XH of two fingers of XI2's size | -9.10 mV (ff_hot, rail 1), met at every corner | offset 26.8 mV at 3 sigma (40 samples, tt) against 25 mV; HP gain at code 0 -3.041 dB at ff_hot against -3 dB | not kept |
| 4 | attempt 3 with the PMOS switches at 0.3u | not run | offset 26.7 mV, HP gain at code 0 -3.038 dB | not kept |

Attempt 3 fixes the overload at its cause but leaves no margin on the offset row. Its 40 fixed-seed samples read 3 sigma over the limit, and 76 samples of a 200-sample run gave a sigma of 8.33 mV against 7.03 mV for the design without it (record LP Output Offset, 200 Mismatch Samples), so the change may add offset of its own. The 200-sample run was stopped at 76 samples for time. The HP gain at code 0 fell by the wiring that the new devices added to the drawn vdiba, and adding 20 fF to the nodes of VDIBA2 in turn moved it by up to 0.08 dB (modes deck at ff_hot, extracted, run outside the repository).

## 2 State

The product keeps the reset switches and pseudo-resistors as they were, and the row stands on the pending list with the figures of the sign-off run. Attempt 3 is the way to close it once the offset has margin of its own: a larger pair or degeneration device lowers the offset's sigma, and the new devices can then be drawn with less wiring on the QF gates.
