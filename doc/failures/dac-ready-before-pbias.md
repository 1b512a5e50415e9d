# Bias reported valid while pbias slewed

In a hand run of the startup deck (schematic, tt, 1.08 V, -40 C), after the 10 us ramp pbias slews its 12 pF of PMOS mirror gates for some 20 us. bias_low falls while its PMOS share is off, so ready rose at 12 us, running floated at 0.57 V and the latch PMOS charged the timer within 4 us. rst lasted only about 10 us.

A second comparator now checks the PMOS side on its own: a pbias share against a sink of half its current holds pvalid high once the PMOS mirror carries more than half of its current, and ready is the NOR of bias_low and the inverted pvalid. The pulse now ends about 60 us after pbias settles.

The comparator first ran a 25 nA share against a 13.3 nA sink, which upset ngspice's operating point search, and now runs at four times that current (see the note on the operating point at ss_cold).
