# Pin pads on narrow fingers

Every source, drain and gate of vdiba reaches its channel through a Via1 on a Metal1 pad of 0.29 by 0.29 um. On a finger under 0.3 um wide the kit cell's diffusion strip is only 0.26 um tall, so it lies wholly under the pad, and the pad alone is 0.084 um2 of Metal1 against the 0.09 um2 of M1.d. drc reported 50 such pads, on the enable logic, the reset switches, the pseudo-resistors and the 0.15 um bias sinks (signoff run of signoff/vdiba.toml, drc).

The source and drain pads are now 0.32 um tall (0.093 um2), and drc finds no error.
