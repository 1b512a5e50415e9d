# Operating point at ss_cold

At ss_cold, and at tt with 1.08 V and -40 C, ngspice's operating point search (gmin and source stepping) failed and fell back to a short transient, which ended with the power-up pulse still running. The AC benches then read a filter in reset. Holding pvalid at its valid level, or arm low, let the search converge, so the continuation tripped on the PMOS-side comparator of the bias detector, a 25 nA share against a 13.3 nA sink.

The comparator now runs at four times the current, a 100 nA share against a 53 nA sink, with the same threshold of half the mirror current. The operating point then converged at tt, ss and ff, from -40 to 85 C, at 1.08, 1.2 and 1.32 V and codes 0, 8 and 15, with the full-code reset in place, without any fallback. Every bench that reads an operating point also checks rst there and stops with an error when it is high, so no figure comes from the fallback.

The headroom bench, vdiba alone with its DAC, still fails the operating point at ss_cold, and its DC sweep fails to converge there even with rst held low. That row is on the pending list.
