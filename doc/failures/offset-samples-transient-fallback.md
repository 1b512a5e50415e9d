# Offset Samples in the Transient Fallback

In the sign-off run, the operating point search of 4 of the 40 mismatch samples of the offset bench at tt (samples 11, 21, 22 and 24) failed in gmin and source stepping and fell back to ngspice's 1 ms transient, and each of them took some 160 s against 9 to 16 s for the others. The bench checks only that rst is low at the end, and rst is low there. The fallback's end state is not the settled DC point, because the QF gates move on their pseudo-resistors over milliseconds. Sample 11 read -1.6 mV in the fallback. On a copy of its netlist with the Q switches of tune_dac that are on replaced by 1 Ohm and those that are off removed, the search converged in 15 s and read -9.0 mV (offset deck of sample 11, run outside the repository).

The Q switches in series with the code switches set the search's trouble in the filter without mismatch: at ss_cold, q1 q0 = 01, code 15, the search failed with switches of 5u and converged with 2u (design failure note "Operating Point at the Bessel Setting, Code 15, ss_cold"). With 2u switches the offset samples still fail. A tune_dac whose groups are switched at their gates, with no switch in series with the tail current, was tried: the search converged at every setting at codes 0 and 15 at ss_cold (qmodes run), but samples 11 and 21 of the offset bench still failed, so it was not kept.

This is open. The offset row's figure (3 sigma of -24.3 to +23.6 mV in the sign-off run) holds samples whose value is too small in magnitude. The fix is either a circuit whose search converges with mismatch or an offset bench that rejects a fallback state, for example by checking that out does not move in a transient started from the operating point.
