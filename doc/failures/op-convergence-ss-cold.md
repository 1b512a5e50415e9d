# Operating point at ss_cold

At ss_cold, and at tt with 1.08 V and -40 C, ngspice's operating point search (gmin and source stepping) failed and fell back to a short transient, which ended with the power-up pulse still running. The AC benches then read a filter in reset. Holding pvalid at its valid level, or arm low, let the search converge, so the continuation tripped on the PMOS-side comparator of the bias detector, a 25 nA share against a 13.3 nA sink.

Two other detectors were tried first and failed the search at most of the corners tried: one with an active-low comparator node, and one with the detector's pull-ups on a PMOS diode of its own. The comparator now runs at four times the current, a 100 nA share against a 53 nA sink, with the same threshold of half the mirror current. In hand runs of the lp_ac deck's operating point (schematic), the search then converged at tt, ss and ff, from -40 to 85 C, at 1.08, 1.2 and 1.32 V and codes 0, 8 and 15, with the full-code reset in place, without any fallback. Every bench that reads an operating point also checks rst there and stops with an error when it is high, so no figure comes from the fallback.

The headroom bench, vdiba alone with its DAC legs, still failed the operating point at ss_cold, code 15, in the step right after its code 0 transient. The power-up pulse has two DC states, released and latched in reset, and ngspice's Newton search ran out of its 100 iterations at -40 C and fell back to the transient, which ends in the reset. Two changes were made. The headroom deck starts its search from the released timer (.nodeset), and every bench runs with a Newton limit of 1000 iterations (itl1 in the sign-off configuration), which also let the qfg and qf_follower searches converge at every corner. The headroom bench keeps its check that rst is low at the operating point, and it now measures the swing at all five corners (headroom runs, schematic).

The modes bench first ran two filters in one deck, one driven on in_bp and one on in_hp, and that operating point failed at ss_cold even with the stronger comparator. It now drives in_bp and in_hp in turn on one filter.
