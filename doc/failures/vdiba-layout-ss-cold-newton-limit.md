# Extracted operating point at ss_cold

After vdiba was redrawn for the level-shifted mirror, the split coupling capacitors and the symmetric pseudo-resistors, the extracted netlist gave a Gm span of 1.51 at ss_cold against 7.99 on the schematic. At code 15 the operating points of several secant steps failed the Newton iterations, gmin stepping and source stepping, and was found only by ngspice's transient fallback. That point left w 0.98 mV off vcm, just inside the bench's 1 mV guard, and Gm at code 15 read 1.63 uS instead of 8.6 uS (signoff run of signoff/vdiba.toml, spec, run log of vdiba_gm at ss_cold). At tt and ss_hot the extracted span was within 0.2% of the schematic's.

The configuration of vdiba now raises the Newton limit of the operating point to 1000 iterations (itl1), as the configuration of biquad already does. Every operating point at ss_cold then converges directly, and the span reads 7.97 (7.99 on the schematic). One intermediate secant step at tt, code 15, still takes the transient fallback, while the step that Gm is read at converges directly.
