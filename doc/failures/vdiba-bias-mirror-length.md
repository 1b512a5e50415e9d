# Short bias mirrors in weak inversion

The ibias mirrors were first drawn at L = 4 um. In weak inversion their copies moved with drain voltage and came out 36% above the 50 nA reference at the level-shift sinks (a DC run of vdiba's bias mirrors at tt, schematic). L was raised to 16 um, and the copies now hold within a few percent over 0.1 to 0.9 V of drain voltage.
