Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand from the lecture-note formulas and the kit's binned model parameters, and reported the faults below, each with its failing case. A second reading of the plan against the specification added S1 and S2. The last column names the test or run that covers each case now, and says so where none does yet.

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
     - The balance is set at design time by M_N1's length and the quiescent points, and every THD row is held at every code. The trim's reach is measured and stated. The best code is at an end at every sign-off corner (0 at tt, ss_cold and ss_hot, 15 at ff_hot), and the datasheet says so.
     - Trim bench at all four corners prints all 16 codes and reach_mv. Codes 0 and 15 both meet -48 dB at every corner (worst -51.8 dB, ss_cold, code 15).
   * - R2
     - The headroom table assumed that the PMOS and NMOS level shifts track. They do not, so M_N2 nears triode at the ff_hot trough and M_P2 at the ss_cold crest.
     - high
     - Headroom worked per corner, M_P1 sized between the two limits (W = 90 um), M_N2 and M_P2 from units with V_Dsat of 0.12 V and 0.15 V. The skewed crossings are run outside CI.
     - Op bench at the four corners, gated by the project's headroom row (least margin 0.137 V, ff_hot). ``make crossings`` runs ff at 85 C and 1.7 V and both skews. Slow N with fast P misses the 0.1 V rule (0.026 V) and is listed in signoff/pending.
   * - R3
     - The sampling switch was missing from the THD, flatness and bandwidth budgets.
     - high
     - THD, flatness and bandwidth are read on samp, the MIM's top plate, with the converter's own switch (24 um and 48 um at L = 0.15 um). THD on out is printed too.
     - Tran and trim benches print thd_db on samp and thd_out_db on out at every corner (tt: -61.8 and -67.7 dB at code 8).
   * - R4
     - The NMOS follower alone is near -53 dB, so the 8 dB improvement row needs the CCSF near -61 dB at tt.
     - high
     - M_N1's length and finger width are chosen inside one model bin, and M_P1's length balances its body term at tt.
     - Compare bench prints both THD values: -61.8 dB for the buffer, -51.5 dB for the NMOS follower alone, 10.4 dB of improvement. The hand bench, which prints gamma, 2phiF and the body-term ratio, is not built yet and is listed in signoff/pending.
   * - R5
     - Bias-mirror flicker noise, multiplied by the mirror ratios, fills the noise row.
     - high
     - One iref diode feeds both lines, and each line is filtered through 2 MOhm of res_high_po into 40 pF, with corners near 2 kHz. Mirror inputs stay at L = 1 um so that they track the units, and the filters remove their flicker.
     - Noise bench at the four corners prints each device's integrated contribution (worst total 35.2 uVrms at ff_hot, bias 15.4 uVrms at tt).
   * - R6
     - The start-up search could not rank the codes with a calibration tone at fs/8, and the model had no trim input.
     - high
     - To be built with the logic: tone at (M/N) fs with M odd, sign correlators at twice the tone, I^2 + Q^2 once a code, ties to the code nearest 8, a model with a trim input.
     - Not built yet. The logic bench with a planted HD2-against-code curve is listed in signoff/pending.
   * - R7
     - The balance capacitor on p and what sets flatness.
     - low
     - ``make balance`` placed 0.27, 0.38 and 0.49 pF on p. Each made THD at 10 and 50 MHz worse, so no balance MIM is placed. Flatness is set by the sampling switch and M_P1's gate charge.
     - Trim bench at tt prints dev_2mhz_db (3.9 dB), dev_20mhz_db (4.6 dB) and thd_50mhz_db (-52.6 dB). ``make balance`` records the three capacitor sizes (doc/design_notes.md).
   * - S1
     - A search that runs while the mode pin selects the pins steps its own code while the DAC keeps the pin code, so all 16 metrics measure one circuit and an arbitrary code is held. A change of mode during a search spoils it the same way.
     - high
     - To be built with the logic: the search runs only while the mode selects it, starts anew on each entry to that mode, and discards an interrupted search.
     - Not built yet. The logic bench must run the pins-then-search sequence and a mode change in mid-search. Listed in signoff/pending.
   * - S2
     - At the best code the flat in-phase HD2 is nulled, and what remains rises 6 dB per octave, so THD at 2 MHz can lie more than 6 dB below THD at 10 MHz and fail the flatness row.
     - high
     - M_P1's gate area and the balance at tt were chosen so that the rising terms at 10 MHz stay within about twice the flat remainder. The sampling switch is the converter's own and was not resized.
     - Trim bench at tt on the schematic: dev_2mhz_db 3.9 dB. At ss_cold and ss_hot, where no flatness row applies, the difference is 6.4 and 9.1 dB (datasheet).
