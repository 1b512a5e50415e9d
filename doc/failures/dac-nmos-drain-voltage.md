# Thin-oxide NMOS mirror follows its drain voltage

The first tune_dac draft mirrored iref with sg13_lv_nmos fingers of 0.5u/8u. A single output finger at 0.7 V of drain voltage carried 16.3 nA against 13.4 nA at 0.2 V, so the tail pins, which sit 0.5 to 1 V above vss, came out about 20% high. The thin-oxide NMOS keeps a strong drain-voltage dependence even at L = 8 um in weak inversion, and at ff_hot its diode voltage falls to about 0.05 V, so a cascode could not be stacked on the reference diode either. A stacked-diode cascode still left the ff_hot currents 12 to 16% high.

The NMOS mirror was moved to sg13_hv_nmos fingers of 1u/8u. The reference diode then sits at 0.37 to 0.65 V over the corners and an output changes by less than 2% between 0.5 and 1.0 V of drain voltage, with no cascode. The thin-oxide PMOS mirror was kept, because it moved by under 1% over the same range.
