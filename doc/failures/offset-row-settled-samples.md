# Offset Row With Settled Samples

Once every sample of the offset bench settled (design failure note "Offset Samples in the Transient Fallback"), the offset row read -25.8 mV at 3 sigma of 40 samples (mean -0.9 mV, sigma 8.3 mV, offset run at tt, vdiba and capbank extracted), against its limit of 25 mV.

The share of each device group was found on the schematic by switching off the mismatch of every device outside the group (the kit's mm_ok = 0 on each instance), 40 samples a group at tt, code 8 (offset runs on copies of the project outside the repository). The sigma of the LP offset for each group alone:

| Devices | Size | Sigma |
|---|---|---|
| all | | 7.32 mV |
| NMOS mirrors XMA, XMA2, XMB, XMB2 | 2u/20u | 5.53 mV |
| PMOS output mirror XPM1, XPM2 | 1u/10u | 3.37 mV |
| bulk-driven pair | 30u/1u | 2.66 mV |
| pseudo-resistors with their gate bias | | 1.92 mV |
| tail halves | 4u/8u | 1.22 mV |
| cascodes, degeneration, level shifts, buffer, QF-level buffer and bias, tune_dac | | 0.3 mV or less each |

The squares of the group figures add up to the whole's within 2%. Only VDIBA1's transconductor sets the DC offset, since VDIBA2's integrator holds w1, not out.

Larger mirrors were tried on the schematic at tt (offset, lp_ac, mirror_loop, stability and modes runs):

| NMOS mirrors | PMOS output mirror | Offset sigma | Mirror peaking | Loop phase margin | Q at code 15 |
|---|---|---|---|---|---|
| 2u/20u | 1u/10u | 7.32 mV | 0.95 dB | 55.3 deg | 0.715 |
| 2.8u/28u | 1.4u/14u | 5.64 mV | 1.69 dB | 49.3 deg | 0.766 |
| 4u/40u | 2u/20u | 4.60 mV | 2.91 dB | 38.8 deg | 0.883 |
| 1.4u/28u | 1.4u/14u | 6.04 mV | 1.53 dB | 52.5 deg | 0.743 |
| 2u/20u | 2u/20u | 6.80 mV | 0.94 dB | 49.0 deg | 0.808 |
| 2u/20u | 1.4u/14u | 6.72 mV | 0.94 dB | 53.0 deg | 0.745 |

The NMOS mirrors' gate capacitance slows their level-shifted loop, whose peaking row is at 1.27 dB at ff_hot, so they stay as they are. The PMOS output mirror is now 1.4u/14u. Its pole lifted Q at code 15 by some 4% at every Q setting, which took the Chebyshev 3 dB setting to 14.9% over its nominal at ff_hot; that setting's itail1 is now 16 half fingers a unit rather than 17, which gives -11.3 to +9.1% (qmodes run at five corners, vdiba and capbank extracted).

The offset row now reads -23.5 mV at 3 sigma (sigma 7.5 mV, offset run at tt, vdiba and capbank extracted). The samples are a new draw, since the netlist changed. The margin is small, and the 40-sample figure moves by about a tenth with each draw.
