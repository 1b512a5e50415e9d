# Pseudo-resistor bias at ss_cold

The pseudo-resistor gate bias was first taken from a replica in the QF-gate bias branch. At ss_cold that branch ran out of headroom and the bias collapsed, so the gates drifted. The replica now runs at 1.5 nA from its own sink (vqb) and the pseudo-resistor bias diode sits on it at 1.25 nA, 250 times the pseudo-resistor's W/L, which holds each pseudo-resistor near 5 pA at zero Vds at every temperature. The qfg run shows a corner of 44 Hz at tt (schematic).
