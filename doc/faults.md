# Planted Faults

Three design slips are kept as patches under tests/faults, and one of them is planted twice. Sign-off plants each one in a throw-away copy of the project, runs the build of its [[fault]] entry and reruns the check or row named in its `fails` key at every corner. A fault counts as caught only where an item that passes on the clean project fails on the copy, and a build or simulation that breaks off is no catch. Each patch opens with lines that call it a deliberate test bug, and the product never carries one.

## 1 Faults

The table below lists each fault with its configuration, its patch and the build that the copy runs after the patch.

| Fault | Configuration | Patch | Build |
|---|---|---|---|
| merged_input_wells | signoff/vdiba.toml | tests/faults/vdiba_merged_input_wells.patch | `python3 layout/vdiba.py` |
| short_msb_legs | signoff/biquad.toml | tests/faults/tune_dac_short_msb_legs.patch | none, tune_dac is a schematic |
| short_msb_legs_model | signoff/biquad.toml | tests/faults/tune_dac_short_msb_legs.patch | none, the model bench reads tune_dac's currents |
| bypass_on_vn | signoff/biquad.toml | tests/faults/vdiba_bypass_on_vn.patch | `python3 layout/vdiba.py` |

The slip that each patch makes is described below.

| Fault | Slip | Effect |
|---|---|---|
| merged_input_wells | The n-well of the left vp quarter of the input pair is stretched across the well gap into the left vn quarter. Layout only | The two input wells merge and short vp to vn |
| short_msb_legs, short_msb_legs_model | Every part of the MSB legs of both transconductor tails carries the fingers of the 4-unit leg | Code 15 runs both tails at 13 units instead of 17 at every Q setting, and code 8 at 6 instead of 10 |
| bypass_on_vn | The bottom plate of XCBA, the bypass of the vp-side mirror, is tied to vn in place of ga. Layout and schematic carry the same slip, so LVS still matches | The vp-side mirror loop loses its bypass and peaks, mostly at code 15 |

A plate tap can only land on a trunk that runs under its capacitor, so the bypass could not be drawn to vss. The layout script refuses that variant, because the vss tap meets the vn trunk.

## 2 Detection

Each fault is aimed at the item given below, and the two entries of short_msb_legs are not caught. The clean figure is the worst of the clean project at the same corner. The figures of the circuit faults are from the whole `signoff run signoff/biquad.toml` of this revision (`make signoff` in the working tree), where the faults check follows the spec check and takes the rows' netlists: vdiba and capbank extracted, tune_dac as a schematic.

| Fault | Caught by | Limit | Corner | Clean | Planted | Run | Netlist |
|---|---|---|---|---|---|---|---|
| merged_input_wells | lvs of vdiba | layout matches schematic | none | matched | the ports vp and vn are shorted | lvs | extracted vdiba |
| short_msb_legs | f0_code15, not caught | at least 80 kHz | ss_hot | 103.19 kHz | 80.13 kHz | lp_ac | extracted vdiba and capbank, schematic tune_dac |
| short_msb_legs_model | f0_model_code15, not caught | at least 80 kHz | ss_hot | 103.04 kHz | bench stopped | model | the model, from block runs on extracted vdiba and capbank and the schematic tune_dac |
| bypass_on_vn | mirror_peaking | at most 1.5 dB | every corner, worst at ss_cold | 1.11 dB | 7.69 dB | mirror_loop | extracted vdiba and capbank, schematic tune_dac |

The circuit faults give the figures below at every corner (lp_ac, model and mirror_loop runs of the same sign-off run). The model's f0 at code 15 is the model bench's own figure, from the DAC currents that the planted tune_dac gives.

| Corner | f0 at code 15, clean | f0 at code 15, short_msb_legs | Model f0 at code 15, clean | Model f0 at code 15, short_msb_legs | Mirror peaking, clean | Mirror peaking, bypass_on_vn |
|---|---|---|---|---|---|---|
| tt          | 138.22 kHz | 107.73 kHz | 138.10 kHz | 107.44 kHz | 1.19 dB | 7.25 dB |
| ss_cold     | 170.02 kHz | 132.83 kHz | 169.98 kHz | bench stopped | 1.11 dB | 7.69 dB |
| ss_hot      | 103.19 kHz |  80.13 kHz | 103.04 kHz | bench stopped | 0.96 dB | 6.47 dB |
| ff_hot      | 132.51 kHz | 103.28 kHz | 132.41 kHz | 103.07 kHz | 1.18 dB | 6.68 dB |
| ff_hot_lowv | 109.84 kHz |  85.48 kHz | 109.67 kHz |  85.29 kHz | 0.90 dB | 5.73 dB |

short_msb_legs is not caught, by the filter or by the model. f0 at code 15 falls to 0.78 of its clean value at every corner, close to the 13/17 of the tail current, and at ss_hot, the corner nearest the limit, it falls from 103.19 to 80.13 kHz, 0.13 kHz above it. With the same patch the model bench stopped at ss_cold and ss_hot, because z1 left its operating point in its parameter run at code 0, and elsewhere the model's f0 stays above its row. Both entries fail the faults check and stand on the pending list as misses; the design is not changed to catch them. bypass_on_vn fails at every corner. The mirror_loop row that catches it runs the default Q setting, and the settings 01 and 11 stand under their own rows, which the fault does not rerun.

## 3 Runs

The faults of signoff/vdiba.toml and signoff/biquad.toml were run in the whole `signoff run` of each of this revision (`make signoff` in the working tree), which reported the items below.

| Configuration | Fault | Status | Text |
|---|---|---|---|
| signoff/vdiba.toml | merged_input_wells | pass | caught by lvs:vdiba: the ports vp and vn are shorted |
| signoff/biquad.toml | short_msb_legs | fail (pending) | no item of spec:f0_code15 went from pass to fail |
| signoff/biquad.toml | short_msb_legs_model | fail (pending) | no item of spec:f0_model_code15 went from pass to fail; 2 of 5 runs gave no value, at ss_cold and ss_hot, where the model bench stopped because z1 left its operating point in the parameter run |
| signoff/biquad.toml | bypass_on_vn | pass | caught by spec:mirror_peaking: 7.6942 dB (at most 1.5) at ss_cold; 5 values from 5.7313 to 7.6942, 5 outside |

The patch of bypass_on_vn was regenerated for the present vdiba (the bypass capacitors of 30 um), and that of short_msb_legs, made for the third Q group of itail1 at 3 half fingers a unit, applies to the present tune_dac unchanged. Each was checked to apply with `git apply --check`, and the sign-off run above applied each to its own copy. The patched layout of bypass_on_vn was drawn by layout/vdiba.py, and in the sign-off run above the fault's build redrew it and its mirror_loop rows ran on the netlist extracted from it. The match of the patched layout with the patched schematic by `signoff extract` was made when the fault was first built and was not repeated on the present revision.
