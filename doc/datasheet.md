# scoria-buffer datasheet

scoria-buffer is a unity-gain buffer for SKY130 at 1.8 V that drives the 1 pF sampling capacitor of a SAR ADC. It is a cascade-complementary source follower: a PMOS follower with its n-well on vdd is followed by an NMOS follower on the p-substrate, and the second harmonics that the body effect gives the two stages cancel. A 4-bit current DAC trims the PMOS stage's bias.

Unless a line says otherwise, every figure here comes from one run of `make signoff` (every configuration in signoff/). In that run the core (both followers, their current sources and the trim DAC) is the extracted layout, with wiring capacitance and no wire resistance, and the bias block and the reference follower are schematics with estimated wire loads. No figure comes from a model.

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| in | input | 0.25 V common mode, 400 mVpp | signal input |
| out | output | 0.44 V quiescent at tt and code 8, about 290 mVpp | drives the sampling switch and capacitor |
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

## Trim

The PMOS stage carries 160 uA from M_P2 and 8 uA a code from the DAC, 160 to 280 uA in all. Each DAC unit is steered either to p or to vss through a cascode switch whose gate sits at vcas, so the supply current does not depend on the code and a steered unit loads p with one switch drain only. At tt the minimum of THD against code lies inside the range (code 5, five codes from the nearer end). At ss_cold and ss_hot the best code is 0 and at ff_hot it is 15, because the best PMOS current at those corners lies outside the range. The trim therefore places the typical part on its minimum, and at the extreme corners it moves the part towards its minimum by up to its reach.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| Best code | 5 | 0 (end) | 0 (end) | 15 (end) |
| Reach of out, code 0 to 15 | 46 mV | 40 mV | 51 mV | 52 mV |
| out step a code | 3.0 mV | 2.7 mV | 3.4 mV | 3.5 mV |
| Reach in THD, worst code to best | 1.0 dB | 7.1 dB | 9.7 dB | 3.8 dB |

At tt the curve is shallow (1.0 dB over the whole range), because the sampling switch's term does not move with the PMOS current. At ss_cold and ss_hot the DAC's cascode switches enter triode at the crest from code 1 upwards, so the steered codes there carry distortion of the DAC's own: at ss_hot code 15 THD is 6.3 dB worse than the same current from M_P2 alone, and with clean current the reach in THD would be 3.2 dB (ss_cold) and 3.5 dB (ss_hot) rather than the 7.1 and 9.7 dB below (design review, F1, and signoff/pending). The best code at those corners (0) steers no unit, so THD after trim is not affected.

## Operating point

From the op bench at code 8. The least margin is the smallest V_DS - V_Dsat of M_P1, M_P2, M_N1, M_N2 and the DAC's unit sources over the quiescent point, the crest and the trough, at codes 0, 1, 8 and 15. The switch margin is that of the DAC's conducting cascode switches over the same points.

| Corner | Process, vdd, temperature | out quiescent | out trough to crest | p quiescent | p crest | Least margin | Switch margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.8 V, 27 C | 0.443 V | 0.297 to 0.589 V | 1.061 V | 1.230 V | 0.160 V | 0.045 V |
| ss_cold | ss, 1.7 V, -20 C | 0.495 V | 0.350 to 0.640 V | 1.172 V | 1.338 V | 0.104 V (DAC unit, crest, code 15) | -0.105 V |
| ss_hot | ss, 1.7 V, 85 C | 0.440 V | 0.296 to 0.584 V | 1.056 V | 1.222 V | 0.152 V | -0.107 V |
| ff_hot | ff, 1.9 V, 85 C | 0.384 V | 0.238 to 0.531 V | 0.940 V | 1.110 V | 0.116 V (M_N2, trough, code 0) | 0.214 V |

## Currents and power

| Branch | Current |
| --- | --- |
| M_N1 and M_N2 | 500 uA |
| M_P2 | 160 uA |
| Trim DAC, steered to p or to vss | 120 uA at every code |
| Bias besides iref (vbp branch 20 uA, vcas branch 5 uA) | 25 uA |
| iref | 10 uA |

Supply power at tt is 1.438 mW at code 8, 1.435 mW at code 0 and 1.439 mW at code 15 (power bench), against the specification's 2 mW.

## Distortion

THD sums harmonics 2 to 7 of a coherent FFT over 8 periods after 3 settling periods. A linear bench with the same options reads -145 dB, which is the floor of the method (doc/linear_floor.md). THD on samp is what the converter samples. THD on out leaves out the sampling switch's own share, which sets ss_cold.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| THD at 10 MHz on samp, code 8 | -66.0 dB | -53.4 dB | -57.0 dB | -58.1 dB | |
| THD at 10 MHz on samp, best code | -66.1 dB | -57.5 dB | -62.6 dB | -59.5 dB | at most -48 dB |
| THD at 10 MHz on out, best code | -69.6 dB | -63.6 dB | -69.6 dB | -59.4 dB | |
| THD at 2 MHz against 10 MHz | 3.0 dB | 5.9 dB | 6.8 dB | 0.2 dB | within 6 dB at tt |
| THD at 20 MHz against 10 MHz | 4.1 dB | 5.2 dB | 5.4 dB | 0.8 dB | within 6 dB at tt |
| THD at 50 MHz, best code | -54.6 dB | -44.6 dB | -49.6 dB | -65.3 dB | at most -45 dB (stretch) |

The code 8 figures come from the trim bench's sweep, whose code 8 run at tt gives the same -66.0 dB as the tran bench. The flatness rows are set at tt. At ss_hot THD at 2 MHz lies 6.8 dB below THD at 10 MHz, because the sampling switch's term, which rises 6 dB per octave, dominates at 10 MHz there. The 50 MHz stretch row is missed at ss_cold.

The NMOS follower alone, at the buffer's supply current (799 uA) and output level, reads -51.3 dB at tt on samp, so the buffer is 14.7 dB better (compare bench). Over 30 fixed-seed mismatch samples at tt and code 8, THD lies between -66.4 and -65.7 dB (tran bench).

The hand analysis (hand bench at tt) fits gamma = 0.474 V^0.5 and 2phiF = 1.055 V for M_P1, and gamma = 0.345 V^0.5 and 2phiF = 0.858 V for M_N1, which puts the ratio of the two body terms at 0.95 at the nominal point. It predicts the cancellation at out = 0.467 V, and the simulated optimum, the zero crossing of the in-phase HD2 on out at 1 MHz over an input common-mode sweep of plus and minus 0.2 V, lies at 0.478 V, 11.9 mV away.

### Recorded trim sweeps

THD at 10 MHz on samp for every code (trim bench), with the second harmonic split into its part in phase with the square of the fundamental and its part in quadrature, in units of 1e-4 of the fundamental.

| Code | tt THD | in phase | quadrature | ss_cold THD | in phase | quadrature | ss_hot THD | in phase | quadrature | ff_hot THD | in phase | quadrature |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | -65.8 | +3.47 | -2.99 | -57.5 | -6.27 | -11.15 | -62.6 | +1.57 | -6.39 | -55.7 | +15.67 | +1.58 |
| 1 | -65.9 | +3.26 | -3.10 | -56.9 | -6.51 | -11.96 | -61.9 | +1.19 | -7.09 | -56.1 | +15.04 | +1.37 |
| 2 | -66.0 | +3.07 | -3.21 | -56.4 | -6.74 | -12.76 | -61.2 | +0.83 | -7.79 | -56.4 | +14.47 | +1.17 |
| 3 | -66.1 | +2.90 | -3.32 | -55.8 | -6.99 | -13.63 | -60.4 | +0.48 | -8.56 | -56.8 | +13.95 | +1.00 |
| 4 | -66.1 | +2.75 | -3.43 | -55.3 | -7.23 | -14.45 | -59.7 | +0.15 | -9.29 | -57.1 | +13.48 | +0.84 |
| 5 | -66.1 | +2.60 | -3.55 | -54.8 | -7.50 | -15.41 | -59.0 | -0.20 | -10.16 | -57.4 | +13.05 | +0.69 |
| 6 | -66.1 | +2.46 | -3.66 | -54.3 | -7.77 | -16.26 | -58.3 | -0.53 | -10.94 | -57.6 | +12.66 | +0.55 |
| 7 | -66.1 | +2.34 | -3.77 | -53.8 | -8.06 | -17.27 | -57.6 | -0.87 | -11.88 | -57.9 | +12.30 | +0.41 |
| 8 | -66.0 | +2.22 | -3.89 | -53.4 | -8.35 | -18.20 | -57.0 | -1.20 | -12.75 | -58.1 | +11.98 | +0.29 |
| 9 | -65.9 | +2.11 | -4.00 | -52.9 | -8.66 | -19.23 | -56.3 | -1.55 | -13.73 | -58.4 | +11.67 | +0.18 |
| 10 | -65.8 | +2.00 | -4.13 | -52.4 | -8.99 | -20.36 | -55.6 | -1.89 | -14.83 | -58.6 | +11.39 | +0.07 |
| 11 | -65.7 | +1.90 | -4.25 | -52.0 | -9.32 | -21.43 | -55.0 | -2.24 | -15.86 | -58.8 | +11.13 | -0.04 |
| 12 | -65.6 | +1.81 | -4.37 | -51.6 | -9.65 | -22.43 | -54.5 | -2.58 | -16.84 | -59.0 | +10.89 | -0.14 |
| 13 | -65.5 | +1.72 | -4.50 | -51.1 | -10.02 | -23.56 | -53.9 | -2.94 | -17.96 | -59.1 | +10.67 | -0.23 |
| 14 | -65.3 | +1.64 | -4.63 | -50.7 | -10.39 | -24.69 | -53.4 | -3.31 | -19.09 | -59.3 | +10.45 | -0.32 |
| 15 | -65.2 | +1.56 | -4.76 | -50.4 | -10.79 | -25.84 | -52.9 | -3.68 | -20.24 | -59.5 | +10.26 | -0.40 |

The in-phase part is the residual of the two body terms, which the PMOS current moves. The quadrature part, mostly the sampling switch and the followers' load currents, grows with the PMOS current at every corner except ff_hot, so the tt minimum falls where the falling in-phase part meets the rising quadrature part.

![THD against trim code](thd_vs_code.png)

![THD against frequency at the best code](thd_vs_frequency.png)

Both plots are made by doc/plots.py (`make plots`) from the trim bench's logs of the same run.

## Bandwidth and noise

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| -3 dB bandwidth on samp | 342 MHz | 342 MHz | 306 MHz | 332 MHz | at least 120 MHz |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | |
| Output noise, 1 kHz to 20 MHz | 29.8 uVrms | 26.3 uVrms | 32.2 uVrms | 34.0 uVrms | at most 150 uVrms |

Noise comes from .noise on the extracted core and includes flicker. At tt the largest contributors on samp are the 2 kOhm source (18.7 uVrms), M_P1 (10.1), M_P2 (9.3), M_N2 (8.6) and M_N1 (6.6). The bias adds 13.6 uVrms in all, and the trim DAC 5.6 uVrms.

## Layout

The core is drawn by two Magic Tcl scripts on the kit's device generators (`make layout`): layout/scoria_pmos_array.tcl draws M_P2 and the DAC's 70 current elements in one common-centroid array with a ring of dummies, the 30 cascode switches and the gate drive, and layout/scoria_core.tcl draws M_P1, M_N1 and M_N2 in their guard rings, places the array and routes the core. The core measures 63.8 um by 64.4 um (4109 um2), is clean in KLayout's and Magic's DRC and matches its schematic in LVS (`signoff run signoff/scoria_core.toml`). Extraction adds 690 fF of wiring capacitance, of which 109 fF is on p.

![Core layout](layout.png)

The picture is made by doc/layout_png.py (`make layout_png`) from build/layout/scoria_core.gds.

## Corners and crossings

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high R and C), ss_hot (1.7 V, 85 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Five more crossings were run on the schematic outside CI (doc/crossings.md). At slow N with fast P, 85 C and 1.7 V, M_N2 nearly leaves saturation at the trough, and THD at code 8 is -46.3 dB. The best code there (15) gives -49.7 dB, and signoff/scoria_crossing.toml holds that crossing in CI.
