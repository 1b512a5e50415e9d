# Operating point lost with the floating pseudo-resistor bias

With the floating bias chain of each pseudo-resistor at one narrow sink unit (0.15u/48u), the operating point search of the bulk run failed at ff_hot, code 15, and ngspice's transient fallback ended with rst high. Holding rst low with a nodeset let the search converge, so the search and not the circuit was at fault. Each chain now runs at twice the current (sinks of 0.15u/24u), with the replica diode XD2 doubled to keep Is.

That was not enough on its own. The qf_follower run still failed at tt and ss_cold, code 15, with or without a nodeset of rst, and the stand-in input pair with the old single-device pseudo-resistor fails the bulk run at tt and ss_hot. The search ran out of its default 100 iterations. With itl1=1000 the bulk, headroom, qf_follower, qfg, lp_ac, stability, noise, modes and dac_currents runs converge at all five corners (schematic), the headroom run at ss_cold included. The qfg and qf_follower decks set itl1=1000 themselves.
