Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand from the lecture-note formulas and the kit's binned model parameters, and reported the faults below, each with its failing case. A second reading of the plan against the specification added S1 and S2. The first cut was then reviewed from its netlists and waveforms (D1 to D7), the plan as changed after that review once more (E1 to E5), and the cascode-steered DAC with its vcas line once it was drawn (F1 and F2), by a reviewer who had no part in it and worked from scratch simulations of the extracted core. The landing of the start-up search, its benches and its flow was read by one more reviewer with no part in it, who worked from the sources, the recorded logs and Icarus testbenches of its own, including an exact reference of the squaring and comparison (G1 to G3). The plan's sections on the macro and on a later power-down mode were read by one more reviewer with no part in them, by hand against the built netlists (H1 to H5). The last column names the test or run that covers each case now, and says so where none does yet. Figures in rows R1 to G3 come from `make signoff` on revision 319aa5f, with the core extracted and the bias a schematic with 40 pF filters, unless a row names another run; the datasheet gives every figure again from the run on the whole extracted macro. In rows H1 to J6 the last column names the run of each figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The PMOS bias trim barely moves the balance of the two body terms. The corners move the PMOS level shift by about 150 mV, the 16 codes by 13 to 39 mV, so the best code sits at an end of the range.
     - high
     - The balance is set at design time by M_N1's length and the quiescent points. The trim's reach is measured and stated. After D1 the tt minimum lies inside the range (code 5), and the best code is 0 at ss_cold and ss_hot and 15 at ff_hot, which the datasheet says.
     - Trim bench at all four corners prints all 16 codes, both HD2 parts of each and reach_mv (40 to 52 mV). Codes 0 and 15 both meet -48 dB at every corner (worst -50.4 dB, ss_cold, code 15).
   * - R2
     - The headroom table assumed that the PMOS and NMOS level shifts track. They do not, so M_N2 nears triode at the ff_hot trough and M_P2 at the ss_cold crest.
     - high
     - Headroom worked per corner, M_P1 sized between the two limits (W = 90 um), M_N2 and M_P2 from units with V_Dsat near 0.09 V (85 C) and 0.15 V (-20 C). The skewed crossings are run outside CI, and slow N with fast P in CI.
     - Op bench at the four corners and codes 0, 1, 8 and 15, gated by the project's headroom row (least margin 0.104 V, ss_cold). ``make crossings`` runs ff at 85 C and 1.7 V and both skews (doc/crossings.md). Slow N with fast P misses the 0.1 V rule (see D6).
   * - R3
     - The sampling switch was missing from the THD, flatness and bandwidth budgets.
     - high
     - THD, flatness and bandwidth are read on samp, the MIM's top plate, with the converter's own switch (24 um and 48 um at L = 0.15 um). THD on out is printed too.
     - Tran and trim benches print thd_db on samp and thd_out_db on out at every corner (tt: -66.0 and -70.6 dB at code 8).
   * - R4
     - The NMOS follower alone is near -53 dB, so the 8 dB improvement row needs the CCSF near -61 dB at tt.
     - high
     - M_N1's length and finger width are chosen inside one model bin, and M_P1's length balances its body term at tt.
     - Compare bench prints both THD values: -66.0 dB for the buffer, -51.3 dB for the NMOS follower alone, 14.7 dB of improvement. The hand bench prints gamma, 2phiF and the body-term ratio at the chosen lengths (0.95 at the nominal point).
   * - R5
     - Bias-mirror flicker noise, multiplied by the mirror ratios, fills the noise row.
     - high
     - One iref diode feeds both lines, and each line is filtered through 2 MOhm of res_high_po into 40 pF, with corners near 2 kHz. Mirror inputs stay at L = 1 um so that they track the units, and the filters remove their flicker.
     - Noise bench at the four corners prints each device's integrated contribution, on the extracted core too (worst total 34.0 uVrms at ff_hot, bias 13.6 uVrms at tt).
   * - R6
     - The start-up search could not rank the codes with a calibration tone at fs/8, and the model had no trim input.
     - high
     - Built: the tone is 65/512 of the 80 MHz clock, the correlators are the signs of the cosine and sine at twice the tone from a phase accumulator that runs at every clock, I^2 + Q^2 is formed once a code over 16384 samples, and a tie goes to the code nearest 8. The model takes the trim code from its pins.
     - Logic bench (around the model at tt, no corners): a planted curve with 1 dB steps from -58 dB at code 11, at random phases and with seeded dither, returns code 11 (94% of 200 other seeds would); a flat curve without dither returns code 8; the inverted tie rule, planted as a fault, fails it. At tt the model's own curve is flatter than the search's resolution at 16384 samples (2.4 dB), so the search returned code 0 against the curve's best code 3 (0.08 dB of THD); that check is listed in signoff/pending (logic_model_best_code).
   * - R7
     - The balance capacitor on p and what sets flatness.
     - low
     - ``make balance`` placed 0.27, 0.38 and 0.49 pF on p. Each made THD at 10 and 50 MHz worse, so no balance MIM is placed. Flatness is set by the sampling switch and M_P1's gate charge.
     - Trim bench at tt prints dev_2mhz_db (3.0 dB), dev_20mhz_db (4.1 dB) and thd_50mhz_db (-54.6 dB). ``make balance`` records the three capacitor sizes of the first cut (doc/design_notes.md).
   * - S1
     - A search that runs while the mode pin selects the pins steps its own code while the DAC keeps the pin code, so all 16 metrics measure one circuit and an arbitrary code is held. A change of mode during a search spoils it the same way.
     - high
     - Built: the mode pin passes a two-stage synchroniser; with the pins selected, trim follows them and done stays low; each entry to the search starts at code 0 and discards what an earlier search had ranked; reset in mid-search holds code 8 and waits the power-up delay again.
     - Logic bench: pins then search, a mode change in mid-search and a reset in mid-search, each judged from the trim and done levels of its run and from the code returned against a stale minimum planted before the break. The Icarus testbench runs the same sequences.
   * - S2
     - At the best code the flat in-phase HD2 is nulled, and what remains rises 6 dB per octave, so THD at 2 MHz can lie more than 6 dB below THD at 10 MHz and fail the flatness row.
     - high
     - M_P1's gate area and the balance at tt were chosen so that the rising terms at 10 MHz stay within about twice the flat remainder. The sampling switch is the converter's own and was not resized.
     - Trim bench at tt on the extracted core: dev_2mhz_db 3.0 dB. At ss_cold and ss_hot, where no flatness row applies, the difference is 5.9 and 6.8 dB (datasheet).
   * - D1
     - The trim never found a minimum, because its triode steering switches added quadrature HD2 with every steered unit (best code at an end at every corner of the first cut).
     - high
     - The steering switches are cascodes in saturation (gates at vcas or vdd), so the unit drains never follow p and a steered unit loads p with one small switch drain. M_P2 carries 160 uA and the DAC 8 uA a code, which places the tt minimum inside the range.
     - Trim bench at every corner prints the in-phase and quadrature HD2 of every code and edge_codes; the project row trim_centred holds edge_codes at 2 or more at tt (5). ``make clean_current`` compares codes 0, 1, 2, 4, 8 and 15 at the four corners with the same current from M_P2 alone on the schematic (tt: 0 to 0.85 dB worse; the misses are listed in signoff/pending, see F1).
   * - D2
     - A static polynomial with a fixed pole gives only the in-phase HD2 and misses the transistors by about 19 dB.
     - high
     - Built: the model's output follows a fifth-order polynomial of the input through a pole whose time constant is a cubic in the output level, with the input's own charge, each coefficient quadratic in the code. The fit holds levels in a transient rather than taking DC sweeps and AC runs, because the bias line vbn follows out in a tone (Design notes, "Model fitted from DC sweeps and AC runs missed the transistors' HD2").
     - Model bench at tt on the extracted core: model_hd2 prints 0.04 dB at the best code (5), with the in-phase and quadrature HD2 of model and transistors. The half-width reference diode, planted as a fault, doubles the bias currents, moves the model's pole and fails the power row.
   * - D3
     - The hand analysis is static, while THD at 10 MHz holds a dynamic part too.
     - medium
     - The simulated optimum is the zero crossing of the in-phase HD2 on out at 1 MHz, over an input common-mode sweep of plus and minus 0.2 V, where the quadrature part is near -6e-6.
     - Hand bench at tt prints both optima, the fits and both HD2 parts at the simulated optimum (optimum_error_mv 11.9 mV against 50 mV).
   * - D4
     - A home-made corner runner for the DAC and bias decks sat beside the sign-off.
     - medium
     - The runner is deleted. The DAC and bias decks are plain benches of benches/blocks/scoria_blocks.toml, which ``make blocks`` runs through signoff at the sign-off corners.
     - ``make blocks``; no project file reads the kit's library.
   * - D5
     - Multi-finger devices bin differently once extracted, which moves the mirror ratios and V_GS.
     - medium
     - Fingers are chosen inside the bin of the whole device (M_N1 8 um at L = 0.6 um, M_N2 16 um at L = 1 um), and every PMOS current element is its own instance.
     - Op bench prints id_mn1 and id_mn2 at code 8 from replicas at the core's own node voltages. At tt the schematic and the extracted core give the same out (0.4430 V), p (1.0613 V) and currents (489.4 uA), so the drawn fingers fall in the schematic's bins.
   * - D6
     - Slow N with fast P, hot, at 1.7 V leaves M_N2 at the edge of triode at the trough.
     - medium
     - Not mended after three recorded attempts (doc/design_notes.md). The vertical room at 1.7 V is used up by the PMOS level shift's spread, the swing and the two current sources. THD after trim meets the specification there.
     - signoff/scoria_crossing.toml, run in CI, holds THD after trim (met, -49.7 dB) and headroom (missed, 0.0065 V at code 0, listed in signoff/pending).
   * - D7
     - The sampling switch sets THD at ss_cold, and no code of the buffer removes it.
     - low
     - None in the buffer. The datasheet gives THD on out beside THD on samp at every corner.
     - Trim bench prints thd_out_db at the best code at every corner.
   * - E1
     - The PMOS follower row kept the first cut's fixed current, so the range missed the tt minimum.
     - high
     - M_P2 carries 160 uA and the DAC 8 to 120 uA, 160 to 280 uA in all, with the tt minimum at code 5.
     - Power bench at codes 0, 8 and 15 (1.44 mW at tt at every code); trim bench's edge_codes at tt.
   * - E2
     - A pole that depends on the level alone cannot follow the code.
     - high
     - Built: the pole's coefficients, like the polynomial's, are fitted at codes 0, 3, 6, 9, 12 and 15 and interpolated by a quadratic in the code.
     - Model bench at tt prints the error at codes 0 and 15 too (0.29 and 0.03 dB), and the model's best code by THD (3) lies two codes from the transistors' on a curve that moves 0.05 dB over codes 2 to 7.
   * - E3
     - The ends of the wider range use up the headroom margin (M_N2 at the ff_hot trough at code 0, M_P2 and the DAC at the ss_cold crest at code 15).
     - medium
     - M_N2 has 16 um fingers (V_Dsat 0.093 V at 85 C), and vcas gives each unit source 0.1 V at every corner and code. The cascode switches enter triode at the slow crest at codes 8 and 15, which is listed.
     - Op bench at codes 0, 1, 8 and 15 at all four corners, judged by the project's headroom row (0.104 V at ss_cold), and its steer_margin figure (-0.105 V at ss_cold, listed in signoff/pending).
   * - E4
     - The whole circuit with its search logic had no run and no time budget.
     - medium
     - Built: the start-up bench runs the core and bias as transistors with the search logic through d_cosim at every corner, with 512 samples a code. At that dwell a 10-bit converter ranks codes to only about 3 dB near -60 dB, so the bench's converter quantizes at 16 bits (Design notes, "The search cannot rank the typical curve"). The full 16384-sample search runs on the model in the logic bench.
     - Start-up bench at the four corners, held by the project row startup_code: it ends 1, 0, 0 and 0 codes from its own best dwell (tt, ss_cold, ss_hot, ff_hot). At tt the dwells' HD2 moves 0.08 dB over codes 2 to 7 and the row is met by this run's seed; with 200 other dither seeds the same dwells end within one code in 66% of them. The four corners run side by side in 18 to 23 minutes.
   * - E5
     - The body-term ratio spreads by about 3 over the corners, so the static residual stays near -60 dB at the extreme corners.
     - medium
     - The spread is stated and the -54 dB target is judged at the best code.
     - Trim bench's in-phase HD2 at every corner and its best-code THD (worst -57.5 dB, ss_cold).
   * - F1
     - The DAC's cascode switches leave saturation at the crest at ss_cold and ss_hot from code 1 (-0.063 V and -0.053 V) to code 15 (-0.105 V and -0.107 V), not only at codes 8 and 15. At ss_hot code 15 THD on samp is 6.3 dB worse than the same current from M_P2 alone (-52.9 against -59.2 dB), and the THD reach at the slow corners is mostly the DAC's own distortion (3.2 and 3.5 dB with clean current, against 7.1 and 9.7 dB).
     - medium
     - None yet. A switch saturates only while p stays below vcas + abs(V_T), whatever its width, and at the ss_cold crest 0.343 V must hold the unit's V_Dsat (0.15 V) and the switch's overdrive (about 0.19 V). vcas would have to rise while the units' V_Dsat falls, or follow p's crest rather than vdd. Wider switches are worse (-48.6 dB at ss_hot code 8 with W = 16 um). Every code still meets the specification's -48 dB at the slow corners, and their best code (0) steers no unit.
     - Op bench prints the switch margin at codes 0, 1, 8 and 15 (steer_margin). ``make clean_current`` runs codes 0, 1, 2, 4, 8 and 15 at all four corners. Listed in signoff/pending (trim_steer_headroom, trim_clean_current).
   * - F2
     - The bias lines take longer to settle after power-up than the 0.4 ms that the block document gave: p is within 1 mV after 0.48 ms (ff_hot) to 0.75 ms (ss_hot), and at 0.4 ms at ss_hot out is still 7.3 mV (2.1 codes) low. This predates the DAC change.
     - low
     - The fast start (H3) bypasses the filters after power-up, and row bias_ready holds the lines within 10 us, inside the search's 12.8 us power-up wait.
     - Settle bench at four corners: 4.6 to 7.2 us (clean-clone CI run of revision 078b90f).
   * - G1
     - The trim pins were registered straight into trim, which drives the DAC. A change from 7 to 8 with bits 2 to 0 arriving 0.1 ns before a clock edge and bit 3 0.1 ns after it held code 0 for a whole clock, and a pin edge could leave a trim register metastable.
     - low
     - The pins pass two registers, and trim takes them only once two samples agree, so a skewed change moves trim from the old code to the new one directly, within four clocks.
     - The Icarus testbench moves the pins from 7 to 8 with bit 3 late across an edge and fails on any code in between; the logic bench's pins-then-search case holds trim at each pin code.
   * - G2
     - The datasheet said trim holds code 8 through the power-up wait, which is true only with search high. With the pins selected, trim follows them two clocks after reset.
     - low
     - The port table says so.
     - Logic bench, pins-then-search case: trim at pin codes 3 and 12 during the power-up wait.
   * - G3
     - The architecture gives the whole-circuit start-up run as a few minutes a corner and CI as about 15 minutes. The start-up bench takes 18 to 23 minutes a corner for 130 us, and the whole run 34 to 38 minutes.
     - low
     - None in the project, whose documents give the recorded times. The architecture is not the project's to edit, and the difference stands in signoff/pending.
     - Start-up bench logs its simulated time at each corner; the README gives the time of the whole run.
   * - H1
     - With en low, grounding iref burns the chip's 10 uA reference, so the supply current in power-down is at least 10 uA at every corner.
     - high
     - The chip's reference is turned off by the same en. The supply-current rows count the macro's vdd pin with the bench's reference off, and the datasheet says what flows if it stays on.
     - Standby bench at every corner, with en low and the reference off, in at 0.05, 0.25 and 0.45 V and with the tone: rows standby_current_typical (1 uA at tt) and standby_current (5 uA), 0.0053 uA at tt and at most 0.40 uA (ff_hot) in the clean-clone CI run of revision 078b90f. The datasheet's Power-down and wake-up section gives what flows if the reference stays on.
   * - H2
     - A power-down that breaks a search restarts it, and a restarted search runs through the whole sweep (3.8 to 9.7 dB off the held figure for 3.3 ms), so bursts shorter than a search never end one.
     - high
     - A power-down pauses the search: a comparison in progress finishes, the dwell in progress is dropped, and after en rises the logic waits WAKE_WAIT clocks (1024, 12.8 us), clears its sums and dwells again on the same code. The best code, its metric, the code index and a held result survive. Wake-up is judged at a held code.
     - The Icarus functional testbench pauses at clocks 40 and 200 of a wait, in mid-dwell and on a dwell's last clock, with the best code before, at and after the paused code and at code 0, and in bursts just shorter and just longer than one code; the planted fault search_pause_drops_comparison is caught there. The start-up bench carries one power-down in code 7's dwell at every corner. In the clean-clone CI run of revision 078b90f code 7 dwelt again 4.82 us after en rose at every corner, with the bench's wake wait of 384 clocks (4.8 us), and the row startup_code was met (1 code at tt, 0 at the other corners).
   * - H3
     - A fast start limited by the 10 uA reference leaves vbp 1.2 V away after a timed 3 us pulse at ss_cold, and the rest settles through the filter.
     - medium
     - The bypasses are released on a sensed condition, the charging current of each line below about 3% of its current, and both lines are pre-charged to near their levels as soon as en rises, so that the reference only charges the rest. The fast start starts from the reference being present, which the pre-charge's detector tells, as well as from en and the supply.
     - Wake-up bench at every corner with the reference 5 us after en (row wakeup, 10 us), settle bench from the supply ramp (row bias_ready, 10 us). In the clean-clone CI run of revision 078b90f wake-up took 7.2 to 8.8 us and the lines settled in 4.6 to 7.2 us at the four corners. At three crossings outside CI vbp settles later than 10 us (crossings document, revision 6aa1f12), which is listed in signoff/pending (crossing_power_up).
   * - H4
     - A power-down pull-up on the filtered side of vbp leaks 4 to 10 nA at ff_hot into about 1.7 MOhm, lifting vbp by 7 to 17 mV.
     - medium
     - Every power-down switch sits on the diode side of its filter, and in power-down each filter discharges through its closed bypass.
     - The bias block's current rows run with the power-down switches and the open bypasses in place. At ff_hot the source error moves from 2.792% to 2.800% and the sink error from 5.641% to 5.647% against the same bench without them (`signoff sim signoff/scoria_blocks.toml bias_check --corner ff_hot`, schematic, outside CI).
   * - H5
     - A bias fault planted in the schematic alone is hidden once the bias is drawn, because the power row simulates the extracted macro.
     - low
     - The reference diode fault patches the bias schematic and the bias layout script together, and its build redraws the macro.
     - Fault run of signoff/scoria_buffer.toml (bias_diode_half_unit, build ``make layout``), caught by the power row on the extracted macro: 2.87 mW against its limit of 2 mW (clean-clone CI run of revision 5788355).
   * - J1
     - The power-down rows as first planned (several wake-up runs a corner, each against a settled reference behind the filters' 35 to 42 us) would not fit in CI.
     - high
     - The wake-up bench takes its settled value from a transient started at the en-high operating point in the same deck, and its wake run covers 14 us. The supply current comes from short transients, the pause cases run in Icarus with planted metrics, and one en pulse rides in the start-up bench's existing run.
     - Wake-up, standby and settle benches at the four corners in CI. The clean-clone CI run of revision 078b90f took 119.4 minutes of processor time against the 120 that CI allows, which signoff/pending lists (ci_processor_time).
   * - J2
     - Pulling out to vss in power-down would turn M_N1 on, because p is then held by M_P1 alone at in plus a leakage V_SG: 30 to 60 uA at tt and up to 0.25 mA at ff_hot with in at 0.45 V.
     - high
     - out floats in power-down. Nothing in the macro pulls it.
     - Standby bench, which prints V(p), out and the current of an M_N1 replica on the buffer's own p and out beside the supply current, with in at 0.05, 0.25 and 0.45 V and with the tone. In the clean-clone CI run of revision 078b90f the replica carried at most 0.0023 uA (ff_hot).
   * - J3
     - A 1% sensed opening cannot be resolved by a pair of the macro's unit devices, whose spread is 2.5 to 3% (sigma), and a slow reference defeats a sense that trips too early.
     - medium
     - The senses compare current copies on each side of a bypass whose on-resistance carries the charging current, with 16/16 um NMOS and 12/12 um PMOS pairs and long mirrors, and trip near 3%. The release waits for both lines and for the reference, and a timer releases both bypasses at the latest about 3 to 4 us after the reference arrives. The datasheet states the slowest reference ramp that the wake-up row covers.
     - Sense check in signoff/scoria_blocks.toml over 30 fixed seeds at tt (rows sense_trip_vbn and sense_trip_vbp, 1% to 5%), 1.49 to 3.95% and 1.93 to 4.09% in the clean-clone CI run of revision 078b90f; ``make sense_stuck`` holds both senses at busy on a patched copy and runs the wake-up bench, in which the timer opens both bypasses and the wake-up row holds (design notes).
   * - J4
     - Resuming a paused search through its wait would score the dropped partial dwell as code k-1 and make it the best, and resuming straight into the dwell would lose code k-1's comparison if en fell during it.
     - medium
     - A comparison in progress finishes before the pause, and after the wake wait the logic clears its sums and dwells again on code k without a second comparison.
     - Icarus functional testbench, pause at clock 40 of a wait with the best code just before the paused one (the planted fault search_pause_drops_comparison fails there), and the start-up bench's paused code, which dwelt again 4.82 us after en rose with a wake wait of 384 clocks in the clean-clone CI run of revision 078b90f.
   * - J5
     - The macro had 205 um2 left under its 30,000 um2 row, and the power-down devices need about 400 um2.
     - low
     - The small devices sit under five MIM squares of the row above the core and the sense pairs and mirrors under three more, all leaving on metal2. The NMOS sense pair, 35 um wide with its ring, sits in the free corner at the top right, and the outline grew by 1.48 um to the right.
     - Macro configuration (DRC, LVS, lef, macro_area). In the clean-clone CI run of revision 078b90f DRC found no violation, LVS matched 266 devices and 10 ports, the LEF check passed and the area was 29,960 um2.
   * - J6
     - The LEF's pins carried no direction or use, and no grid can reach the supply pins from above, because metal4 is obstructed over the whole macro and vdd and vss are metal3 plates that meet only the left and bottom edges.
     - medium
     - Every pin now carries its DIRECTION and USE (vdd POWER, vss GROUND, in, out and iref ANALOG, the trims and en INPUT SIGNAL). Supply metal that a chip's grid reaches is not built yet. It comes with the stacked filter capacitors, which free the room for it.
     - The lef check of the macro configuration reads the pins with their use. No grid check yet; listed in signoff/pending (review_j6_power_grid).
