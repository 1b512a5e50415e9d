# Loop Phase Margin at Code 15

The locked row loop_stability holds the filter loop's phase margin, taken at out by double injection, to at least 45 deg at codes 0 and 15 at every corner. With vdiba and capbank extracted, code 15 missed at tt, ss_cold and ff_hot, and the NMOS mirror input of each transconductor was found to set the lag (Mirror Input Pole at Code 15). Every figure below is from `signoff sim signoff/biquad.toml BENCH --corner CORNER`, with vdiba and capbank extracted and tune_dac as a schematic.

## 1 Attempts

The attempt below was made.

| Attempt | Change | Reason | Result |
|---|---|---|---|
| 1 | 15 um x 15 um MIM capacitor from each cascode source (za, zb) to vss, in both VDIBAs | the cascode follows the mirror input, so the capacitor's current puts a zero at the mirror input pole | met at every corner, kept |

## 2 Phase Margin

The stability bench gives the margins below, before the change (CI run) and after it.

| Corner | Code 0, before | Code 15, before | Code 0, attempt 1 | Code 15, attempt 1 | Crossover at code 15 |
|---|---|---|---|---|---|
| tt | 57.4 deg | 44.87 deg | 58.6 deg | 51.42 deg | 216.5 kHz |
| ss_cold | 57.6 deg | 44.98 deg | 58.8 deg | 50.86 deg | 253.3 kHz |
| ss_hot | 59.0 deg | 47.59 deg | 60.3 deg | 53.22 deg | 167.0 kHz |
| ff_hot | 55.0 deg | 42.03 deg | 56.3 deg | 49.15 deg | 215.8 kHz |
| ff_hot_lowv | 57.5 deg | 46.65 deg | 58.9 deg | 52.98 deg | 179.0 kHz |

The code 0 figures before the change at ss_cold, ss_hot and ff_hot_lowv are the model's (ss_cold, ss_hot and ff_hot_lowv parameter files of that revision), because that CI run printed only the worst code of each corner.

## 3 Other Rows

The same lag set Q and the BP and HP figures at code 15. The figures at ff_hot, the corner of the smallest margin, are listed below. The figures before the change are from the CI run, and those of the modes bench from the same bench run on the previous revision.

| Row | Bench | Before | Attempt 1 | Limit |
|---|---|---|---|---|
| q_code15 | lp_ac | 0.849 | 0.773 | 0.6 to 0.85 |
| bp_phase_code15 | modes | -218.3 deg | -203.2 deg | -210 to -150 deg |
| bp_peak_code15 | modes | 195.0 kHz | 167.9 kHz | at least 80 kHz |
| hp_pass_code15 | modes | -6.35 dB | -5.12 dB | at least -3 dB |
| hp_pass_code0 | modes | -3.00 dB | -2.99 dB | at least -3 dB |
| mirror_peaking | mirror_loop | 1.41 dB | 1.43 dB | at most 1.5 dB |
| noise | noise | 336.7 uVrms | 312.7 uVrms | at most 400 uVrms |

Q at code 0 falls a little with the lead, to 0.674 at ss_hot (0.688 in the CI run). hp_pass_code15 stays under its limit at every corner, from -3.45 dB (ss_hot) to -5.12 dB (ff_hot), because the out buffer's pole sets the gain a decade above the BP peak. It keeps its pending row, while bp_phase_code15 is now met at every corner (-197.5 to -203.2 deg).
