# scoria-buffer datasheet

scoria-buffer is a unity-gain buffer for SKY130 at 1.8 V that drives the 1 pF sampling capacitor of a SAR ADC. It is a cascade-complementary source follower: a PMOS follower with its n-well on vdd is followed by an NMOS follower on the p-substrate, and the second harmonics that the body effect gives the two stages cancel. A 4-bit current DAC trims the PMOS stage's bias. The buffer is delivered as one drawn macro, scoria_buffer, which holds the core, the bias block with its filters, and the pins.

Unless a line says otherwise, every figure here comes from the sign-off run of revision 5788355, a clean-clone run of `make test` that runs `signoff run` on every configuration in signoff/. In that run the whole macro, core and bias alike, is the extracted layout with wiring capacitance and no wire resistance. The NMOS follower that the comparison row measures against is a schematic. Figures from the Verilog-A model say so, and they come from the model and logic benches.

## Quick start

1. Supply vdd (1.7 to 1.9 V), feed 10 uA into iref and hold en high. The fast start brings the bias lines within 1 mV of their final values 4.6 to 7.2 us after the supply rises (settle bench on the extracted macro, four sign-off corners, clean-clone CI run of revision 078b90f). Wait 10 us before you rely on the buffer at the sign-off corners, and 60 us if your part may see slow N with fast P or the other crossings that the Power-up section names. The start-up trim search's power-up wait of 1024 clocks (12.8 us at 80 MHz) covers the four sign-off corners but not those crossings.
2. Drive in at 0.25 V common mode, up to 400 mVpp, from a source of about 2 kOhm, and load out with the converter's sampling switch and its 1 pF.
3. Choose the trim code. Either drive trim3 to trim0 yourself (code 8 is nominal), or let the start-up trim search choose. To use the search, run `scoria_trim_search` on the converter's 80 MHz sample clock with its 10-bit samples, hold its search pin high, and apply the calibration tone (65/512 of the clock, 10.156 MHz at 80 MHz, 400 mVpp at 0.25 V) until done rises, 267,365 clocks (3.342 ms at 80 MHz) after reset is released. Its trim outputs drive the trim pins.

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| in | input | 0.25 V common mode, 400 mVpp | signal input |
| out | output | 0.44 V quiescent at tt and code 8, about 290 mVpp | drives the sampling switch and capacitor |
| iref | input | 10 uA into the pin | reference current |
| trim3 to trim0 | input | 0 or vdd | trim code, binary, trim3 is the MSB, code 8 is nominal |
| en | input | 0 or vdd | power-down when low; the pin drives one minimum inverter (W = 0.42 and 1 um at L = 0.15 um) |
| vdd | supply | 1.7 to 1.9 V | |
| vss | ground | 0 V | p-substrate |

## Macro

`make layout` draws the macro with Magic Tcl scripts on the kit's device generators and writes build/layout/scoria_buffer.gds and the abstract build/layout/scoria_buffer.lef. layout/scoria_pmos_array.tcl draws the PMOS array, layout/scoria_core.tcl the core around it, layout/scoria_bias.tcl the bias block, and layout/scoria_buffer.tcl joins core and bias and places the pins. layout/scoria_floorplan.tcl holds the positions that the last two share.

| Figure | Value |
| --- | --- |
| Outline (LEF SIZE) | 189.435 x 158.200 um |
| Area, bounding box of the GDS | 29,960 um2 (project row macro_area, at most 30,000 um2) |
| DRC, KLayout and Magic | no violation |
| LVS | 266 devices and 10 ports match |
| Wiring capacitance extracted | 3645 fF, no wire resistance |

The outline is the LEF's SIZE, and the other figures come from signoff/scoria_macro.toml in the clean-clone CI run of revision 078b90f. The GDS's bounding box is 189.380 um wide, 0.055 um narrower than the LEF's SIZE, so the area row's 29,960 um2 lies slightly below the LEF's width times its height (29,969 um2). netgen merges parallel devices before it counts, so it sees 266 devices. The extracted netlist itself keeps every device of the schematic as its own instance (M_N2's 50 fingers, M_N1's 40 and M_P1's 9, every bias device, the 40 resistor strips and the 20 MIM squares), so the 30 mismatch samples of the tran bench draw every bias device too.

### Floorplan

The core (65.9 x 64.4 um) sits at the lower left. The PMOS array forms the left part of the core. It holds the 75 current elements of M_P2, the trim DAC and the bias's five-element vbp diode in one common-centroid array with a ring of dummies, and the array's cell also holds the DAC's 30 cascode switches and their gate drive. Every group of the array but the diode has its centroid on the array's centre. The diode keeps to the middle row, one of its elements at a row end, so its centroid lies close to the centre but not on it. M_P1, M_N1 and M_N2 are drawn in their guard rings to the right of the array. The vcas diode sits in the strip left of the array, near the bottom edge.

The bias's mirror inputs stand right of the core, level with M_N2's two unit rows, in two rows of four single-finger islands (16/1 um, the vcas sink 8/1 um). Each row is closed by a dummy at each end, and the guard rings of neighbouring islands merge into one p-tap ladder. The MIM squares fill the rest of the macro in a grid of 30.84 um pitch:

- the nine vbn squares in the two columns right of the mirror, four rows from the bottom edge, and one more above the resistor column;
- the nine vbp squares: the whole top band (five squares), the three squares below it on the left, and the left square of the row directly above the core;
- the two vcas squares: the other two squares of the row directly above the core.

The 40 resistor strips (two blocks of 20, vbp's on the left and vbn's on the right, each 16.1 by 104.2 um) stand in a column at the right edge. They stand beside the MIM squares and not under them, because the foundry rule capm.10 forbids poly, li1 or met1 straddling a MIM capacitor and a 100 um strip cannot lie inside a 30 um square (doc/design_notes.md). Neither the KLayout deck that signoff runs nor Magic's rules check capm.10, so DRC alone would not have caught it.

![Macro layout](layout.png)

The picture is made by doc/layout_png.py (`make layout_png`) from build/layout/scoria_buffer.gds.

### Pins and LEF

The LEF is CLASS BLOCK. Each pin is the whole connected metal of its label, and every other shape is an obstruction. The vdd and vss pins are therefore MIM bottom plates on metal3, which meet only the macro's top and left edges (vdd) and its bottom edge (vss). Metal4 is obstructed over almost the whole macro, so the straps of a chip's power grid cannot reach these plates from above. Supply metal that a grid can reach is not built yet, and signoff/pending lists it (review_j6_power_grid). Until then, connect vdd and vss at the plates' edges on metal3. The LEF's ORIGIN is 16.340 2.500, and the positions below are measured from the macro's lower-left corner.

| Pin | Side | Metal | x (um) | y (um) |
| --- | --- | --- | --- | --- |
| in | left | metal4 | 0 to 52.570 | 53.130 to 53.530 |
| out | left | metal4 | 0 to 68.410 | 39.360 to 39.760 |
| iref | bottom | metal2 | 87.725 to 171.805 | 0 to 0.300 |
| trim3 | bottom | metal3 | 25.690 to 25.990 | 0 to 7.460 |
| trim2 | bottom | metal3 | 29.590 to 29.890 | 0 to 7.460 |
| trim1 | bottom | metal3 | 33.490 to 33.790 | 0 to 7.460 |
| trim0 | bottom | metal3 | 37.390 to 37.690 | 0 to 7.460 |
| en | top | metal2 | 31.910 to 32.170 | 126.410 to 158.200 |
| vdd | top and left | metal3 | 0 to 61.260 | 115.915 to 158.200 |
| vss | bottom | metal3 | 93.160 to 154.280 | 0 to 99.830 |

in and out run in from the left edge across the array on metal4. iref is a metal2 strip along the bottom edge, from the mirror to the resistor column. The trim pins leave the core's bottom edge on metal3, and en runs down from the top edge on metal2 to the start-up cell.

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

Each figure of the sign-off run, worst over its runs at that corner (the mismatch row over its 30 seeds). E marks the extracted macro, core and bias together. S marks a schematic (the NMOS follower that the improvement row compares with). M is the Verilog-A model, with the search logic around it in the logic bench, RTL the search logic in Icarus, and L the routed search logic from the OpenROAD flow, which times its own slow and fast corners. The model row compares the model with the extracted macro. Rows at tt alone are set there by the specification or run no transistor corner. The last four rows are the project's own, and the two stretch rows gate nothing. The table is the output of doc/rows_table.py (`make rows`) for the sign-off run, except the bias_ready row, which comes from the clean-clone CI run of revision 078b90f with the fast start. The startup_code row comes from the start-up bench. The power-down rows are given under Power-down and wake-up.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| thd_trimmed | at most -48 dB | E | -66.31 | -57.91 | -62.82 | -58.57 |
| thd_typical | at most -48 dB | E | -66.31 |  |  |  |
| nsf_improvement | at least 8 dB | E and S | 14.96 |  |  |  |
| flat_2mhz | at most 6 dB | E | 2.401 |  |  |  |
| flat_20mhz | at most 6 dB | E | 3.737 |  |  |  |
| bandwidth | at least 120 MHz | E | 335.6 | 334.6 | 300.9 | 325.2 |
| noise | at most 150 uVrms | E | 33.66 | 29.59 | 35.9 | 38.4 |
| power | at most 2 mW | E | 1.438 |  |  |  |
| mismatch_thd | at most -45 dB | E | -66.12, worst of 30 |  |  |  |
| model_hd2 | at most 3 dB | M and E | 0.0155 |  |  |  |
| hand_optimum | at most 50 mV | E | 14.84 |  |  |  |
| logic_bench | at most 0 count | M | 0 |  |  |  |
| logic_reset | at most 0 count | RTL | 0 |  |  |  |
| flow_setup | at least 0 ns | L | 2.328 |  |  |  |
| flow_hold | at least 0 ns | L | 0.08473 |  |  |  |
| flow_routing | at most 0 count | L | 0 |  |  |  |
| thd_typical_stretch | at most -55 dB (stretch) | E | -66.31 |  |  |  |
| thd_50mhz_stretch | at most -45 dB (stretch) | E | -54.95 | -45.14 | -50.56 | -64.23 |
| startup_code | at most 1 codes | E | 0 | 0 | 0 | 0 |
| bias_ready | at most 0.01 ms | E | 0.005403 | 0.00464 | 0.007236 | 0.005615 |
| headroom | at least 0.1 V | E | 0.1603 | 0.104 | 0.1521 | 0.1156 |
| trim_centred | at least 2 codes | E | 7 |  |  |  |

## Trim

The PMOS stage carries 160 uA from M_P2 and 8 uA a code from the DAC, 160 to 280 uA in all. Each DAC unit is steered either to p or to vss through a cascode switch whose gate sits at vcas, so the supply current does not depend on the code and a steered unit loads p with one switch drain only.

At tt the minimum of THD against code lies inside the range, at code 8, seven codes from the nearer end. It was code 5 with the larger bias filters of earlier runs (22 squares a line). Smaller filters raise the in-phase HD2, so more PMOS current is needed to cancel it, and in the size study under Bias filters the best code at tt moves from 4 to 8 to 10 as the banks shrink from 22 to 9 to 6 squares. The curve is still flat around the minimum. At ss_cold and ss_hot the best code is 0 and at ff_hot it is 15, because the best PMOS current at those corners lies outside the range. The trim therefore places the typical part on its minimum, and at the extreme corners it moves the part towards its minimum by up to its reach. All figures below come from the trim bench on the extracted macro.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| Best code | 8 | 0 (end) | 0 (end) | 15 (end) |
| Reach of out, code 0 to 15 | 46 mV | 40 mV | 51 mV | 52 mV |
| out step a code | 3.0 mV | 2.7 mV | 3.4 mV | 3.5 mV |
| Reach in THD, worst code to best | 1.0 dB | 7.4 dB | 9.7 dB | 4.3 dB |

At tt the curve is shallow (1.0 dB over the whole range), because the in-phase part of HD2 falls about as fast as the quadrature part rises. At ss_cold and ss_hot the DAC's conducting cascode switches are in triode at the crest from code 1 upwards (op bench, -0.063 V and -0.053 V of margin at code 1), so the steered codes there carry distortion of the DAC's own and part of the reach in THD at those corners is not the PMOS current's. The design review (F1) and signoff/pending list this miss. The best code at those corners (0) steers no unit, so THD after trim is not affected.

## Operating point

From the op bench on the extracted macro at code 8. The least margin is the smallest V_DS - V_Dsat of M_P1, M_P2, M_N1, M_N2 and the DAC's unit sources over the quiescent point, the crest and the trough, at codes 0, 1, 8 and 15. The switch margin is that of the DAC's conducting cascode switches over the same points.

| Corner | Process, vdd, temperature | out quiescent | out trough to crest | p quiescent | p crest | Least margin | Switch margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.8 V, 27 C | 0.443 V | 0.297 to 0.589 V | 1.061 V | 1.230 V | 0.160 V (DAC unit, crest, code 15) | 0.045 V |
| ss_cold | ss, 1.7 V, -20 C | 0.495 V | 0.350 to 0.640 V | 1.172 V | 1.338 V | 0.104 V (DAC unit, crest, code 15) | -0.105 V |
| ss_hot | ss, 1.7 V, 85 C | 0.440 V | 0.296 to 0.584 V | 1.056 V | 1.222 V | 0.152 V (DAC unit, crest, code 15) | -0.107 V |
| ff_hot | ff, 1.9 V, 85 C | 0.384 V | 0.238 to 0.531 V | 0.940 V | 1.110 V | 0.116 V (M_N2, trough, code 0) | 0.214 V |

## Power-up

From the settle bench, a transient of the extracted macro with the supply and iref rising from 0 in 1 us at code 8 and en rising with the supply, in the clean-clone CI run of revision 078b90f. The bias lines sit behind 2.01 MOhm filters into 16.4 pF (about 33 us with the mirror gates), so the fast start holds a bypass across each filter until a sense reads the line's charging current below about 3% of its current, and the buffer is ready when the lines are.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| vbp within 1 mV | 3.1 us | 3.4 us | 5.2 us | 3.3 us |
| vbn within 1 mV | 2.7 us | 3.7 us | 3.5 us | 2.4 us |
| vcas within 1 mV | 5.4 us | 4.6 us | 7.2 us | 5.6 us |
| Ready (the slowest line) | 5.4 us | 4.6 us | 7.2 us | 5.6 us |

The project's row bias_ready holds the slowest line under 10 us at every sign-off corner. The search's power-up wait of 1024 clocks (12.8 us at 80 MHz) is longer than the slowest corner's 7.2 us, so it covers the four sign-off corners. It does not cover three crossings of the specification's ranges, where vbp stays within 1 mV only from 14.5 us (ss_cold_rc_low), 25.5 us (fast_n_slow_p) and 59.3 us (slow_n_fast_p) after the supply rises (crossings document, run on revision 6aa1f12), because the fast start releases vbp a few millivolts from its final value there and the rest settles through the filter. signoff/pending lists that miss (crossing_power_up). If your part may see those crossings, hold the search's reset or set POWER_UP_WAIT so that the first code starts at least 60 us after the supply rises (4800 clocks at 80 MHz).

## Power-down and wake-up

Take en low to power the buffer down, and turn the chip's reference off with it. The bias lines are then pulled to their rails on the diode side of each filter, out floats, and the macro draws only leakage. If the reference stays on, its 10 uA flows to vss through the switch that holds iref down, in addition to the figures below. When en rises, the fast start pre-charges both lines and releases the filters once both lines have arrived, so the buffer wakes within microseconds of the reference arriving. A start-up search that shares en pauses across the power-down (see Start-up trim search).

The figures come from the standby and wake-up benches on the extracted macro at code 8, in the clean-clone CI run of revision 078b90f. Standby is the current into vdd with en low and the reference off, the worst of in at 0.05, 0.25 and 0.45 V and the 400 mVpp tone. Wake-up is the time from en rising until THD at 10 MHz stays within 1 dB of its settled value, in windows of 8 periods, with the reference rising in 20 ns, 5 us after en.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit (project rows) |
| --- | --- | --- | --- | --- | --- |
| Standby current | 0.0053 uA | 0.0032 uA | 0.011 uA | 0.40 uA | at most 1 uA at tt and 5 uA at every corner |
| Wake-up time | 8.8 us | 7.2 us | 8.8 us | 8.0 us | at most 10 us |

With en high and the reference still off, the macro draws 248 to 497 uA over the four corners (354 uA at tt, the standby bench's waiting case in the same run). Only the 20 ns reference edge was run. A reference that ramps up more slowly can trip the senses before its current is complete, and the wake-up time for such a ramp has not been simulated.

## Currents and power

| Branch | Design current |
| --- | --- |
| M_N1 and M_N2 | 500 uA |
| M_P2 | 160 uA |
| Trim DAC, steered to p or to vss | 120 uA at every code |
| Bias besides iref (vbp branch 20 uA, vcas branch 5 uA) | 25 uA |
| iref | 10 uA |

In the op bench M_N1 and M_N2 carry 489 uA at tt at the quiescent point, and the compare bench measures 799 uA of supply current at tt. Supply power at tt is 1.438 mW at code 8, 1.437 mW at code 0 and 1.440 mW at code 15 (power bench), against the specification's 2 mW.

## Distortion

THD sums harmonics 2 to 7 of a coherent FFT over 8 periods after 3 settling periods. A linear bench with the same options reads -145 dB, which is the floor of the method (doc/linear_floor.md). THD on samp is what the converter samples. THD on out leaves out the sampling switch's own share, which sets ss_cold. Every figure in the table comes from the trim bench on the extracted macro.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| THD at 10 MHz on samp, code 8 | -66.3 dB | -53.6 dB | -57.3 dB | -57.0 dB | |
| THD at 10 MHz on samp, best code | -66.3 dB | -57.9 dB | -62.8 dB | -58.6 dB | at most -48 dB |
| THD at 10 MHz on out, best code | -69.2 dB | -63.9 dB | -67.4 dB | -58.4 dB | |
| THD at 2 MHz against 10 MHz | 2.4 dB | 5.8 dB | 4.9 dB | 0.2 dB | within 6 dB at tt |
| THD at 20 MHz against 10 MHz | 3.7 dB | 5.2 dB | 4.9 dB | 0.7 dB | within 6 dB at tt |
| THD at 50 MHz, best code | -54.9 dB | -45.1 dB | -50.6 dB | -64.2 dB | at most -45 dB (stretch) |

At tt the best code is the nominal code, and the tran bench gives the same -66.31 dB at code 8 as the trim bench's sweep. The flatness rows are set at tt. At ss_cold and ss_hot THD at 2 MHz lies 5.8 and 4.9 dB below THD at 10 MHz, because the quadrature part of HD2, mostly the sampling switch's term, rises in proportion to frequency and dominates at 10 MHz there. The 50 MHz stretch row is now met at every corner, with its worst figure -45.1 dB at ss_cold.

The NMOS follower alone, a schematic at the buffer's supply current (799 uA) and output level, reads -51.3 dB at tt on samp, so the buffer is 15.0 dB better (compare bench). Over 30 fixed-seed mismatch samples at tt and code 8, every bias device drawn along with the core, THD lies between -66.58 and -66.12 dB, with a mean of -66.34 dB and a standard deviation of 0.14 dB (tran bench).

The hand analysis (hand bench at tt on the extracted macro) fits gamma = 0.474 V^0.5 and 2phiF = 1.055 V for M_P1, and gamma = 0.345 V^0.5 and 2phiF = 0.858 V for M_N1, which puts the ratio of the two body terms at 0.95 at the nominal point. It predicts the cancellation at out = 0.467 V. The simulated optimum, the zero crossing of the in-phase HD2 on out at 1 MHz over an input common-mode sweep of plus and minus 0.2 V, lies at 0.481 V, 14.8 mV away.

### Recorded trim sweeps

THD at 10 MHz on samp for every code (trim bench on the extracted macro), with the second harmonic split into its part in phase with the square of the fundamental and its part in quadrature, in units of 1e-4 of the fundamental.

| Code | tt THD | in phase | quadrature | ss_cold THD | in phase | quadrature | ss_hot THD | in phase | quadrature | ff_hot THD | in phase | quadrature |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | -65.3 | +4.16 | -2.38 | -57.9 | -6.08 | -10.51 | -62.8 | +2.51 | -5.74 | -54.3 | +18.31 | +2.20 |
| 1 | -65.5 | +3.92 | -2.49 | -57.3 | -6.35 | -11.31 | -62.2 | +2.07 | -6.44 | -54.7 | +17.50 | +2.00 |
| 2 | -65.7 | +3.69 | -2.60 | -56.7 | -6.61 | -12.11 | -61.6 | +1.65 | -7.14 | -55.1 | +16.76 | +1.81 |
| 3 | -65.9 | +3.48 | -2.71 | -56.1 | -6.90 | -12.98 | -60.8 | +1.23 | -7.91 | -55.5 | +16.09 | +1.65 |
| 4 | -66.1 | +3.30 | -2.82 | -55.6 | -7.16 | -13.79 | -60.2 | +0.86 | -8.63 | -55.8 | +15.50 | +1.48 |
| 5 | -66.2 | +3.12 | -2.93 | -55.0 | -7.47 | -14.74 | -59.4 | +0.45 | -9.50 | -56.1 | +14.96 | +1.33 |
| 6 | -66.2 | +2.96 | -3.04 | -54.6 | -7.78 | -15.60 | -58.7 | +0.07 | -10.29 | -56.4 | +14.46 | +1.18 |
| 7 | -66.3 | +2.80 | -3.15 | -54.0 | -8.12 | -16.60 | -58.0 | -0.34 | -11.22 | -56.7 | +14.01 | +1.05 |
| 8 | -66.3 | +2.66 | -3.27 | -53.6 | -8.44 | -17.53 | -57.3 | -0.72 | -12.10 | -57.0 | +13.59 | +0.92 |
| 9 | -66.3 | +2.53 | -3.38 | -53.1 | -8.81 | -18.56 | -56.6 | -1.12 | -13.08 | -57.3 | +13.20 | +0.81 |
| 10 | -66.3 | +2.40 | -3.51 | -52.6 | -9.18 | -19.69 | -55.9 | -1.53 | -14.18 | -57.5 | +12.84 | +0.70 |
| 11 | -66.2 | +2.28 | -3.62 | -52.1 | -9.58 | -20.75 | -55.3 | -1.94 | -15.22 | -57.7 | +12.51 | +0.59 |
| 12 | -66.1 | +2.17 | -3.74 | -51.7 | -9.95 | -21.74 | -54.8 | -2.32 | -16.19 | -58.0 | +12.20 | +0.49 |
| 13 | -66.0 | +2.06 | -3.87 | -51.3 | -10.38 | -22.87 | -54.2 | -2.76 | -17.31 | -58.2 | +11.91 | +0.40 |
| 14 | -65.9 | +1.96 | -4.00 | -50.9 | -10.82 | -24.00 | -53.6 | -3.18 | -18.44 | -58.4 | +11.64 | +0.31 |
| 15 | -65.8 | +1.85 | -4.13 | -50.5 | -11.29 | -25.14 | -53.1 | -3.63 | -19.59 | -58.6 | +11.38 | +0.23 |

The in-phase part is the residual of the two body terms, which the PMOS current moves. The quadrature part, mostly the sampling switch and the followers' load currents, grows with the PMOS current at every corner except ff_hot. At tt the minimum falls where the fall of the in-phase part stops outweighing the rise of the quadrature part. At ss_cold both parts grow with the code, and at ss_hot the quadrature part outweighs the in-phase part at every code, so code 0 is best at both. At ff_hot the in-phase part dominates and falls with the code, so code 15 is best.

![THD against trim code](thd_vs_code.png)

![THD against frequency at the best code](thd_vs_frequency.png)

Both plots are made by doc/plots.py (`make plots`) from the trim bench's logs of the sign-off run.

## Bias filters

Each bias line (vbn and vbp) reaches the core through 2.01 MOhm of res_high_po (20 strips of res_high_po_0p35 at L = 100 um) into 9 cap_mim_m3_1 squares of 30 um, 1.82 pF each and 16.4 pF a line. The vbn bank returns to vss and the vbp bank to vdd. The corner of the resistor with the MIM alone is 4.83 kHz. The mirror gates on each line place the real corner lower, at 3.8 kHz on vbn and 4.6 kHz on vbp at tt in the block checks of the sign-off run (schematic). The filters set the bias share of the output noise and the power-up time, and they take most of the macro's area. Because vbn follows out through the gate-drain capacitance of M_N2, the size of the vbn bank also reaches THD.

### Size study

The size was chosen from a run of `make filter_study` on revision 373e126, in which the core and the bias were both simulated as schematics. The noise column is the noise bench's output noise on samp from 1 kHz to 20 MHz, and the bias column its noise_bias_total_uvrms with its share of the noise power in parentheses. At that revision the bias total left out the five elements of the vbp diode in the core's array. Power-up is the settle bench's ready_ms with vbp and vbn in parentheses, and THD is the trim bench's best code at 10 MHz on samp. The MIM footprint counts 2N + 2 squares of 968.5 um2 (the metal3 bottom plate of one square), since the vcas line keeps its two decoupling squares.

| Squares a line | Corner | Noise (uVrms) | Bias (uVrms) | Power-up (ms) | THD after trim (dB, code) | MIM footprint (um2) |
| --- | --- | --- | --- | --- | --- | --- |
| 22 (40.0 pF) | tt | 29.8 | 13.4 (20%) | 0.59 (0.59 / 0.57) | -66.2 (4) | 44,553 |
| 22 | ss_cold | 26.3 | 11.1 (18%) | 0.72 (0.72 / 0.69) | -57.5 (0) | 44,553 |
| 22 | ss_hot | 32.3 | 12.6 (15%) | 0.74 (0.74 / 0.72) | -62.7 (0) | 44,553 |
| 22 | ff_hot | 34.0 | 16.2 (23%) | 0.47 (0.47 / 0.46) | -59.5 (15) | 44,553 |
| 9 (16.4 pF, built) | tt | 34.0 | 21.2 (39%) | 0.26 (0.25 / 0.26) | -66.1 (8) | 19,371 |
| 9 | ss_cold | 29.9 | 18.0 (36%) | 0.31 (0.31 / 0.31) | -57.9 (0) | 19,371 |
| 9 | ss_hot | 36.2 | 20.8 (33%) | 0.33 (0.32 / 0.33) | -62.7 (0) | 19,371 |
| 9 | ff_hot | 38.8 | 24.8 (41%) | 0.21 (0.20 / 0.21) | -58.4 (15) | 19,371 |
| 6 (10.9 pF) | tt | 36.5 | 25.0 (47%) | 0.19 (0.17 / 0.19) | -66.0 (10) | 13,560 |
| 6 | ss_cold | 32.1 | 21.5 (45%) | 0.23 (0.21 / 0.23) | -58.1 (0) | 13,560 |
| 6 | ss_hot | 38.7 | 24.9 (41%) | 0.24 (0.22 / 0.24) | -62.6 (0) | 13,560 |
| 6 | ff_hot | 41.7 | 29.2 (49%) | 0.16 (0.14 / 0.16) | -57.8 (15) | 13,560 |

THD at ff_hot rises by 1.1 dB from 22 to 9 squares and by 1.7 dB from 22 to 6, at the same best code. The trim bench's HD2 split at code 15 shows that the in-phase part moved while the quadrature part stayed near zero, so the in-phase part accounts for the whole change in THD. Its growth fits a sink current that follows out through a capacitive divider, which is flat in frequency far above the filter corner. The study shrinks both banks together, so it does not separate vbn's share from vbp's.

| Squares a line | THD on samp | THD on out | HD2 in phase | HD2 in quadrature |
| --- | --- | --- | --- | --- |
| 22 | -59.47 dB | -59.40 dB | +10.28e-4 | -0.43e-4 |
| 9 | -58.40 dB | -58.28 dB | +11.62e-4 | +0.11e-4 |
| 6 | -57.79 dB | -57.66 dB | +12.44e-4 | +0.46e-4 |

The macro must fit within 30,000 um2, and the noise row must stay at or below 75 uVrms, half its limit, at every corner. The 22 squares of the earlier design need 44,553 um2 of MIM alone and do not fit. Both smaller sizes fit and meet the noise rule with room to spare, their worst corner being ff_hot (38.8 uVrms with 9 squares, 41.7 uVrms with 6). Of the two, 9 squares keeps 2.9 uVrms less noise and 0.6 dB more THD at ff_hot than 6 squares, and it powers up within 0.33 ms at every corner, against the 0.8 ms that the bias_ready row allowed before the fast start. The macro is therefore built with 9 squares a line.

To repeat the study, run `make filter_study`. It copies circuits, benches, scoria and signoff into build/filter_study/squaresN for each size, writes N MIM squares on each line into the copy's bias, and runs the noise, settle and trim benches at the four corners with `signoff sim ... --samples 0 --schematic`. The schematic is used because the drawn layout does not follow the edited copies. The study takes about 5 minutes of wall time on four processes. Note that the trim runs end with a non-zero status at every size, because `--corner` also holds the rows that the configuration keeps to tt at the other corners, so the script judges each run by its figure lines instead.

### The drawn filters

The same figures for the drawn macro come from the sign-off run, with the whole macro extracted. The bias column is the noise bench's noise_bias_total_uvrms, which now counts the vbp diode's five elements as bias.

| Corner | Noise (uVrms) | Bias (uVrms) | Power-up (ms) | THD after trim (dB, code) |
| --- | --- | --- | --- | --- |
| tt | 33.7 | 21.0 (39%) | 0.27 (0.26 / 0.27) | -66.3 (8) |
| ss_cold | 29.6 | 17.9 (36%) | 0.33 (0.32 / 0.33) | -57.9 (0) |
| ss_hot | 35.9 | 20.6 (33%) | 0.34 (0.33 / 0.34) | -62.8 (0) |
| ff_hot | 38.4 | 24.6 (41%) | 0.22 (0.21 / 0.22) | -58.6 (15) |

At ff_hot and code 15 the trim bench reads -58.57 dB on samp and -58.44 dB on out, with HD2 at +11.38e-4 in phase and +0.23e-4 in quadrature, close to the study's 9-square figures. The drawn macro stays within 0.5 uVrms, 0.02 ms and 0.3 dB of the study's 9-square schematic at every corner.

## Bandwidth and noise

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| -3 dB bandwidth on samp | 336 MHz | 335 MHz | 301 MHz | 325 MHz | at least 120 MHz |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | |
| Output noise, 1 kHz to 20 MHz | 33.7 uVrms | 29.6 uVrms | 35.9 uVrms | 38.4 uVrms | at most 150 uVrms |

![Response on samp against 1 kHz at code 8](ac_response.png)

The bandwidth comes from the ac bench and the noise from the noise bench, both on the extracted macro. The response is made by doc/plots.py (`make plots`) from the ac bench of the sign-off run.

Noise comes from .noise and includes flicker. At tt the largest contributors on samp are the 2 kOhm source (18.6 uVrms), the two bias filter resistors (16.7), the vbp branch (10.3), M_P1 (10.0), M_P2 (9.2), M_N2 (8.6), the bias NMOS diode (6.7) and M_N1 (6.6). The bias adds 21.0 uVrms in all, and the trim DAC 5.6 uVrms.

## Verilog-A model

model/scoria_buffer.va (module scoria_buffer_va, ports in, samp, trim3 to trim0, en, vdd, vss) stands for the buffer with its sampling switch and capacitor, driven through the bench's 2 kOhm source. Its trim code comes from the pins, so a logic bench can step it. It reads as its equations:

- x = V(in) - 0.25 V, and the settled output y(x) is a fifth-order polynomial in x;
- u = V(samp) - 0.441 V, and the output's time constant tau(u) is a cubic in u, so the pole moves with the level;
- the current into samp is gout (V(samp) - y + tau dV(samp)/dt), and the input draws the charge of a capacitance cin(x), quadratic in x;
- each coefficient is a quadratic in the code, fitted at codes 0, 3, 6, 9, 12 and 15.
- en sets the output conductance: with en low it falls to 1 nS, so that samp holds its charge as the floating out does, and after en rises an internal state charges towards 1 and the conductance returns steeply when the state crosses one half, wake_time after en (3.8 us, the wake-up bench's 8.8 us at tt on the extracted macro less the 5 us by which its reference trails en).

The parameters come from the model bench at tt on the extracted macro. `make model_params` writes them to model/scoria_buffer_tt.mod, and the card was refitted on the extracted macro. The bench holds eleven input levels from 0 to 0.5 V in one transient for each fitted code and probes each with a 5 mV tone at 10 MHz, because in a tone the bias line vbn follows out and a DC sweep does not see that (Design notes, "Model fitted from DC sweeps and AC runs missed the transistors' HD2"). It then runs the model and the transistors at the same code and tone.

| Code | Transistors HD2 in phase | quadrature | Model HD2 in phase | quadrature | Error in HD2 |
| --- | --- | --- | --- | --- | --- |
| 0 | +4.165e-4 | -2.379e-4 | +3.936e-4 | -2.308e-4 | 0.43 dB |
| 8 (best and nominal) | +2.664e-4 | -3.267e-4 | +2.811e-4 | -3.151e-4 | 0.02 dB |
| 15 | +1.853e-4 | -4.131e-4 | +2.144e-4 | -3.965e-4 | 0.04 dB |

The specification's row model_hd2 (within 3 dB at tt) reads the error at the transistors' best code, 0.02 dB (model bench, model against the extracted macro). The model's THD against code is as flat as the transistors' (-66.08 dB at its best code 7 against -66.31 dB at their best code 8, within 0.7 and 1.0 dB over all codes). The model's pole at mid-swing lies at 327 MHz at code 0, 364 MHz at code 8 and 388 MHz at code 15, and falls by 8, 19 and 28 MHz a volt of output level at those codes. The planted fault tests/faults/bias_diode_half_unit.patch draws the reference diode at half width in the layout script and the schematic together, so its build redraws the macro and LVS still matches. It doubles every bias current and fails the power row (2.87 mW at tt).

## Start-up trim search

logic/rtl/scoria_trim_search.sv, module scoria_trim_search, synthesisable SystemVerilog for sky130hd.

| Port | Direction | Function |
| --- | --- | --- |
| clk | input | the converter's sample clock, 80 MHz |
| rst_n | input | reset, asserted at once, released through two registers |
| en | input | the buffer's en, through two registers; low pauses the search, and a low before the power-up wait ends restarts the wait |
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
| POWER_UP_WAIT | 1024 | clocks from reset release before the first code, 12.8 us |
| CODE_WAIT | 256 | clocks after each code change before its samples count, 3.2 us |
| WAKE_WAIT | 1024 | clocks after en rises before a paused search dwells again, 12.8 us |

With search high, the logic waits POWER_UP_WAIT clocks after reset (once), then applies codes 0 to 15 in turn. For each code it waits CODE_WAIT clocks, then sums 16384 samples against the signs of the cosine and sine at twice the tone, and forms I^2 + Q^2 bit-serially during the next code's wait. It keeps the code with the smallest value, sends a tie to the code nearer 8 (the lower one at equal distance), raises done and holds the result. From reset release a search takes POWER_UP_WAIT + 16 x (CODE_WAIT + 16384) clocks, and 101 more for the reset synchroniser, the first code's start and the last code's squaring and comparison, which is 267,365 clocks (3.342 ms at 80 MHz) with the defaults. While en is low the search pauses. A comparison in progress finishes, the dwell in progress is dropped, and after en rises the logic waits WAKE_WAIT clocks and dwells again on the same code, so a pause lengthens the search by at most its own length, WAKE_WAIT and the dropped part of the dwell. Taking search low hands trim to the pins within three clocks and drops done, and with search low a change of the pins reaches trim within four clocks, with no code between the old and the new one. Taking it high again starts a new search from code 0 without the power-up wait, and a search broken off by the pin or by reset is discarded.

**Resolution.** The search ranks codes by their second harmonic, and the 10-bit converter's quantization noise limits how finely. In the logic bench at tt, over 200 other dither seeds, the search's HD2 estimate at the model's best code has a standard deviation of 14.7% of its value at 16384 samples, so two codes are ranked right 19 times in 20 only if their HD2 differs by 2.6 dB. The typical curve is flatter than that (THD within 1.0 dB over all codes on the transistors and 0.7 dB on the model), so at tt every code lies within the resolution and the search returns any of several codes within a fraction of a dB of the best. The model's search returned code 14 against its curve's best code 7. At the slow and fast corners, where the curves are steeper, the search ends closer to the best code. The last line of the start-up bench's table below gives the shares at the product's converter resolution and dwell.

**Logic bench** (around the model at tt, 10-bit quantizer with seeded dither, through d_cosim and Icarus): six checks, none failed (logic_bench). The search at the product's 16384 samples a code, run on the model, returned code 14, whose HD2 lies 0.46 dB above that of the curve's best code 7, inside the 2.6 dB resolution above. The check accepts any code inside that resolution rather than the best code alone, and signoff/pending says so. A planted curve of -58 dB at code 11 rising 1 dB a code, at random phases and with dither, returned code 11 (94% of 200 other seeds would). A flat curve without dither returned code 8. Pins then search, a mode change in mid-search and a reset in mid-search each ended with a new search from code 0 that returned the new curve's best code, not the stale one planted before the break, with trim on the pins (or code 8 through reset and the power-up wait) and done low in between. The Icarus reset test counts no output still unknown after reset, through a whole search (logic_reset). The planted fault tests/faults/search_tie_inverted.patch inverts the tie rule, which sends a flat curve to code 0. It is caught by the flat and tie cases of the Icarus functional testbench (tests/test_logic_sim.py), not by a rerun of the logic bench.

**Whole circuit.** The start-up bench runs the whole extracted macro with the search logic at every corner, from an operating point with the logic in reset. Its dwell is 256 samples a code with a code wait of 128 clocks, and its calibration tone is 33/256 of the clock (10.3125 MHz), so that a dwell that short still holds every phase of the tone. So that a dwell 64 times shorter than the product's can rank the codes, its converter quantizes at 16 bits with the logic built for 16-bit samples (Design notes, "The search cannot rank the typical curve"). The run lets ngspice bypass devices whose voltages have not moved, which saved about a quarter of its time at tt and moved HD2 by 0.03 dB in a scratch comparison (Design notes, "Start-up bench on the macro").

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| Code the search ends on | 8 | 0 | 0 | 15 |
| Code whose dwell shows the least HD2 | 8 | 0 | 0 | 15 |
| Codes between them (row startup_code, at most 1) | 0 | 0 | 0 | 0 |
| HD2 of the best dwell on samp | -67.02 dB | -58.10 dB | -63.79 dB | -57.96 dB |
| HD2 lost against the best dwell | 0 dB | 0 dB | 0 dB | 0 dB |
| Other dither seeds ending within one code, this bench | 52% | 100% | 100% | 100% |
| the same with a 10-bit converter at 256 samples | 19.5% | 49.5% | 30.5% | 25% |
| the same with a 10-bit converter at 16384 samples | 22.5% | 98.5% | 97.5% | 78.5% |

At tt the dwells' HD2 moves by only 0.07 dB over codes 5 to 10, so the row is met by this run's seed, and 52% of 200 other dither seeds would meet it. The last two lines put the same dwells, rebuilt from their coherent FFTs, through the search's arithmetic at the product's converter resolution; they are the shares behind the resolution paragraph above. Each corner's run simulates 79 us in about 13 minutes of processor time in that run, and in 10 to 12 minutes in the later run of revision 8ef8460 with three sign-off jobs at a time.

**Implementation.** Through the kit's stock OpenROAD flow on sky130hd (benches/flow.py, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate): 1560 standard cells besides taps, 13,340 um2 of cells in a core of 28,780 um2 (40% utilisation to start), so the search logic takes about as much area as the whole buffer macro. At the 80 MHz clock the worst setup slack is +2.33 ns and the worst hold slack +0.08 ns over the slow and fast corners with a 5% derate (the flow's own estimate of the highest clock is 98 MHz), and the detailed router leaves no violation (rows flow_setup, flow_hold and flow_routing). Most of the area holds the two 24-bit sums and the bit-serial squaring and comparison of 46-bit metrics.

## Corners and crossings

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high R and C), ss_hot (1.7 V, 85 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Five more crossings are run outside CI with `make crossings` (doc/crossings.md). At slow N with fast P, 85 C and 1.7 V, M_N2 nearly leaves saturation at the trough, and signoff/scoria_crossing.toml holds that crossing in CI on the extracted macro. In the sign-off run THD there is -44.7 dB at code 8, and the best code (15) gives -48.09 dB, which meets the -48 dB limit by 0.09 dB. This holds with high-resistance, high-capacitance passives at the best code of the sweep and without mismatch. With typical or low passives, at the next code down (which the start-up search sometimes returns there), or with mismatch, THD misses -48 dB there. The least margin is 6.5 mV (M_N2 at the trough, code 0) and misses the configuration's headroom row of 0.1 V, so that configuration ends open rather than passing.
