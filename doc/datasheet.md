# scoria-buffer datasheet

scoria-buffer is a unity-gain buffer for SKY130 at 1.8 V that drives the 1 pF sampling capacitor of a SAR ADC. It is a cascade-complementary source follower: a PMOS follower with its n-well on vdd is followed by an NMOS follower on the p-substrate, and the second harmonics that the body effect gives the two stages cancel. A 4-bit current DAC trims the PMOS stage's bias.

Unless a line says otherwise, every figure here comes from one run of `make signoff` (every configuration in signoff/) on revision 319aa5f of 2026-12-25, named below the sign-off run. In that run the core (both followers, their current sources and the trim DAC) is the extracted layout, with wiring capacitance and no wire resistance, and the bias block and the reference follower are schematics with estimated wire loads. Figures from the Verilog-A model say so; they come from the model and logic benches.

## Quick start

1. Supply vdd (1.7 to 1.9 V) and feed 10 uA into iref. The bias lines settle within 1 mV of their final values 0.47 to 0.74 ms after the supply rises (settle bench, four corners); wait 0.8 ms before you rely on the buffer.
2. Drive in at 0.25 V common mode, up to 400 mVpp, from a source of about 2 kOhm, and load out with the converter's sampling switch and its 1 pF.
3. Choose the trim code. Either drive trim3 to trim0 yourself (code 8 is nominal), or let the start-up trim search choose: run `scoria_trim_search` on the converter's 80 MHz sample clock with its 10-bit samples, hold its search pin high, and apply the calibration tone (65/512 of the clock, 10.156 MHz at 80 MHz, 400 mVpp at 0.25 V) until done rises, about 4.15 ms after reset is released. Its trim outputs drive the trim pins.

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

## Every row at every corner

Each figure of the sign-off run, worst over its runs at that corner (the mismatch row over its 30 seeds). E marks the extracted core with the bias block as a schematic; S a schematic (the NMOS follower that the improvement row compares with); M the Verilog-A model, with the search logic around it in the logic bench; RTL the search logic in Icarus; L the routed search logic from the OpenROAD flow, which times its own slow and fast corners. The model row compares the model with the extracted core. Rows at tt alone are set there by the specification or run no transistor corner. The last four rows are the project's own; the two stretch rows gate nothing. The table is the output of doc/rows_table.py (`make rows`) for the sign-off run.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| thd_trimmed | at most -48 dB | E | -66.12 | -57.5 | -62.64 | -59.49 |
| thd_typical | at most -48 dB | E | -66.02 |  |  |  |
| nsf_improvement | at least 8 dB | E and S | 14.74 |  |  |  |
| flat_2mhz | at most 6 dB | E | 2.968 |  |  |  |
| flat_20mhz | at most 6 dB | E | 4.08 |  |  |  |
| bandwidth | at least 120 MHz | E | 342.4 | 341.7 | 306.2 | 331.7 |
| noise | at most 150 uVrms | E | 29.78 | 26.25 | 32.22 | 33.96 |
| power | at most 2 mW | E | 1.438 |  |  |  |
| mismatch_thd | at most -45 dB | E | -65.72, worst of 30 |  |  |  |
| model_hd2 | at most 3 dB | M and E | 0.04364 |  |  |  |
| hand_optimum | at most 50 mV | E | 11.91 |  |  |  |
| logic_bench | at most 0 count | M | 0 |  |  |  |
| logic_reset | at most 0 count | RTL | 0 |  |  |  |
| flow_setup | at least 0 ns | L | 2.328 |  |  |  |
| flow_hold | at least 0 ns | L | 0.08473 |  |  |  |
| flow_routing | at most 0 count | L | 0 |  |  |  |
| thd_typical_stretch | at most -55 dB (stretch) | E | -66.12 |  |  |  |
| thd_50mhz_stretch | at most -45 dB (stretch) | E | -54.56 | -44.64 | -49.65 | -65.34 |
| startup_code | at most 1 codes | E | 1 | 0 | 0 | 0 |
| bias_ready | at most 0.8 ms | E | 0.5898 | 0.7172 | 0.7437 | 0.4721 |
| headroom | at least 0.1 V | E | 0.1603 | 0.104 | 0.1521 | 0.1156 |
| trim_centred | at least 2 codes | E | 5 |  |  |  |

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

## Power-up

From a transient of the extracted core and the schematic bias with the supply and iref rising from 0 in 1 us at code 8 (settle bench). The bias lines sit behind 2 MOhm filters into 40 pF, so the buffer is ready when they are.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| vbp within 1 mV | 0.590 ms | 0.717 ms | 0.744 ms | 0.472 ms |
| vbn within 1 mV | 0.570 ms | 0.690 ms | 0.717 ms | 0.459 ms |
| vcas within 1 mV | 0.191 ms | 0.207 ms | 0.230 ms | 0.163 ms |
| Ready (the slowest line) | 0.590 ms | 0.717 ms | 0.744 ms | 0.472 ms |

The project's row bias_ready holds the slowest line under 0.8 ms at every corner, inside the search's power-up wait of 65536 clocks (0.82 ms at 80 MHz).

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

![Response on samp against 1 kHz at code 8](ac_response.png)

The response is made by doc/plots.py (`make plots`) from the ac bench of the sign-off run.

Noise comes from .noise on the extracted core and includes flicker. At tt the largest contributors on samp are the 2 kOhm source (18.7 uVrms), M_P1 (10.1), M_P2 (9.3), M_N2 (8.6) and M_N1 (6.6). The bias adds 13.6 uVrms in all, and the trim DAC 5.6 uVrms.

## Verilog-A model

model/scoria_buffer.va (module scoria_buffer_va, ports in, samp, trim3 to trim0, vdd, vss) stands for the buffer with its sampling switch and capacitor, driven through the bench's 2 kOhm source. Its trim code comes from the pins, so a logic bench can step it. It reads as its equations:

- x = V(in) - 0.25 V, and the settled output y(x) is a fifth-order polynomial in x;
- u = V(samp) - 0.441 V, and the output's time constant tau(u) is a cubic in u, so the pole moves with the level;
- the current into samp is gout (V(samp) - y + tau dV(samp)/dt), and the input draws the charge of a capacitance cin(x), quadratic in x;
- each coefficient is a quadratic in the code, fitted at codes 0, 3, 6, 9, 12 and 15.

The parameters come from the model bench at tt on the extracted core (`make model_params` writes model/scoria_buffer_tt.mod). The bench holds eleven input levels from 0 to 0.5 V in one transient for each fitted code and probes each with a 5 mV tone at 10 MHz, because in a tone the bias line vbn follows out and a DC sweep does not see that (Design notes, "Model fitted from DC sweeps and AC runs missed the transistors' HD2"). It then runs the model and the transistors at the same code and tone.

| Code | Transistors HD2 in phase | quadrature | Model HD2 in phase | quadrature | Error in HD2 |
| --- | --- | --- | --- | --- | --- |
| 0 | +3.470e-4 | -2.987e-4 | +3.263e-4 | -2.992e-4 | 0.29 dB |
| 5 (best) | +2.597e-4 | -3.549e-4 | +2.662e-4 | -3.528e-4 | 0.04 dB |
| 8 | +2.219e-4 | -3.886e-4 | +2.360e-4 | -3.855e-4 | 0.09 dB |
| 15 | +1.555e-4 | -4.760e-4 | +1.820e-4 | -4.683e-4 | 0.03 dB |

The specification's row model_hd2 (within 3 dB at tt) reads the error at the transistors' best code: 0.04 dB (model bench, model against the extracted core). The model's THD against code is as flat as the transistors' (-65.94 dB at its best code 3 against -66.12 dB at their best code 5, both within 1.2 dB over all codes). The model's pole at mid-swing lies at 327 MHz at code 0, 365 MHz at code 8 and 388 MHz at code 15, and falls by 18, 32 and 43 MHz a volt of output level at those codes. The planted fault tests/faults/bias_diode_half_unit.patch, a reference diode drawn at half width, doubles every bias current, moves the model's pole up and fails the power row.

## Start-up trim search

logic/rtl/scoria_trim_search.sv, module scoria_trim_search, synthesisable SystemVerilog for sky130hd.

| Port | Direction | Function |
| --- | --- | --- |
| clk | input | the converter's sample clock, 80 MHz |
| rst_n | input | reset, asserted at once, released through two registers |
| search | input | 1: the code comes from the search; 0: from trim_pins. Passes two registers. |
| trim_pins[3:0] | input | the code while search is low; passes two registers and is taken once two samples agree |
| sample[9:0] | input | the converter's output, offset binary, registered on the rising edge |
| trim[3:0] | output | to trim3 to trim0 of the buffer; code 8 in reset, and through the power-up wait while search is high |
| done | output | high while a finished search holds its result |

| Parameter | Value | Meaning |
| --- | --- | --- |
| SAMPLE_BITS | 10 | converter resolution |
| PHASE_BITS, TONE_STEP | 9, 65 | calibration tone at 65/512 of the clock (10.156 MHz) |
| DWELL_LOG2 | 14 | 16384 samples a code |
| POWER_UP_WAIT | 65536 | clocks from reset release before the first code, 0.82 ms |
| CODE_WAIT | 256 | clocks after each code change before its samples count, 3.2 us |

With search high, the logic waits POWER_UP_WAIT clocks after reset (once), then applies codes 0 to 15 in turn. For each code it waits CODE_WAIT clocks, then sums 16384 samples against the signs of the cosine and sine at twice the tone, and forms I^2 + Q^2 bit-serially during the next code's wait. It keeps the code with the smallest value, sends a tie to the code nearer 8 (the lower one at equal distance), raises done and holds the result. From reset release a search takes about 331,900 clocks, 4.15 ms. Taking search low hands trim to the pins within three clocks and drops done, and with search low a change of the pins reaches trim within four clocks, with no code between the old and the new one; taking it high again starts a new search from code 0 without the power-up wait, and a search broken off by the pin or by reset is discarded.

**Resolution.** The search ranks codes by their second harmonic, and the 10-bit converter's quantization noise limits how finely. In the logic bench at tt, over 200 other dither seeds, the search's HD2 estimate at the model's best code has a standard deviation of 14.0% of its value at 16384 samples, so two codes are ranked right 19 times in 20 only if their HD2 differs by 2.4 dB. The typical curve is flatter than that (THD within 1.2 dB over all codes, model and transistors alike), so at tt the search returns any of several codes within a fraction of a dB of the best; the model's search returned code 0 against its curve's best code 3. At the slow and fast corners, where the curves are steeper, the start-up bench's dwells put through the same arithmetic at 16384 samples and 10 bits end within one code of the best in 99% (ss_cold), 98% (ss_hot) and 74% (ff_hot) of 200 dither seeds, and at tt in 31%.

**Logic bench** (around the model at tt, 10-bit quantizer with seeded dither, through d_cosim and Icarus): six checks, none failed (logic_bench). The search at the product's 16384 samples a code, run on the model, returned code 0, whose HD2 lies 0.05 dB above that of the curve's best code 3, inside the 2.4 dB resolution above; the check accepts any code inside that resolution rather than the best code alone, and signoff/pending says so. A planted curve of -58 dB at code 11 rising 1 dB a code, at random phases and with dither, returned code 11 (94% of 200 other seeds would). A flat curve without dither returned code 8. Pins then search, a mode change in mid-search and a reset in mid-search each ended with a new search from code 0 that returned the new curve's best code, not the stale one planted before the break, with trim on the pins (or code 8 through reset and the power-up wait) and done low in between. The Icarus reset test counts no output still unknown after reset, through a whole search (logic_reset). The planted fault tests/faults/search_tie_inverted.patch, the tie rule inverted, sends the flat curve to code 0 and fails the logic bench.

**Whole circuit.** The start-up bench runs the extracted core and the bias with the search logic at every corner, with 512 samples a code and a code wait of 128 clocks, from an operating point with the logic in reset. So that a dwell 32 times shorter than the product's can rank the codes, its converter quantizes at 16 bits with the logic built for 16-bit samples (Design notes, "The search cannot rank the typical curve").

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| Code the search ends on | 5 | 0 | 0 | 15 |
| Code whose dwell shows the least HD2 | 4 | 0 | 0 | 15 |
| Codes between them (row startup_code, at most 1) | 1 | 0 | 0 | 0 |
| HD2 of the best dwell on samp | -67.01 dB | -57.76 dB | -63.49 dB | -59.42 dB |
| HD2 lost against the best dwell | 0.02 dB | 0 dB | 0 dB | 0 dB |
| Other dither seeds ending within one code, this bench | 66% | 100% | 100% | 100% |
| the same with a 10-bit converter at 512 samples | 21% | 57% | 48% | 30% |
| the same with a 10-bit converter at 16384 samples | 31% | 99% | 98% | 74% |

At tt the dwells' HD2 moves by only 0.08 dB over codes 2 to 7, so the row is met by this run's seed, and 66% of 200 other dither seeds would meet it. The last two lines put the same dwells, rebuilt from their coherent FFTs, through the search's arithmetic at the product's converter resolution; they are the shares behind the resolution paragraph above.

**Implementation.** Through the kit's stock OpenROAD flow on sky130hd (benches/flow.py, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate): 1560 standard cells besides taps, 13,340 um2 of cells in a core of 28,780 um2 (40% utilisation to start), so the search logic is about seven times the buffer core's area. At the 80 MHz clock the worst setup slack is +2.33 ns and the worst hold slack +0.08 ns over the slow and fast corners with a 5% derate (the flow's own estimate of the highest clock is 98 MHz), and the detailed router leaves no violation (rows flow_setup, flow_hold and flow_routing). Most of the area holds the two 24-bit sums and the bit-serial squaring and comparison of 46-bit metrics.

## Layout

The core is drawn by two Magic Tcl scripts on the kit's device generators (`make layout`): layout/scoria_pmos_array.tcl draws the 75 current elements of M_P2, the DAC and the vbp diode in one common-centroid array with a ring of dummies, the 30 cascode switches and the gate drive, and layout/scoria_core.tcl draws M_P1, M_N1 and M_N2 in their guard rings, places the array and routes the core. Every group of the array but the diode has its centroid on the array's centre. The diode's five elements lie in the middle row, one of them at a row end, and their centroid lies 0.13 um from the centre. In a run of `signoff run signoff/scoria_core.toml --only drc,lvs,pex` on revision 796759a, the core measures 65.9 um by 64.4 um (4245 um2), is clean in KLayout's and Magic's DRC and matches its schematic in LVS, and extraction adds 708 fF of wiring capacitance, of which 109 fF is on p.

![Core layout](layout.png)

The picture is made by doc/layout_png.py (`make layout_png`) from build/layout/scoria_core.gds.

## Corners and crossings

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high R and C), ss_hot (1.7 V, 85 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Five more crossings were run on the schematic outside CI (doc/crossings.md). At slow N with fast P, 85 C and 1.7 V, M_N2 nearly leaves saturation at the trough, and THD at code 8 is -46.3 dB. The best code there (15) gives -49.7 dB, and signoff/scoria_crossing.toml holds that crossing in CI.
