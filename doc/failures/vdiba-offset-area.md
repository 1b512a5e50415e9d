# Transconductor offset

With pair, mirror and output mirror devices of 32 um2, the 40-sample offset was -40.4 mV at 3 sigma (sigma 13.3 mV, offset run, schematic, tt). The mirrors now run at W/L of 0.1 (NMOS 2u/20u, PMOS 1u/10u) and the output copies are cascoded. The 40-sample offset is now 31.4 mV at 3 sigma (sigma 9.7 mV, mean +2.3 mV, offset run, schematic, tt). It is still missed.

The share of each device was found by shifting its gate by 1 mV in the filter's operating point at code 8 (tt, schematic), and is listed below as output sigma.

| Devices | Area each | Output offset per mV of gate shift | Sigma |
|---|---|---|---|
| NMOS mirrors, four devices | 40 um2 | 4.6 mV | 5.7 mV |
| Pseudo-resistors, two devices | 0.6 um2 | 1.2 mV | 4.6 mV |
| PMOS output mirror, two devices | 10 um2 | 2.8 mV | 2.7 mV |
| Input pair, two devices | 30 um2 | 4.8 mV | 2.7 mV |

Larger mirrors were tried and lowered the offset, but each mirror's gates load its input through the bypass capacitor of the level shift, and Q at code 15 then passed 0.85 (NMOS 1.5u/30u gave 0.863 at tt, hand run of the lp_ac deck, schematic). A pair longer than 1.2 um (30u/1.5u to 30u/5.7u) made the operating point search fail at ss_cold at one code or more, because the pair's gate tunneling then sets the QF gates at -40 C. The pair stays at 30u/1u, whose gate current is 32 pA at ff_hot, code 0.

The degeneration factor, read as f0 with the degeneration shorted over f0 as built, is 2.1 at codes 0 and 15 (2.25 in the first cut). A factor near 1.25 would raise f0 at code 0 by some 1.7 times, to about 29 kHz at ss_cold. The factor multiplies the mirrors' share directly.

The offset deck now starts the operating point search from the released power-up timer, because one sample of the 40 otherwise fell back to the transient search and ended in the reset.
