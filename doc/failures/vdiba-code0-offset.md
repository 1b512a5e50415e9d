# Systematic offset at code 0

The first cut carried -12.5 mV of output offset at code 0, -0.9 mV at code 8 and +3.5 mV at code 15 (tt, operating point of the offset deck at each code, schematic). The cause was found by reading the operating point. The NMOS output copies drive different nodes, one z and the other the PMOS mirror's diode pm. At code 0 and tt, z sat at 0.75 V and pm at 0.84 V. The LV NMOS at L = 8 um in weak inversion gains about 36% of drain current per volt of drain voltage, so the two copies' ratios differed by 3.2% (1.261 against 1.302). At DC the pair's current error is referred to the input through the bulk alone, which gave the -12.5 mV. pm falls as the code raises the current, so the offset changed sign at high codes.

The output copies are now cascoded, with each cascode's gate on its own mirror input, so both copies see the same drain voltage whatever z and pm do. The systematic offset is now -0.2 mV at code 0, +1.3 mV at code 8 and +2.1 mV at code 15 at tt, and -0.2, +1.7 and +3.3 mV at ff_hot (hand runs of the filter's operating point, schematic).
