# Operating Point at the Bessel Setting, Code 15, ss_cold

With the Q switches of tune_dac at 5u/0.5u (thick oxide, half the code switch's width), ngspice's operating point search of the whole filter failed at ss_cold, q1 q0 = 01, code 15: gmin stepping and source stepping both failed and the search fell back to its 1 ms transient. In the mirror_loop bench, whose 1 uF capacitors on z1 and z2 cannot settle in 1 ms, that fallback left out at 0.834 V against vcm at 0.538 V, so the mirror figures of that point came from a state that the filter never holds, and each of the bench's five searches there cost some 150 s (deck runs outside the repository on the extracted netlists of `signoff sim signoff/biquad.toml mirror_loop --corner ss_cold`).

The search converged in about 10 s with the old tune_dac, with iref at 170 nA, and with the Q switches that are on replaced by 1 Ohm. The switches that are on run in triode with some 7 mV across them beside the group's own current source, and three of them in parallel on one leg node made the search fail. At 2u/0.5u every one of the twelve searches over the four settings and codes 0, 8 and 15 converged at ss_cold, and the switch still drops under 20 mV, against some 340 mV on the current sources below it. The Q switches are now 2u/0.5u.
