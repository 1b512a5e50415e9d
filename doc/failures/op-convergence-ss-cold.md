# Operating point at ss_cold (open)

At ss_cold, and at tt with 1.08 V and -40 C at code 8, ngspice's operating point search (gmin and source stepping) fails and falls back to a short transient, which ends with the power-up pulse still running. Holding pvalid at its valid level, or arm low, lets the search converge, so the continuation trips on the detector's comparators, whose nanoamp nodes swing rail to rail while gmin is stepped. A long transient reaches the proper state with rst low and out within 1 mV of in_lp, so the circuit itself settles.

Every bench that reads an operating point now checks rst there and stops with an error when it is high, so no figure comes from the fallback. The rows that fail at ss_cold for this reason are on the pending list.
