# QF gates released off their level

After the first reset fix, the QF gates were tied to vqb, the QF-gate bias replica, during rst. vqb sinks only 2.75 nA and could not pull about 8 pF of gates and coupling plates down from vdd within the pulse. After release the pseudo-resistors dumped their current into vqb and lifted it, so the gates came out some 0.4 V high and out sat 40 mV off at 100 us, decaying over milliseconds.

A PMOS-input follower now copies vqb to vqf, which holds the pseudo-resistors and the reset switches. One itail unit keeps it live, and rst adds eight more so that it slews the gates within some 20 us. Its offset moves both gates alike. The startup run settles in 77 to 81 us from either gate start (schematic, tt at 1.08 V and -40 C).
