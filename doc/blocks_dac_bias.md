# Trim DAC and bias distribution

The bias distribution takes the 10 uA reference at iref into one NMOS diode. That diode drives vbn for the NMOS follower's sink through an RC filter. It also drives a two-unit NMOS branch that pulls 20 uA out of a five-element PMOS diode, whose gate is filtered in the same way onto vbp, and half a sink unit that pulls 5 uA out of a narrow PMOS diode, which makes vcas. The five-element diode (scoria_vbp_diode) is drawn inside the core's PMOS array beside the elements it mirrors, so scoria_bias reaches it through its port vbp_diode. The vcas line is decoupled to vdd and not filtered.

The trim DAC hangs 15 PMOS units on vbp in binary groups of 1, 2, 4 and 8. Each unit has a steering switch to p and a dump switch to vss. The conducting switch of a pair has its gate at vcas and the other one has its gate at vdd, so the switches are cascodes in saturation. The unit drains then sit at vcas plus the switch's V_SG and do not follow p, and a steered unit loads p with one switch drain only. Because the DAC steers its current rather than switching it off, the supply current does not depend on the code.

Every mirror device is a copy of one of two unit instances, and every ratio is a count of those instances. A different length or finger width would not track the L = 1 um units over the corners, so M_P2, M_N2 and the DAC must be built from exactly these instances.

## Unit devices

| Unit | Device | Instance | Current | Where |
| --- | --- | --- | --- | --- |
| PMOS element | sky130_fd_pr__pfet_01v8 | W = 4 um, L = 1 um | 4 uA | M_P2 (40), DAC (30, two a unit), vbp diode (5, scoria_vbp_diode in the core's array) |
| NMOS unit | sky130_fd_pr__nfet_01v8 | W = 16 um, L = 1 um | 10 uA | M_N2 (one device of 50 fingers), bias diode (1), vbp branch (2) |
| vcas sink | sky130_fd_pr__nfet_01v8 | W = 8 um, L = 1 um | 5 uA | bias |
| Steering and dump switch | sky130_fd_pr__pfet_01v8 | W = 4 um, L = 0.5 um | 8 uA | DAC, one pair a unit |
| vcas diode | sky130_fd_pr__pfet_01v8 | W = 0.85 um, L = 2 um | 5 uA | bias |
| Gate driver | sky130_fd_pr__nfet_01v8 and pfet_01v8 | W = 2 um, L = 0.15 um | none | DAC, three inverters a bit, the switch drivers returning to vcas |

The 8 uA DAC unit is two PMOS elements. With 4 uA elements the 20 uA vbp branch feeds a whole number of elements (five) inside the 30 uA bias budget. Note that the kit's models do not treat one W = 8 um instance with nf = 2 as two W = 4 um instances, because ngspice bins a device by its whole width. M_P2 is therefore 40 separate W = 4 um instances.

## Ports

| Subcircuit | Port | Function |
| --- | --- | --- |
| scoria_bias | iref | 10 uA reference in, also the diode's gate |
| | vbp_diode | drain of the vbp branch, to the gate and drain of scoria_vbp_diode, and the unfiltered end of the vbp filter |
| | vbp | filtered PMOS gate line, 4 uA an element |
| | vbn | filtered NMOS gate line, 10 uA an NMOS unit |
| | vcas | gate level of the DAC's conducting switches |
| | vdd, vss | supplies |
| scoria_vbp_diode | vbp_diode | gate and drain of the five PMOS elements, 20 uA in all |
| | vdd | source and n-well |
| scoria_trim_dac | p | output of the steered groups (the PMOS follower's output) |
| | vbp | gate line from scoria_bias |
| | vcas | switch gate level from scoria_bias |
| | trim3 to trim0 | CMOS code, trim3 is the MSB, high steers a group into p |
| | vdd, vss | supplies |

## Bias filters

Each line has its own filter. The resistor is 20 strips of sky130_fd_pr__res_high_po_0p35 at L = 100 um in series, 2.01 MOhm at tt. The capacitor is 9 sky130_fd_pr__cap_mim_m3_1 squares of 30 um (16.4 pF at tt), the count that lets the macro fit within 30,000 um2 (see the datasheet's Bias filters section). The vbn capacitor has its bottom plate on vss and the vbp capacitor has its bottom plate on vdd, so each holds the gate-source voltage of its own mirror. The time constant is about 33 us. Through the filters alone the lines would take a few hundred microseconds to settle after power-up, so the fast start (described in the power-down and fast start document) bypasses each filter until its line is up. In the settle bench of the clean-clone CI run of revision 078b90f, on the extracted macro, the slowest bias line came within 1 mV of its final level 4.6 us (ss_cold) to 7.2 us (ss_hot) after the supply rose, so you must allow 10 us after power-up at the sign-off corners before you rank trim codes, and 60 us at the crossings that the datasheet's Power-up section names. The vcas line has two MIM squares of 30 um to vdd for the gate charge that moves at a code change. In scratch transients of the extracted core (design review, F2), a code change stepped vcas up by 50 to 68 mV, and it was back within 1 mV in about 1 us.

res_xhigh_po is not used, because ngspice loses its temperature coefficient. The res_high_po strips do make thermal noise in ngspice, and two rows of the configuration hold that.

## Running the checks

Both blocks are judged by the configuration signoff/scoria_blocks.toml, of kind models on the schematic, at the four sign-off corners (tt, ss_cold, ss_hot and ff_hot, with their resistor and capacitor corners). You run it from the project root with

    make blocks

which calls `signoff run signoff/scoria_blocks.toml`. The whole run takes about 12 s on two cores (`-j 2`). The report is build/signoff/scoria_blocks/report.json, the table is spec/table.md in the same folder, and each deck's log is spec/BENCH/CORNER/run.log. While you work on one block, `signoff sim signoff/scoria_blocks.toml dac_check --corner tt` prints every figure of one deck at one corner. CI runs it with the other configurations in signoff/.

The two decks are plain ngspice decks. signoff supplies the models, the temperature and `vdd`, and the schematics of scoria_trim_dac and scoria_bias. Both decks find the range of p at the corner (bias_check also that of out) from a whole scoria_core with its input held at 0.45 V at code 15 and at 0.05 V at code 0, the crest and the trough of the 0.25 V +- 0.2 V input. They then hold the drains under test at five levels from that trough to that crest, so the levels follow the corner without a table. The levels are DC operating points of the core, not the crest of a 10 MHz waveform.

- dac_check runs the DAC from its own scoria_bias, holds p with a bench source and sets all 16 codes at each level. Each trim pin is a DC level through 1 kOhm. The margins are read from the first element and the first switch of each bit, because every unit of a bit shares its drain node.
- bias_check loads vbp with M_P2 and vbn with M_N2 as they are drawn in scoria_psf and scoria_nsf, with M_P1 and M_N1 cut off by their gates. The finding core has its own bias block, so that its gates do not load the lines in the AC and noise runs. The filter corners come from the AC ratio across each filter. The noise is the current noise of each source integrated from 1 kHz to 20 MHz at the middle level, with `.options sparse` because KLU breaks `.noise` in this ngspice.

| Row | Figure | Limit |
| --- | --- | --- |
| dac_monotonic | smallest step between adjacent codes, every level | at least 0 uA |
| dac_lsb | error of the LSB against 8 uA, worst level | at most 10 % |
| dac_full_scale | error of the full scale against 120 uA, worst level | at most 10 % |
| dac_supply_spread | DAC supply current over the 16 codes, max less min, worst level | at most 1 LSB |
| dac_unit_margin | V_SD - V_Dsat of the unit sources, every code and level | at least 0.1 V |
| bias_sink_current | error of M_N2 against 500 uA, worst level | at most 10 % |
| bias_source_current | error of M_P2 against 160 uA, worst level | at most 10 % |
| bias_supply | bias supply current besides iref | at most 30 uA |
| vbn_filter_corner, vbp_filter_corner | -3 dB corner of each filter | at most 20 kHz |
| vbn_filter_noise, vbp_filter_noise | current noise from each filter resistor | at least 1 nA |

The LSB is the step from code 0 to code 15 divided by 15, so its error equals the full-scale error. The margin of the conducting switches is printed at each level and has no row.

## Trim DAC results

All figures in this section come from dac_check in the sign-off run of revision 5788355 (`signoff run signoff/scoria_blocks.toml`), on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| p at the trough (V) | 0.861 | 0.976 | 0.854 | 0.735 |
| p at the crest (V) | 1.253 | 1.357 | 1.247 | 1.137 |
| vdd - p at the crest (V) | 0.547 | 0.343 | 0.453 | 0.763 |
| vbp (V) | 0.647 | 0.471 | 0.614 | 0.840 |
| vcas (V) | 0.272 | 0.134 | 0.191 | 0.446 |
| LSB at the trough (uA) | 7.741 | 7.493 | 7.765 | 7.950 |
| LSB at the crest (uA) | 7.736 | 7.450 | 7.737 | 7.947 |
| Worst LSB and full-scale error (%) | 3.31 | 6.88 | 3.29 | 0.67 |
| Full scale at the crest (uA) | 116.03 | 111.75 | 116.05 | 119.20 |
| Smallest step (uA) | 7.736 | 7.450 | 7.737 | 7.947 |
| Largest DNL (LSB) | below 1e-8 | below 1e-8 | below 1e-8 | below 1e-8 |
| Current into p at code 0, trough and crest (pA) | 14.1, 8.2 | 10.9, 5.1 | 13.9, 8.0 | 18.7, 12.7 |
| DAC supply current, mean over codes (uA) | 116.1 | 112.1 to 112.5 | 116.3 to 116.5 | 119.5 to 119.6 |
| Supply spread over codes, worst level (uA) | 0.15 | 0.76 | 0.50 | 0.27 |
| Supply spread over codes, worst level (LSB) | 0.019 | 0.102 | 0.064 | 0.034 |
| Least unit source margin (V) | 0.160 | 0.104 | 0.152 | 0.172 |

Every row of the DAC is met at every corner. The unit source margin at ss_cold is met by only 4 mV, at the crest. The LSB sits 1 to 7 % below 8 uA because the sources see less V_SD than the vbp diode does, and M_P2 shares that error. The DNL is that of identical devices, because these runs have no mismatch.

The margin of the conducting switches (V_SD - V_Dsat, worst code and bit) and of the unit sources at each level are below. Level 1 is the trough and level 5 the crest.

| Level | p (V) at tt, ss_cold, ss_hot, ff_hot | Switch margin, tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 1 | 0.861, 0.976, 0.854, 0.735 | 0.435 | 0.274 | 0.284 | 0.621 |
| 2 | 0.959, 1.072, 0.952, 0.835 | 0.338 | 0.179 | 0.186 | 0.521 |
| 3 | 1.057, 1.167, 1.050, 0.936 | 0.240 | 0.084 | 0.088 | 0.420 |
| 4 | 1.155, 1.262, 1.148, 1.036 | 0.143 | -0.010 | -0.009 | 0.320 |
| 5 | 1.253, 1.357, 1.247, 1.137 | 0.045 | -0.104 | -0.106 | 0.220 |

| Level | Unit source margin, tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| 1 | 0.166 | 0.141 | 0.187 | 0.176 |
| 2 | 0.165 | 0.140 | 0.185 | 0.175 |
| 3 | 0.164 | 0.138 | 0.183 | 0.174 |
| 4 | 0.163 | 0.133 | 0.178 | 0.173 |
| 5 | 0.160 | 0.104 | 0.152 | 0.172 |

The conducting switches leave saturation at the slow corners near the crest. At ss_cold they are in triode from about p = 1.26 V (vdd - 0.44 V) and reach -0.104 V at the crest, and at ss_hot they reach -0.106 V at the crest. At tt they stay in saturation with 0.045 V at the crest. Where a switch is in triode its drain follows p, which lowers the unit source margin (0.104 V at the ss_cold crest) and moves the DAC supply current by up to 0.76 uA over the codes. This miss has no row here and is listed in signoff/pending.

## Bias results

All figures in this section come from bias_check in the sign-off run of revision 5788355 (`signoff run signoff/scoria_blocks.toml`), on the schematic. The filter corners and the noise moved with the smaller filter capacitors, and the DC figures did not.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| vbn (V) | 0.627 | 0.670 | 0.610 | 0.579 |
| vbp (V) | 0.647 | 0.471 | 0.614 | 0.840 |
| vcas, bias alone (V) | 0.272 | 0.134 | 0.190 | 0.428 |
| Bias supply current besides iref (uA) | 24.76 | 23.95 | 24.63 | 25.41 |
| out at the trough and the crest (V) | 0.271, 0.609 | 0.327, 0.656 | 0.267, 0.606 | 0.209, 0.554 |
| M_N2 at the trough and the crest of out (uA) | 477.0, 499.1 | 480.6, 502.2 | 481.5, 502.2 | 471.8, 496.3 |
| M_N2 worst error (%) | 4.59 | 3.88 | 3.70 | 5.64 |
| M_P2 at the trough and the crest of p (uA) | 159.5, 157.2 | 153.9, 150.7 | 159.0, 156.3 | 164.5, 162.6 |
| M_P2 worst error (%) | 1.76 | 5.80 | 2.31 | 2.79 |
| vbn filter corner (Hz) | 3827 | 3224 | 3080 | 4641 |
| vbp filter corner (Hz) | 4602 | 3818 | 3627 | 5684 |

Every bias row is met at every corner. The bias supply current is largest at ff_hot (25.41 uA), where the two vbp branch units run 2.5 % above the reference because their drains sit at 0.84 V against the diode's 0.58 V. The largest current error is M_N2 at the ff_hot trough (5.6 % low at out = 0.209 V) and M_P2 at the ss_cold crest (5.8 % low at p = 1.357 V).

At ff_hot vcas reads 18 mV higher in dac_check (0.446 V) than in bias_check (0.428 V). The switch drivers return to vcas, and each one that holds its switch on passes the off-state leakage of its PMOS into vcas, tens of nA there against the branch's 5 uA. dac_check has two DACs on the line, so the buffer with one DAC sees about half of that shift.

The current noise of each source, integrated from 1 kHz to 20 MHz at the middle level, is below in nA rms. The source's own row is the follower's current source itself, and the rest is what the bias adds. The resistor rows are the thermal noise of the filter, which is set by kT/C on the 16.4 pF (about 16 uV rms on the line), not by the resistor's value. The remainder is 0.12 nA or less at every corner, so the groups below hold all of the noise.

| Source | Contributor | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| M_N2 | total | 170.6 | 166.4 | 158.1 | 173.3 |
| M_N2 | vbn filter resistor (20 strips) | 120.1 | 114.7 | 109.3 | 123.8 |
| M_N2 | M_N2 itself | 88.7 | 87.3 | 90.3 | 89.7 |
| M_N2 | bias NMOS diode | 82.4 | 83.3 | 70.0 | 81.6 |
| M_P2 | total | 48.9 | 46.5 | 44.2 | 51.3 |
| M_P2 | bias NMOS diode | 28.0 | 27.2 | 23.5 | 28.7 |
| M_P2 | M_P2 itself (40 elements) | 24.3 | 23.0 | 24.9 | 25.6 |
| M_P2 | vbp filter resistor (20 strips) | 24.1 | 22.1 | 21.6 | 26.2 |
| M_P2 | vbp branch (2 units) | 20.0 | 19.3 | 16.8 | 20.6 |
| M_P2 | vbp diode (5 elements) | 6.3 | 6.0 | 5.5 | 6.6 |

## Not covered

These decks judge each block alone, on the schematic and without mismatch. Mismatch samples, the skewed crossings (sf, fs), ff at 1.7 V, the extracted layout and the settling after a code change were not run with them. The noise figures are source currents, and turning them into output noise needs the followers' output resistances, which belong to the buffer's own noise bench.
