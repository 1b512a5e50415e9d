# Start-up at code 0 leaves the loop's error on the QF gates (open)

At code 0 the VDIBA1 tail is about 27 nA, so slewing the 16.5 pF integrator by 0.5 V takes some 300 us, while rst ends about 60 us after the bias is valid. The released gates keep the loop's unsettled error. With a quiet input at code 0 and tt, out starts about 90 mV off in_lp and decays over tens of milliseconds.

Two fixes were tried and withdrawn. Forcing every DAC leg and buffer slice on while rst is high cut the error to about 3 mV in transient, but ngspice's operating point then failed at tt and at every other corner tried, and fell back to a transient state with rst still high. A second bias detector referenced to a PMOS diode of its own failed the operating point at every corner too. The circuit stays as it was, the start-up under signal is a project row (start_offset), and the case stays on the pending list. A code-dependent pulse, timed by a copy of the tail current so that it tracks the integrator's slew, is the next candidate.

The same runs showed a second effect. With a 200 mVpp 5 kHz tone, the DC error kept growing for tens of milliseconds after the gates had settled, to about -36 mV at 40 ms, while the gate differences stayed near 1 mV and both gates' common level fell by some 55 mV. The single-PMOS pseudo-resistors rectify the gate swing, and the shift of the gates' common level moves the transconductors' offset. It is listed with the start_offset row.
