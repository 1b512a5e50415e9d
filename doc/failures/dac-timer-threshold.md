# Inverter threshold shortened the pulse on a slow ramp

The timer capacitor first drove a CMOS inverter. On a 10 us ramp the pulse lasted 36 to 58 us after the bias was valid, but on a 10 ms ramp it lasted only 24 to 31 us, below the 30 us limit. With the slow ramp the count ends while vdd is still near the release level of 0.63 to 0.83 V, and the inverter threshold scales with vdd.

The count now ends where a thick-oxide NMOS on the timer node overcomes a 12.5 nA PMOS share, at one Vgs that does not depend on vdd. The pulse is the same on both ramps within 2 us, 40 to 61 us over the four corners.
