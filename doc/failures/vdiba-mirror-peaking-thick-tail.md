# Mirror Loop Peaking at the Thickest Tail

The mirror_loop bench had probed VDIBA1 alone, whose transconductor tail is 10 half fingers a unit at the default Q setting. Probed on both VDIBAs at the settings 00, 01 and 11, the peaking at code 0 and ff_hot was as listed below, against the row's 1.5 dB (`signoff sim signoff/biquad.toml mirror_loop --corner ff_hot`, vdiba and capbank extracted, tune_dac schematic).

| Setting | VDIBA1 tail | VDIBA1 peaking | VDIBA2 tail | VDIBA2 peaking |
|---|---|---|---|---|
| 0 1 | 8 | 1.17 dB | 17 | 1.65 dB |
| 0 0 | 10 | 1.42 dB | 14 | 1.62 dB |
| 1 1 | 17 | 1.67 dB | 8 | 1.19 dB |

A thinned tail peaks less, not more. A thicker tail raises the mirror's gm and with it the crossover of the local loop, while the second pole, the mirror gates driven by the 25 nA level-shift diode, stays where it is (by analysis of the circuit, not from a separate run). So the thickest tail peaks most, and VDIBA2 had missed the row at ff_hot at the default setting since the level-shifted mirror was built, unseen because it was not probed.

The bypass capacitor from each mirror input to its gates was enlarged from 20 um x 20 um (0.6 pF) to 23 um x 23 um (0.8 pF). Alone, it lowered the worst peaking to 1.29 dB but added lag at code 15, because it loads the mirror input with the gates. At ff_hot Q at code 15 rose from 0.773 to 0.800, the loop's margin at code 15 fell from 49.15 to 47.24 deg, the HP gain a decade above the BP peak at code 0 fell from -2.987 to -3.007 dB, under its -3 dB row, and the BP phase at code 15 moved from -203.2 to -205.8 deg (lp_ac, stability and modes at ff_hot, same netlists).

The cascode source capacitors, whose zero cancels the mirror input pole (Mirror Input Pole at Code 15), were enlarged from 15 um x 15 um (0.34 pF) to 18 um x 18 um (0.49 pF) to take that lag back. With both changes, at ff_hot: peaking 1.30 dB at most, Q at code 15 0.768, loop margin 49.95 deg and 33.7 deg at the setting 11, HP gain at code 0 -2.917 dB, BP phase at code 15 -202.3 deg (same runs). The larger capacitors moved the zb trunk under the vss tap of XCZB, so the layout script now moves the other tap of a capacitor to its free quarter when a tap lands on its trunk.
