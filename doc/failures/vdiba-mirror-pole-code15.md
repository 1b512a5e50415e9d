# Mirror Input Pole at Code 15

With vdiba and capbank extracted, the filter loop's phase margin at code 15 was 44.87 deg at tt, 44.98 deg at ss_cold and 42.03 deg at ff_hot, against the 45 deg limit, while code 0 kept 55 to 59 deg (CI run of signoff/biquad.toml). Q at code 15 reached 0.849 at ff_hot from the same lag.

The cause is the NMOS mirror of each transconductor. The model's measured transconductance response (ff_hot parameter file of the model records of that revision) lags by 13.1 deg in VDIBA1 and 10.9 deg in VDIBA2 at the loop's 215 kHz crossover at code 15, against 2.7 and 2.0 deg at the 30 kHz crossover of code 0. The out buffer's pole takes 11 to 12 deg at both codes, so it does not set the difference. The mirrors run at W/L of 0.1 in strong inversion, where their gm grows only as the root of the tail current while the crossover grows in proportion to it, and at code 15 the crossover lies about a sixth of the way to the mirror's pole pair.

The node was found by adding 20 fF at each internal node of both VDIBAs in turn, in a copy of the stability deck at ff_hot and code 15 (extracted netlists, runs outside the repository). The margin moved as listed below.

| Node | Margin change for 20 fF |
|---|---|
| da, db (mirror inputs) | -0.33, -0.31 deg |
| pm (output mirror) | -0.23 deg |
| ga, gb (mirror gates) | -0.15 deg |
| xa, xb (level-shift sources) | -0.07 deg |
| w1, sa, sb, mid | within 0.07 deg |
| za, zb (cascode sources) | +0.23 deg |

The mirror input carries the gate capacitance through the bypass capacitor, so it sets the pole. The bypass must stay for the mirror loop's peaking, and smaller mirrors cost offset (HP Pass Gain and BP Phase at Code 15, attempt 1).

The fix is a 15 um x 15 um MIM capacitor (0.34 pF) from each cascode source, za and zb, to vss. The cascode's gate is on the mirror input, so its source follows da, and the capacitor's current s C v(da) is added to the copy's current. That puts a zero at gm/C of the mirror, against the input pole at gm/C(da), and both move together with code and corner. Ideal capacitors on za and zb gave 45.4, 48.7 and 52.2 deg at ff_hot and code 15 for 150, 300 and 450 fF (same deck). The two capacitors lie on either side of the bypass pair over the input pair, with their za and zb trunks on the inner output copies, XMA2 and XMB2. Their wiring adds 13 fF to each of za and zb (from the C elements of the extracted vdiba), and the block grows from 126,570 um² to 129,047 um².

With the capacitors the transconductance lags by 6.5 deg in VDIBA1 and 5.4 deg in VDIBA2 at the 217 kHz crossover of code 15 (model bench at ff_hot, extracted, whose model_f0 row reads 0.33 %). The margins at every corner are listed under Loop Phase Margin at Code 15. At fast process, 1.08 V, 85 C and the low MIM, where Q at code 15 had reached 0.8509 (Q at Code 15 Above 0.85 at Fast Process, 1.08 V, 85 C, Low MIM), it is now 0.777 (lp_ac bench of signoff/crossings.toml at ff_hot_lowv_lowcap, extracted).
