# scoria-buffer datasheet

scoria-buffer is a unity-gain buffer for SKY130 at 1.8 V that drives the 1 pF sampling capacitor of a SAR ADC. It is a cascade-complementary source follower: a PMOS follower with its n-well on vdd is followed by an NMOS follower on the p-substrate, and the second harmonics that the body effect gives the two stages cancel. A 4-bit current DAC trims the PMOS stage's bias.

Unless a line says otherwise, every figure here comes from one run of `signoff run signoff/scoria_buffer.toml` on the schematic, with estimated wire loads on the core's nodes and on the bias lines. The core is not drawn yet, so no figure is extracted, and no figure comes from a model.

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| in | input | 0.25 V common mode, 400 mVpp | signal input |
| out | output | 0.46 V quiescent at tt, about 290 mVpp | drives the sampling switch and capacitor |
| iref | input | 10 uA into the pin | reference current |
| trim3 to trim0 | input | 0 or vdd | trim code, binary, trim3 is the MSB, code 8 is nominal |
| vdd | supply | 1.7 to 1.9 V | |
| vss | ground | 0 V | p-substrate |

## Changes from the 0.35 um original

| Change | Reason |
| --- | --- |
| Supply 1.8 V in place of 3 V | the SKY130 core supply |
| pfet_01v8_lvt and nfet_01v8_lvt in both followers | the two gate-source drops and the current sources must fit in 1.7 V at the slow cold corner |
| M_P1 at L = 0.7 um | in the kit's 0.35 to 0.5 um bin the PMOS follower's curvature has the wrong sign and cancels nothing |
| M_N1 at L = 0.6 um, 8 um fingers | nfet_01v8_lvt's body coefficient changes from bin to bin, so the length and finger width are chosen inside one bin whose body term M_P1 matches |
| 4-bit trim DAC on the PMOS bias | replaces the fixed optimum quiescent point of the original |
| Sampling switch in the load | THD, flatness and bandwidth are read on the capacitor's top plate (samp), which is what the converter samples |

## Operating point

From the op bench at code 8. The least margin is the smallest V_DS - V_Dsat of M_P1, M_P2, M_N1, M_N2 and the DAC's unit sources over the quiescent point, the crest and the trough.

| Corner | Process, vdd, temperature | out quiescent | out trough to crest | p quiescent | p crest | Least margin |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.8 V, 27 C | 0.458 V | 0.311 to 0.604 V | 1.078 V | 1.247 V | 0.209 V (M_N2, trough) |
| ss_cold | ss, 1.7 V, -20 C | 0.507 V | 0.362 to 0.652 V | 1.186 V | 1.352 V | 0.179 V (DAC unit, crest) |
| ss_hot | ss, 1.7 V, 85 C | 0.456 V | 0.312 to 0.600 V | 1.073 V | 1.240 V | 0.191 V (M_N2, trough) |
| ff_hot | ff, 1.9 V, 85 C | 0.402 V | 0.255 to 0.549 V | 0.960 V | 1.130 V | 0.137 V (M_N2, trough) |

## Currents and power

| Branch | Current |
| --- | --- |
| M_N1 and M_N2 | 500 uA |
| M_P2 | 200 uA |
| Trim DAC, steered to p or to vss | 120 uA at every code |
| Bias besides iref | 20 uA |
| iref | 10 uA |

Supply power at tt is 1.503 mW at code 8, 1.502 mW at code 0 and 1.503 mW at code 15 (power bench), against the specification's 2 mW.

## Distortion

THD sums harmonics 2 to 7 of a coherent FFT over 8 periods after 3 settling periods. A linear bench with the same options reads -145 dB, which is the floor of the method (doc/linear_floor.md).

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| THD at 10 MHz, code 8 | -61.8 dB | -53.4 dB | -57.5 dB | -58.6 dB | |
| THD at 10 MHz, best code | -64.7 dB | -56.0 dB | -60.4 dB | -59.5 dB | at most -48 dB |
| Best code | 0 | 0 | 0 | 15 | |
| THD at 2 MHz against 10 MHz | 3.9 dB | 6.4 dB | 9.1 dB | 1.0 dB | within 6 dB at tt |
| THD at 20 MHz against 10 MHz | 4.6 dB | 5.3 dB | 5.7 dB | 2.3 dB | within 6 dB at tt |
| THD at 50 MHz, best code | -52.6 dB | -43.0 dB | -46.8 dB | -51.0 dB | at most -45 dB (stretch) |
| Reach of the trim on out | 42 mV | 36 mV | 46 mV | 48 mV | |
| Reach of the trim in THD | 4.5 dB | 4.2 dB | 4.6 dB | 3.0 dB | |

The code 8 figures come from the trim bench's sweep, whose code 8 run at tt gives the same -61.8 dB as the tran bench. The flatness rows are set at tt. At ss_cold and ss_hot THD at 2 MHz lies more than 6 dB below THD at 10 MHz, because the sampling switch's term, which rises 6 dB per octave, dominates at 10 MHz there.

The NMOS follower alone, at the buffer's supply current (835 uA) and output level, reads -51.5 dB at tt on samp, so the buffer is 10.4 dB better (compare bench). Over 30 fixed-seed mismatch samples at tt and code 8, THD lies between -62.0 and -61.7 dB (tran bench).

### Recorded trim sweeps

THD at 10 MHz on samp for every code (trim bench). The best code is at an end of the range at every corner. At the slow corners and tt the least PMOS current is best, and at ff_hot the most is, because there the extra current raises out and relieves M_N2 at the trough. The reach of 16 codes is small against the corner spread of pfet_01v8_lvt, so the trim centres the part and absorbs mismatch rather than following the corners.

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | -64.7 | -56.0 | -60.4 | -56.5 |
| 1 | -64.3 | -55.5 | -60.0 | -56.9 |
| 2 | -63.9 | -55.1 | -59.5 | -57.2 |
| 3 | -63.5 | -54.8 | -59.1 | -57.5 |
| 4 | -63.1 | -54.5 | -58.8 | -57.8 |
| 5 | -62.7 | -54.2 | -58.4 | -58.0 |
| 6 | -62.4 | -53.9 | -58.1 | -58.2 |
| 7 | -62.0 | -53.6 | -57.8 | -58.4 |
| 8 | -61.8 | -53.4 | -57.5 | -58.6 |
| 9 | -61.5 | -53.1 | -57.3 | -58.8 |
| 10 | -61.3 | -52.9 | -57.0 | -58.9 |
| 11 | -61.0 | -52.6 | -56.7 | -59.1 |
| 12 | -60.8 | -52.4 | -56.5 | -59.2 |
| 13 | -60.6 | -52.2 | -56.3 | -59.3 |
| 14 | -60.4 | -52.0 | -56.1 | -59.4 |
| 15 | -60.2 | -51.8 | -55.8 | -59.5 |

![THD against trim code](thd_vs_code.png)

![THD against frequency at the best code](thd_vs_frequency.png)

Both plots are made by doc/plots.py from the trim bench's logs of the same run.

## Bandwidth and noise

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| -3 dB bandwidth on samp | 352 MHz | 348 MHz | 315 MHz | 345 MHz | at least 120 MHz |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | |
| Output noise, 1 kHz to 20 MHz | 30.7 uVrms | 27.0 uVrms | 32.9 uVrms | 35.2 uVrms | at most 150 uVrms |

Noise comes from .noise and includes flicker. At tt the largest contributors on samp are the 2 kOhm source (18.8 uVrms), M_P1 (9.8), M_P2 (9.4), M_N2 (9.0), the two NMOS units of the vbp branch (6.7 each) and M_N1 (6.7). The bias adds 15.4 uVrms in all, because both lines are filtered through 2 MOhm of res_high_po into 40 pF with corners near 2 kHz.

## Corners and crossings

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high R and C), ss_hot (1.7 V, 85 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Five more crossings were run outside CI (doc/crossings.md). At slow N with fast P, 85 C and 1.7 V, M_N2 nearly leaves saturation at the trough and THD at code 8 is -46.8 dB. The best code (15) gives -50.2 dB there.
