# Planted Faults

Three design slips are kept as patches under tests/faults. Sign-off plants each one in a throw-away copy of the project, runs the build of its [[fault]] entry and reruns the check or row named in its `fails` key at every corner. A fault counts as caught only where an item that passes on the clean project fails on the copy, and a build or simulation that breaks off is no catch. Each patch opens with lines that call it a deliberate test bug, and the product never carries one.

## 1 Faults

The table below lists each fault with its configuration, its patch and the build that the copy runs after the patch.

| Fault | Configuration | Patch | Build |
|---|---|---|---|
| merged_input_wells | signoff/vdiba.toml | tests/faults/vdiba_merged_input_wells.patch | `python3 layout/vdiba.py` |
| short_msb_legs | signoff/biquad.toml | tests/faults/tune_dac_short_msb_legs.patch | none, tune_dac is a schematic |
| bypass_on_vn | signoff/biquad.toml | tests/faults/vdiba_bypass_on_vn.patch | `python3 layout/vdiba.py` |

The slip that each patch makes is described below.

| Fault | Slip | Effect |
|---|---|---|
| merged_input_wells | The n-well of the left vp quarter of the input pair is stretched across the well gap into the left vn quarter. Layout only | The two input wells merge and short vp to vn |
| short_msb_legs | The MSB legs of both transconductor tails carry the fingers of the 4-unit leg (28 in itail2, 20 in itail1) | Code 15 runs both tails at 13 units instead of 17, and code 8 at 6 instead of 10 |
| bypass_on_vn | The bottom plate of XCBA, the bypass of the vp-side mirror, is tapped to the vn trunk that runs under the capacitor beside the ga trunk. Layout and schematic carry the same slip, so LVS still matches | The vp-side mirror loop loses its bypass and peaks, mostly at code 15 |

A plate tap can only land on a trunk that runs under its capacitor, so the bypass could not be drawn to vss. The layout script refuses that variant, because the vss tap meets the vn trunk.

## 2 Detection

Each fault is caught by the item given below. The clean figure is the worst of the clean project at the same corner. The figures of the circuit faults are from the whole `signoff run signoff/biquad.toml` of CI (`make test` on a clean clone), where the faults check follows the spec check and takes the clean figures from it.

| Fault | Caught by | Limit | Corner | Clean | Planted | Run | Netlist |
|---|---|---|---|---|---|---|---|
| merged_input_wells | lvs of vdiba | layout matches schematic | none | matched | the ports vp and vn are shorted | lvs | extracted vdiba |
| short_msb_legs | f0_code15 | at least 80 kHz | ss_hot | 96.62 kHz | 75.56 kHz | lp_ac | extracted vdiba and capbank, schematic tune_dac |
| bypass_on_vn | mirror_peaking | at most 1.5 dB | every corner, worst at tt | 1.36 dB | 8.66 dB | mirror_loop | extracted vdiba and capbank, schematic tune_dac |

The two circuit faults give the figures below at every corner (lp_ac and mirror_loop runs of the same CI run, extracted vdiba and capbank, schematic tune_dac).

| Corner | f0 at code 15, clean | f0 at code 15, short_msb_legs | Mirror peaking, clean | Mirror peaking, bypass_on_vn |
|---|---|---|---|---|
| tt          | 125.76 kHz |  98.45 kHz | 1.36 dB | 8.66 dB |
| ss_cold     | 146.40 kHz | 113.99 kHz | 1.25 dB | 8.42 dB |
| ss_hot      |  96.62 kHz |  75.56 kHz | 1.14 dB | 8.04 dB |
| ff_hot      | 125.65 kHz |  98.43 kHz | 1.43 dB | 8.37 dB |
| ff_hot_lowv | 103.42 kHz |  81.03 kHz | 1.15 dB | 7.60 dB |

short_msb_legs is caught at ss_hot alone. f0 at code 15 falls to 0.78 of its clean value at every corner, close to the 13/17 of the tail current, and only ss_hot starts near enough to the limit. At ff_hot_lowv it stays 1.03 kHz above it. The fault also moves f0 at code 8 from 59.29 to 36.32 kHz at ss_hot, one of the three codes that the model's f0 error row compares. The fault reruns only the lp_ac rows, so the model bench was not run against it.

bypass_on_vn fails at every corner. In the mirror_loop run made when the fault was built (tt, before the cascode source capacitors), the peaking came from the vp side at code 15 (8.73 dB at 437 kHz, against 0.78 dB on the vn side), and the vp side at code 0 also reached 1.72 dB at tt and 2.01 dB at ss_cold.

## 3 Runs

The faults of signoff/vdiba.toml and signoff/biquad.toml were run in the whole `signoff run` of each in CI, which reported the items below.

| Configuration | Fault | Status | Text |
|---|---|---|---|
| signoff/vdiba.toml | merged_input_wells | pass | caught by lvs:vdiba: the ports vp and vn are shorted |
| signoff/biquad.toml | short_msb_legs | pass | caught by spec:f0_code15: 75.55864 kHz (at least 80) at ss_hot; 5 values from 75.559 to 113.99, 1 outside |
| signoff/biquad.toml | bypass_on_vn | pass | caught by spec:mirror_peaking: 8.66378 dB (at most 1.5) at tt; 5 values from 7.6022 to 8.6638, 5 outside |

When the faults were built, on the revision before the cascode source capacitors, each patch was applied to its own copy and the row's bench was run at the corner that catches it by `signoff sim signoff/biquad.toml BENCH --corner CORNER`, which gave 74.97 kHz (lp_ac, ss_hot) and 8.47 dB (mirror_loop, ss_cold). `signoff extract signoff/vdiba.toml vdiba` then matched the patched layout of bypass_on_vn with the patched schematic, and reported the extra capacitor plate on vn when the schematic was left clean. That check of the patched schematic was not repeated on the present revision. In the CI run above the fault's build redrew the patched layout, and its mirror_loop rows ran on the netlist extracted from it.
