# Operating point at ss_cold

At ss_cold, and at tt with 1.08 V and -40 C, ngspice's operating point search (gmin and source stepping) failed and fell back to a short transient, which ended with the power-up pulse still running. The AC benches then read a filter in reset. Holding pvalid at its valid level, or arm low, let the search converge, so the continuation tripped on the PMOS-side comparator of the bias detector, a 25 nA share against a 13.3 nA sink.

Two other detectors were tried first and failed the search at most of the corners tried: one with an active-low comparator node, and one with the detector's pull-ups on a PMOS diode of its own. The comparator now runs at four times the current, a 100 nA share against a 53 nA sink, with the same threshold of half the mirror current. In hand runs of the lp_ac deck's operating point (schematic), the search then converged at tt, ss and ff, from -40 to 85 C, at 1.08, 1.2 and 1.32 V and codes 0, 8 and 15, with the full-code reset in place, without any fallback. Every bench that reads an operating point also checks rst there and stops with an error when it is high, so no figure comes from the fallback.

The headroom bench, vdiba alone with its DAC legs, still fails the operating point at ss_cold. Its cause is not found yet, and the row is on the pending list.

The modes bench first ran two filters in one deck, one driven on in_bp and one on in_hp, and that operating point failed at ss_cold even with the stronger comparator. It now drives in_bp and in_hp in turn on one filter.
