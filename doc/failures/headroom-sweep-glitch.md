# Headroom Sweep Points in the Buffer's Second State

The headroom bench sweeps the buffer input z from -0.3 to 1 V in 1 mV steps. Below about 0.13 V at -40 C the buffer input device is off and w sits at the top of its range, and there the buffer with z held by a source has a second DC state, with w near 0.41 V. A few sweep points in that range failed to converge, and each then ran the sign-off's whole fallback (gmin stepping, source stepping and a 1 ms transient) for some 95 s, which ended in the second state. At ss and -40 C, code 0, the points at z = -0.216 and -0.142 V read w = 0.41 V against 0.87 V on either side (deck run outside the repository on the headroom netlist of `signoff sim signoff/biquad.toml headroom --corner ss_cold`, schematic). The headroom runs at ss and -40 C took some 9.5 minutes each, and the point at -0.2 V set zup, the point where the buffer's gain first rises through half of its quiescent value, so the printed up swing at code 0 read 330 mV where the curve gives 310 mV. The swing row takes the smaller of the two swings, the down swing, so its figure was not affected.

The sweep now drives z through a second source that steps 10 mV from -0.3 to 0.1 V and 1 mV from 0.1 to 1 V, and the gain is taken as dw/dz on that sweep. The runs at ss and -40 C then converged at every point and took some 2 minutes. At ff_hot the old and new sweeps give the same swing within 0.3 mV (165.37 and 165.37 mV at 1.08 V and -40 C, 273.18 and 273.25 mV down at code 0, headroom runs).
