# HP Gain at Code 0 Under Its Row at ff_hot

The HP gain a decade above the BP peak at code 0 (row hp_pass_code0, at least -3 dB) was -2.987 dB at ff_hot, and drawn changes to vdiba took it under the row: -3.041 dB with the overload change of the record Overload Recovery (modes runs at ff_hot, vdiba and capbank extracted). The schematic gives -1.49 dB at the same point, so the drawn wiring takes 1.5 dB. A decade above the BP peak, some 210 kHz at code 0, the out buffer's pole sets the gain, and 20 fF added to out took 0.04 dB off it (modes deck at ff_hot, extracted, run outside the repository).

The base leg of ibuf2, the out buffer's tail in tune_dac, is now 12 PMOS fingers instead of 10, which lifts the out buffer's current at code 0 by 20 % and 2 % at code 15. The same deck then gave -2.951 dB for 11 fingers and -2.875 dB for 12 with the overload change in place, and the product without it gives -2.832 dB (modes run at ff_hot, extracted). Q at code 0 falls by about 1.4 % at tt (0.688 to 0.678, lp_ac runs) from the shorter lag, and power at code 8 rises by some 30 nW.
