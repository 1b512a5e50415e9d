# Offset Samples in the Transient Fallback

In the sign-off run, the operating point search of 4 of the 40 mismatch samples of the offset bench at tt (samples 11, 21, 22 and 24) failed in gmin and source stepping and fell back to ngspice's 1 ms transient, and each of them took some 160 s against 9 to 16 s for the others. The bench checked only that rst is low at the end, and rst is low there. The fallback's end state is not the settled DC point, because the QF gates move on their pseudo-resistors over tens of milliseconds: in sample 21 the four QF gates sat 17 mV above the level that a converged search gives, and out 1.3 mV off it (node voltages of both states compared, offset deck of sample 21, run outside the repository).

The fallback read -1.6, -1.6 and -1.8 mV for samples 11, 22 and 24, where the converged search read -9.0, -8.3 and -9.4 mV. With those figures the row's 3 sigma is -25.8 mV, so the row was met only through the unsettled samples.

Cause and fix, in three parts:

- The configuration's search now starts with gmin stepping (ngspice's noopiter). Newton from scratch had failed, after 1000 iterations each, at all 10 operating points of the mirror_loop run at tt and in each offset sample whose log was read; with noopiter, samples 11, 22 and 24 converge, and whole-filter runs take less time (mirror_loop at tt: 47 s against 127 s).
- The offset bench runs under measure/settled_op.py. Its deck writes the state that the search found (wrnodev) right after the op. Where the log shows the fallback, the runner reruns the deck with every node of that state as a nodeset, and the search from there converges: sample 12 of the revision that followed read -13.75 mV that way (offset run at tt, vdiba and capbank extracted).
- The deck checks that each QF gate is within 8 mV of vqf, so an unsettled state stops the run rather than giving a figure. Settled, the gates sit 1.6 to 2.4 mV from vqf over the 40 samples (same run).

A tune_dac whose Q groups are switched at their gates, with no switch in series with the tail current, was tried first: the search converged at every setting at codes 0 and 15 at ss_cold (qmodes run), but samples 11 and 21 of the offset bench still failed, so it was not kept.

With every sample settled, the offset row was missed (design failure note "Offset Row With Settled Samples").
