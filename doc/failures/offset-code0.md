# Offset at Code 0

The offset row was held at code 8 alone, where the offset bench ran. Its limit names no code, and at code 0 it was missed. Run at code 0 with the row's 40 samples at tt, the offset read -33.7 / +27.0 mV on the schematic and -32.8 / +29.1 mV with vdiba and capbank extracted (mean - 3 sigma / mean + 3 sigma, offset runs). The project row offset_code0 now runs the same bench at code 0 beside the locked row at code 8. The offset bench runs under measure/settled_op.py, which now states the header's parameters again before the deck's .control, because the deck sets its own code after the header and ngspice keeps the last definition. Before that change a row's code did not reach the deck.

## Cause

Only VDIBA1's transconductor sets the DC offset, and each device's share is its current error referred to the input through the degenerated bulk transconductance. The sensitivity of the LP offset to a 1 mV threshold shift of each device was read from the operating point of the filter, one device at a time, at tt on the schematic (runs outside the repository). With the kit's threshold mismatch (3.9 mV um for NMOS, 2.2 mV um for PMOS) the shares were as listed below. Together they give 10.1 mV at code 0, and the 40-sample run of the same netlist gave 10.1 mV. They give 6.8 mV at code 8 and 5.9 mV at code 15.

| Devices | Size | Offset per mV at code 0 | Share at code 0 |
|---|---|---|---|
| NMOS mirrors XMA, XMA2, XMB, XMB2 | 2u/20u | 7.1 mV | 8.75 mV |
| PMOS output mirror XPM1, XPM2 | 1.4u/14u | 4.9 mV | 3.49 mV |
| bulk-driven pair XPA, XPB | 30u/1u | 4.8 mV | 2.76 mV |
| tail halves XTA, XTB | 4u/8u | 4.0 mV | 2.20 mV |

At code 0 each NMOS mirror carried 54 nA near weak inversion, where its gm/I was 22 /V against 11 /V at code 15. The degeneration factor was 2.1 at every code (f0 with the degeneration shorted over f0 as built, lp_ac at tt, schematic), so the transconductance that refers the mirrors' current error to the input was half of what the bulk drive gives. The systematic part was -3.5 mV at code 0 (operating point without mismatch, tt, schematic). The output copies' drains sat 8 mV apart, because the cascodes' drains are z and pm, 0.35 V apart, and the output mirror's source-drain voltages differ by the same 0.35 V.

## Attempts

The figures below are from the schematic at tt and code 0. Sigma and mean come from the 40-sample offset run where the row figure is given, and otherwise from the sensitivities and the operating point without mismatch. Q and the loop margin at code 15 are from lp_ac and stability at ff_hot, where they read 0.768 and 50.7 deg before any change.

| Attempt | Change | Sigma | Mean | Row figure | Q, code 15 | Margin, code 15 | Result |
|---|---|---|---|---|---|---|---|
| 1 | NMOS mirrors 2.8u/28u, bypass and cascode source capacitors of twice the area | 7.84 mV | -4.1 mV | -27.6 mV | 0.798 | 48.5 deg | missed; cascode source capacitors of 30 um then gave 0.712 and 53.9 deg |
| 2 | NMOS mirrors 4u/40u, bypass 46 um, cascode source capacitors 40 to 54 um | 6.53 mV | -5.3 mV | -24.9 mV | 0.689 to 0.787 | 40.9 to 47.5 deg | the capacitors' own pole at the cascode source takes the margin, and the mean grew |
| 3 | NMOS mirrors 3.2u/32u with an output mirror of 2u/20u, or 3.5u/35u, cascodes 16u/1u, capacitors tuned | 6.92 mV | -2.7 mV | -23.4 mV | 0.73 to 0.76 | 48.9 to 51.0 deg | met, but with the capacitors that large the high MIM corner at ss_hot took Q at q1 q0 = 11 to -16.4 to -19.1 % |
| 4 | degeneration 48u/0.3u, tail 1.25 itail, NMOS mirrors 2.6u/26u, cascodes 16u/1u | 6.21 mV | -1.9 mV | | 0.755 | 50.0 deg | kept |

The mean grew with the mirror area because the copies' drains (za, zb) then sat lower, where the copies' ratio follows their drain voltage more. Wider cascodes lift the copies' drains by some 20 mV. An ideal PMOS cascode on the output mirror took a further 1.3 mV off the mean, and none was built, because its bias window between pm and z closes at ss_cold, code 15.

Attempt 4 trades the degeneration for current. With the degeneration at a factor of 1.36 (against 2.07) and the tail at 1.25 rather than twice itail, f0 at code 0 moved from 17.2 to 17.7 kHz at tt, and each mirror carries 0.63 times its current for the same transconductance. The mirrors' share falls as the root of their current when their pole is held, and the mirrors are 1.7 times larger, which the cascode source capacitors take back. The NMOS mirrors' share at code 0 fell from 8.75 to 4.84 mV, the output mirror's to 2.60 mV and the tails' to 0.78 mV, while the pair's stayed at 2.78 mV. The diode of each level shift went from 6u/2u to 9u/2u, which keeps the mirror inputs at 4.1 UT at ff_hot with the lighter tail (3.7 UT without it, schematic). The sign-off run gives 4.2 UT, and 3.8 UT at q1 q0 = 01 and 11.

## Extracted

With vdiba drawn, Q at code 15 read 0.825 at ss_cold and q_setting_00 16.7 %, against 0.765 and 8.2 % on the schematic, and the HP gain at code 0 read -3.15 dB at ff_hot. The extracted wiring capacitance now sits on mirror nodes that carry 0.63 times the current, so its lag is larger. Removed one node at a time from the extracted netlist, it was spread over da and db (0.026 of Q), ga and gb, pm, and xa and xb (about 0.01 each, lp_ac at ss_cold). Cascode source capacitors of 29 and 31 um (from 26 and 28 um) take it back, and a base of 14 fingers for the out buffer's tail (from 12) returns the HP gain at code 0 to -2.94 dB (runs of the extracted netlist as a schematic, outside the repository).

## Result

In the sign-off run of this revision (vdiba and capbank extracted, tune_dac schematic) the offset reads -18.7 mV at code 8 (mean -1.2 mV, sigma 5.8 mV) and -21.6 mV at code 0, each at 3 sigma of 40 samples at tt. The loop margin is 48.7 deg at worst (ss_cold, against 47.7 deg before), Q at code 15 is 0.68 to 0.75, and the HP gain at code 0 is -2.98 dB at ff_hot. Three figures moved the wrong way. Q at q1 q0 = 11 reads -14.7 % at ff_hot_lowv against -11.3 % before. The HP gain at code 15, on the pending list, fell from -5.14 to -6.06 dB at ff_hot, because the mirrors' lag at code 15 grew with their lighter current. f0 at code 15 rose to 103.2 kHz at ss_hot, so the planted tune_dac fault short_msb_legs now leaves it at 80.13 kHz, above the f0_code15 limit, and that fault stands on the pending list as a miss.
