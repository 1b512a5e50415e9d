# Start-up at code 0 left the loop's error on the QF gates

At code 0 the VDIBA1 tail is about 27 nA, so slewing the 16.5 pF integrator by 0.5 V takes some 300 us, while rst ends about 60 us after the bias is valid. The released gates kept the loop's unsettled error. With a quiet input at code 0 (tt, 1.2 V, 27 C), out started about 90 mV off in_lp and decayed over tens of milliseconds (a 40 ms hand run of the startup_signal deck with the tone set to zero, schematic).

While rst is high, every DAC leg and every buffer slice is now on (on = b OR rst in tune_dac, en = b OR rst in vdiba), so the loop settles on the bulk drive alone at the full-code tails before the gates are released. With a quiet input at code 0 (tt, 1.08 V, -40 C), the mean error from 1.2 to 2 ms after the ramp is -3.4 mV, on its way to the DC offset of -12.5 mV at that code (a hand run of the startup_signal deck with the tone set to zero, and the operating point of the lp_ac deck, both schematic). The first version of this fix made ngspice's operating point fail at every corner (see the note on the operating point at ss_cold).

Two effects remain, and the start_offset row, which runs the same start-up under a 200 mVpp 5 kHz tone, is missed (-20.8 mV at tt, startup_signal run, schematic). The offset at code 0 is -12.5 mV without mismatch, against -1 mV at code 8. With the tone, the DC error also grows for tens of milliseconds after the gates have settled (to about -36 mV at 40 ms at tt, 1.2 V, in a 40 ms hand run of the startup_signal deck on the schematic, with the reset already at full code), while the gate differences stay near 1 mV and both gates' common level falls by some 55 mV. The single-PMOS pseudo-resistors rectify the gate swing, and the shift of the gates' common level moves the transconductors' offset. Both are open.
