# QF-level follower's mirror diode at ff_hot

At ff_hot, code 0, the follower's NMOS mirror (2u/4u) ran its diode at 41 mV of drain voltage, under 1.5 UT, and vqf sat 30 mV below vqb (operating point of the qfg run, schematic). The mirror is now 1u/8u, which lifts the diode to 85 mV and halves the error to 16 mV. What remains comes from the follower's gain of about 32 dB. The error moves both QF gates alike. The follower keeps 82 to 84 deg of phase margin at codes 0 and 15 and 100 to 110 deg in reset (qf_follower runs at all five corners, schematic).
