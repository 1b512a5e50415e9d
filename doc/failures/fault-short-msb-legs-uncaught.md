# Planted Fault short_msb_legs Not Caught

The tune_dac fault short_msb_legs gives the MSB legs of both transconductor tails the fingers of the 4-unit leg, so code 15 runs 13 units instead of 17 and f0 at code 15 falls to 0.78 of its clean value. The f0_code15 row (at least 80 kHz) caught it only at ss_hot, the corner nearest the limit. The lighter degeneration of the offset fix (design failure note "Offset at Code 0") raised f0 at code 15 at ss_hot to 103.19 kHz, and with the fault planted it reads 80.13 kHz, so no item went from pass to fail (faults check of the sign-off run, extracted vdiba and capbank, schematic tune_dac). The model entry of the same patch is not caught either: the model's f0 stays above its row at tt, ff_hot and ff_hot_lowv, and at ss_cold and ss_hot the model bench stopped because z1 left its operating point in its parameter run at code 0.

No fix is made. The design is not moved back towards the limit to catch the fault, and the fault is not swapped for a stronger slip. Both entries stand on the pending list as misses, and the faults check of signoff/biquad.toml fails on them until a circuit fault that the rows catch is planted.
