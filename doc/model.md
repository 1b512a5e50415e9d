# Biquad Model

The model in model/ gives the LP, BP and HP responses, f0, Q and the LP output noise of the filter at every code and Q setting from figures of its blocks alone. Each VDIBA is a transconductor into its z node followed by an inverting buffer with its own output resistance, and the two VDIBAs close the loop of the architecture (Tuned VDIBA Biquad, Architecture, section 1). The model bench, `model` in signoff/biquad.toml, draws those figures from vdiba, capbank and tune_dac at the corner of the run and then simulates the whole filter at codes 0, 8 and 15 to check the model's f0. The specification's row model_f0 holds the largest of the three f0 errors to 5 %.

## 1 Equations

With Yk = s Ck + gok and Ck = Cfk + Cpk on each z node, the transconductors give Tk = gmk(s) / Yk and the buffers give bk(s), the buffer's gain onto its loaded output. The loop then reads as below.

    out D = b1 b2 T1 T2 in_lp - b1 b2 T2 (s Cf1 / Y1) in_bp - b2 (s Cf2 / Y2) in_hp
    D     = 1 + b2 T2 + b1 b2 T1 T2
    bk    = betak Mbk(s) / (1 + Rwk (s Cwk + Yloadk))
    gmk   = gmk Mtk(s)

With ideal blocks (go = 0, Rw = 0, flat M) this is the architecture's out D(s) = w0^2 in_lp - beta1 (beta2 gm2 / C2) s in_bp - beta2 s^2 in_hp, with the capacitive divisions Cf1/C1 and Cf2/C2 on the BP and HP inputs. VDIBA1's buffer drives the wire on w1 and VDIBA2's vn input (Yload1), and VDIBA2's buffer drives the 2 pF load, the wire on out and both vp inputs (Yload2). Each input is a conductance and a capacitance read at 10 kHz.

A response is taken over the driven pin, as the benches take it, so the source does not enter. With `source=True` it is taken over the 10 kOhm source, through the pin's admittance (the vn input and wire on in_lp, or the capacitor plates on in_bp and in_hp). f0 is the first -90 degree point of the LP response, and Q is the gain there over the gain at 1 kHz, which is how the lp_ac bench reads Q.

The LP output noise is the sum of the sources below, each through its own path with in_bp and in_hp on vss. Correlation between sources is not modelled.

| Source | Density from | Enters at | Path to out |
|---|---|---|---|
| VDIBA1 transconductor (pair, mirrors, pseudo-resistors, DAC legs) | referred to vp | in_lp | b1 b2 T1 T2 / D |
| VDIBA2 transconductor | referred to vp | w1 | b2 T2 / D |
| VDIBA1 buffer | open-circuit at w | w1 | b2 T2 / (D (1 + Rw1 (s Cw1 + Yload1))) |
| VDIBA2 buffer | open-circuit at w | out | 1 / (D (1 + Rw2 (s Cw2 + Yload2))) |
| vcm pin and 10 kOhm source | the vcm node, 4kTR | in_lp, through the source | LP over the source |

The API is `model.params.load(path)`, `model.biquad.response(params, code, freq_hz, mode)` with mode lp, bp or hp, `model.biquad.f0_hz(params, code)`, `model.biquad.q(params, code)` and `model.biquad.noise_uvrms(params, code)`. Each takes the keyword `setting`, the Q pins q1 q0 read as a number from 0 to 3, which is 0 (the default setting) unless given. A missing parameter file raises FileNotFoundError, and a garbled or incomplete one ValueError, as does a file that lacks the DAC currents of any setting.

## 2 Parameters

Each VDIBA is simulated with its own DAC legs from one tune_dac, in a fixture that holds the filter's operating point. Its w returns to vp through 1 GH, so that the DC loop sets w at vn and z at its rest level, and 1 F couples vp, vn and z to AC sources, which alone drive the small signal. The w node carries a fixed load near the filter's (0.3 pF for VDIBA1 and 2.6 pF for VDIBA2), which the extraction takes off again. The figures are listed below.

| Figure | Symbol | Run | Read at |
|---|---|---|---|
| Transconductance | gm, Mt(s) | vp and vn driven apart, z held | 10 kHz, response from 10 Hz to 10 MHz |
| Input admittances | g + sC at vp and vn | same run, source currents | 10 kHz |
| z-node conductance and capacitance | go, Cp | z driven, inputs held | 10 kHz |
| Buffer output resistance and capacitance | Rw, Cw | 1 A into w, z and inputs held | 10 kHz, less the fixture load |
| Buffer gain | beta, Mb(s) | z driven, through the w admittance | 10 Hz, response from 10 Hz to 10 MHz |
| Transconductor noise | V^2/Hz | .noise at z with z open, referred to vp | 100 Hz to 251 kHz |
| Buffer noise | V^2/Hz | .noise at w with z held, as the open-circuit source | 100 Hz to 251 kHz |
| vcm noise | V^2/Hz | .noise at the vcm pin, code 8 | 100 Hz to 251 kHz |
| Cf1, Cf2 and their other capacitance | Cf, Cp | capbank, one port driven, the others held | 10 kHz |
| Wire loads | C | the top level's cparasitic loads at the corner | 10 kHz |
| DAC currents | itail, ibuf | tune_dac into copies of the vdiba diodes | every code at each Q setting |

The transconductance and the buffer gain carry their measured frequency responses rather than fitted poles. At code 15 and tt the transconductor's response lifts gm by 5.6 to 7.9 % and leads it by 0.6 to 1.0 degrees at f0, and the buffer gain lags by 1.4 degrees there (tt parameter file of the model records). One degree of lag at f0 moves Q by about 3 %. With the buffer gain taken flat, the f0 error at code 15 grew to 1.5 % and the Q error to 3.8 % (tt, the block tables of the vdiba before its cascode source capacitors, a trial outside the repository).

Codes 0, 8 and 15 are measured at the default Q setting. Between them each figure is interpolated in the logarithm of its DAC current, the transconductor's figures in that VDIBA's itail and the buffer's and z node's figures in its ibuf, from the DAC run at all 16 codes of all four settings. The codes in between are not compared with the filter.

The operating point of the fixtures takes about 5 s a code from scratch. Each code's analyses therefore start from the nodes of its own operating point (.nodeset), which finds the same point again in a few Newton steps, and the bench stops when z or w moves by more than 2 mV between the two. The simulations of a whole run took 60 to 100 s a corner in the runs of the model records.

The model leaves out the 20 fF between z1 and z2 in the extracted capbank (0.25 % of Cf2), the feedforward from the inputs to w inside vdiba (under 2 mV/V at 100 kHz in the fixture), and mismatch.

## 3 Q Setting

The Q pins scale the two transconductor tails in opposite directions and leave the buffer tails where they are. The model takes a setting from the DAC run alone, which gives itail1, itail2, ibuf1 and ibuf2 at every code of every setting. Each VDIBA's figures at a code and setting are read from the measured codes by that setting's tail current, in the same way as between codes, so the finger counts of tune_dac are never assumed.

Some settings put a tail outside the currents of codes 0 to 15 at the default setting. Those figures are carried on in the logarithm of the current from the nearest two measured codes (codes 0 and 8 below, codes 8 and 15 above). The model refuses a current more than a factor of 2 outside the measured ones. The furthest reaches at tt are listed below (tail current over that of the default setting at the same code, from the DAC run of the model bench).

| Setting (q1 q0) | itail1 | itail2 | Outside the measured currents |
|---|---|---|---|
| 1 (0 1, Bessel) | 0.800 | 1.214 | VDIBA1 at code 0, VDIBA2 at code 15 |
| 2 (1 0, 1 dB Chebyshev) | 1.300 | 0.786 | VDIBA1 at code 15, VDIBA2 at code 0 |
| 3 (1 1, 3 dB Chebyshev) | 1.600 | 0.571 | VDIBA1 at code 15, VDIBA2 at code 0 |

The blocks could instead be measured at those currents, by four more fixture runs (settings 1 and 3 at codes 0 and 15). That would add about 30 s a corner, some 35 % of a model bench (7 s a code in the run of the model records at tt), to every corner of CI and to every corner of the fault that reruns the model row. The extrapolation was kept, and it was checked against the whole filter at tt instead (below). The DAC run itself took 22 s at tt for its 64 operating points in that run.

The model's f0 and Q at each setting are listed below (tt parameter file of the model records, vdiba and capbank extracted, tune_dac schematic). The model bench prints them as f0_model_qS_codeC_khz and q_model_qS_codeC.

| Setting (q1 q0) | Response | Nominal Q | f0, code 0 | Q, code 0 | f0, code 15 | Q, code 15 |
|---|---|---|---|---|---|---|
| 1 (0 1) | Bessel | 0.577 | 16.79 kHz | 0.555 | 133.90 kHz | 0.594 |
| 0 (0 0) | Butterworth, default | 0.707 | 17.20 kHz | 0.685 | 138.10 kHz | 0.717 |
| 2 (1 0) | Chebyshev, 1 dB ripple | 0.956 | 17.55 kHz | 0.892 | 141.89 kHz | 0.902 |
| 3 (1 1) | Chebyshev, 3 dB ripple | 1.305 | 16.76 kHz | 1.178 | 136.04 kHz | 1.158 |

The model was compared with the whole filter at each setting by the sweep that `make datasheet` runs, `signoff sim signoff/biquad.toml lp_ac noise thd power --corner tt --at qset=0,1,2,3` (vdiba and capbank extracted, tune_dac schematic), against the model of the tt parameter file of the model records. The errors of the model are listed below.

| Setting (q1 q0) | f0 error, code 0 | f0 error, code 8 | f0 error, code 15 | Q error, code 0 | Q error, code 8 | Q error, code 15 |
|---|---|---|---|---|---|---|
| 0 (0 0) | -0.22 % | -0.40 % | -0.09 % | +0.88 % | +0.94 % | +0.46 % |
| 1 (0 1) | +0.17 % | -2.45 % | -0.49 % | +0.07 % | +4.47 % | +0.93 % |
| 2 (1 0) | -0.36 % | +0.21 % | +0.46 % | +1.29 % | +2.40 % | -1.04 % |
| 3 (1 1) | -0.42 % | +0.81 % | +0.47 % | +0.69 % | +4.44 % | -2.21 % |

At the extrapolated ends (codes 0 and 15) f0 agrees within 0.5 %, as at the default setting, and Q within 2.2 %. Code 8 agrees less well, because at the other settings its tails fall between the measured codes and are interpolated, while at the default setting code 8 is measured. Its error of up to 2.5 % in f0 and 4.5 % in Q is the only comparison of the interpolation between measured codes with the filter. The filter gave Q of 0.555 to 0.589 at the Bessel setting, 0.869 to 0.912 at the 1 dB Chebyshev setting and 1.130 to 1.184 at the 3 dB Chebyshev setting over the three codes (same sweep).

## 4 Agreement

Every figure below comes from the model bench of the sign-off run at each corner (`signoff run signoff/biquad.toml`), with vdiba and capbank extracted and tune_dac as a schematic. The filter figures are the whole filter's LP response at codes 0, 8 and 15 as the lp_ac bench drives and reads it, and its .noise at code 8 as the noise bench runs it, both in the same run.

| Corner | f0 error, worst code | Q error, worst code | Noise at code 8, model | Noise at code 8, filter | Row model_f0 |
|---|---|---|---|---|---|
| tt | 0.40 % | 0.94 % | 279 uVrms | 273 uVrms | met |
| ss_cold | 0.37 % | 0.96 % | 243 uVrms | 237 uVrms | met |
| ss_hot | 0.43 % | 0.87 % | 310 uVrms | 303 uVrms | met |
| ff_hot | 0.33 % | 0.85 % | 312 uVrms | 304 uVrms | met |
| ff_hot_lowv | 0.29 % | 0.97 % | 298 uVrms | 291 uVrms | met |

The model reads f0 within 0.43 % at every corner and code, Q within 0.97 %, and the noise about 2 % high. The per-code figures of each corner, with the block figures behind them, are in the record Model f0 and Q Against Code, generated by `make model_records`, and its parameter files are beside it. That record and the figures below that come from it are of this revision.

At code 8, tt, the model splits the 279 uVrms of LP output noise as below (tt parameter file of the model records). The two buffers set most of it, although the architecture's noise budget (section 4) expected the transconductors to lead.

| Source | Noise, 100 Hz to 200 kHz |
|---|---|
| VDIBA1 buffer | 209 uVrms |
| VDIBA2 buffer | 165 uVrms |
| vcm pin | 51 uVrms |
| VDIBA2 transconductor | 48 uVrms |
| VDIBA1 transconductor | 46 uVrms |
| 10 kOhm source | 4 uVrms |

The BP and HP responses were compared once, at tt, with `signoff sim signoff/biquad.toml modes --corner tt` (vdiba and capbank extracted), on the revision before the Q setting and the larger mirror capacitors. That comparison was not repeated for this revision. The model's figures come from the tt parameter file of that revision, read on the modes bench's sweep in the same way, and are listed below.

| Figure | Code 0, model | Code 0, filter | Code 15, model | Code 15, filter |
|---|---|---|---|---|
| BP peak | 19.05 kHz | 18.84 kHz | 162.2 kHz | 162.2 kHz |
| BP gain at the peak | 2.10 dB | 2.07 dB | 2.57 dB | 2.66 dB |
| BP phase at the peak | -190.4 deg | -189.2 deg | -200.2 deg | -199.9 deg |
| HP gain a decade above the peak | -2.11 dB | -1.85 dB | -3.81 dB | -3.86 dB |
| HP gain a decade below the peak | -37.13 dB | -37.34 dB | -35.33 dB | -35.33 dB |

## 5 Not Run

The Q settings were compared with the whole filter at tt alone, and the model bench does not simulate the filter at any setting but the default. The BP and HP responses were not compared at the other corners. The interpolated codes (1 to 7 and 9 to 14) are not simulated as a whole filter. The model holds the typical sample only, and no mismatch run was compared with it.
