# HP Pass Gain and BP Phase at Code 15

The project rows hp_pass_code15 (HP gain from in_hp a decade above the BP peak at least -3 dB) and bp_phase_code15 (BP phase at its peak within -210 to -150 deg) were met by the first cut at every corner then run (for example -2.40 dB and -192.3 deg at ff_hot). With the transconductor that closes THD at ss_cold and the offset (level-shifted NMOS mirrors at W/L 0.1 with bypass capacitors, cascoded copies, PMOS output mirror at W/L 0.1) the loop carries more phase lag at code 15. The BP response then peaks well above f0 (160 to 190 kHz at ff_hot against an f0 of 127 kHz), and a decade above that peak the out buffer's pole near 1 MHz takes the HP gain under -3 dB. Each figure below is from the modes bench at ff_hot (schematic, `signoff sim signoff/biquad.toml modes --corner ff_hot --schematic`), code 15.

| Attempt | Change | BP peak | HP pass | Locked row lost |
|---|---|---|---|---|
| first cut | | 134.9 kHz | -2.40 dB | offset, thd |
| transconductor alone, first buffer | | 160.3 kHz | -3.91 dB | |
| as built | transconductor, new buffer, VDIBA2 tail at 7 fingers a unit | 190.5 kHz | -5.04 dB | none |
| 1 | NMOS mirrors 1.5u/15u, bypass 15u x 15u | 164.1 kHz | -3.91 dB | offset, from the smaller mirrors' share |
| 2 | attempt 1 with the VDIBA2 tail back at 6 fingers a unit | | -3.30 dB | offset, and Q at code 15 is 0.820 |
| 3 | output branch 150 nA a slice instead of 125 nA, tail 14 times the buffer reference | | -4.50 dB | none, but the power at tt rose to 27.2 uW |
| probe | bypass capacitors removed | 153.1 kHz | -3.31 dB | mirror_peaking (the mirror loop rings) |
| probe | NMOS mirrors back at 4u/8u | 153.1 kHz | -3.15 dB | offset |
| after layout | vdiba and capbank extracted, cascode source capacitors of Loop Phase Margin at Code 15, attempt 1 | 167.9 kHz | -5.12 dB | none |

The last row is from `signoff sim signoff/biquad.toml modes --corner ff_hot` with vdiba and capbank extracted. With the cascode source capacitors, bp_phase_code15 is met at every corner (-197.5 deg at ff_hot_lowv to -203.2 deg at ff_hot) and leaves the pending list; hp_pass_code15 runs from -3.45 dB (ss_hot) to -5.12 dB (ff_hot), -3.86 dB at tt.

No change tried meets both rows without losing a locked row (offset, Q at code 15) or the mirror loop's own row. The as-built design keeps the locked rows, and both project rows stay on the pending list with their figures.
