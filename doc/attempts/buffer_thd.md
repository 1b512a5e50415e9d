# Buffer THD Against the -45 dB Budget

The project row buffer_thd holds one buffer alone, 100 mV peak on w at 5 kHz into the out load (2.3 pF), at codes 0 and 15, to the architecture's budget of -45 dB. The filter's THD row (-40 dB at code 8) is met at every corner, and the loop takes about 10 dB off a buffer's distortion. Each attempt below ran the headroom bench (schematic, `signoff sim signoff/biquad.toml headroom --corner CORNER`).

| Attempt | Buffer | Worst code 0 | Worst code 15 | Cost |
|---|---|---|---|---|
| 1 | reference input on the new bref level, load 1u/8u, tail five times the branch | -29.1 dB (ff_hot_lowv) | -37 dB | none |
| 2 | load 1u/16u, input 0.5u/10u, tail six times the branch | -35.5 dB (ff_hot_lowv) | -46.0 dB (tt) | Q at code 15 0.872 (tt) and 0.912 (ss_cold), missing the Q row. An input of 0.5u/14u brought the buffer gain back to 1.2 and still gave 0.855 and 0.889 |
| 3 | load 1u/12u, input 0.5u/10u, tail six times the branch | -37.2 dB (tt) | -41.2 dB (tt) | Q at code 15 0.844 at ss_cold, vcm 30 mV lower, and the filter's THD at ss_cold fell to -24.8 dB with the first transconductor |
| kept | load 1u/8u, input 0.5u/6u, tail six times the branch, bref | see signoff/pending | see signoff/pending | none |

The code 0 figure is set by the out load. At code 0 the buffer's branch is 0.25 uA, and the 2.3 pF load at 5 kHz and 100 mV peak draws 7 nA, about 3% of it, through a load whose conductance changes several times over the swing. A one-slice ngspice deck with ideal tail and reference (outside the repository, tt, load 1u/16u, input 0.5u/10u) gave -46.6 dB with 0.3 pF on w and -39.7 dB with 1.15 pF, the code 0 share of the out load. A lower figure needs a higher out pole at code 0, which costs branch current against the power row, or a larger load overdrive, which lowers vcm and raises Q at code 15 as attempts 2 and 3 show. The row stays on the pending list as unmet, with its best figure.

With vdiba and capbank extracted and the cascode source capacitors in place, the whole `signoff run` of signoff/biquad.toml gave the kept buffer -34.6 dB at tt and a worst of -30.4 dB at ff_hot_lowv for code 0, and -37.3 dB at tt and a worst of -35.3 dB at ss_cold for code 15 (headroom runs). These are the figures of the pending list.
