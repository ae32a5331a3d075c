# Design notes

Each note is a design failure met while the buffer was sized, with its cause and its fix. Figures are from the schematic. Where a note cites a scratch run, that run was made once in a scratch folder while sizing and is not kept in the project.

## PMOS follower at L = 0.35 um cancelled nothing

A scratch DC sweep at tt with M_P1 at L = 0.35 um (pfet_01v8_lvt, ideal bias currents) gave the PMOS stage a second-order coefficient of +0.0017, the same sign as the NMOS stage's, where the body effect should give a negative one. THD stayed at -53 dB, the level of the NMOS follower alone. The 0.35 to 0.5 um bin of the kit's model bends the PMOS transfer curve the other way from the body term. At L = 1 um the coefficient became -0.0157 and the DC residual fell to -74 dB, and L = 0.7 um (inside the 0.5 to 1 um bin) balances the two stages at tt. M_P1 is drawn at L = 0.7 um.

## Bias lines that follow the signal

A scratch transient with an unfiltered stand-in bias showed THD rising from -66 dB at 2 MHz to -51 dB at 10 MHz at ff_hot. The 50-unit M_N2 couples out into vbn through its C_gd, and a bare diode gate (about 5 kOhm) cannot hold vbn, so the sink current follows the output. With 40 pF on each bias line the output stage's THD is flat from 2 to 20 MHz. The bias lines are filtered through 2 MOhm of res_high_po into 40 pF of MIM each.

## Model bins taken from the total width

ngspice picks a BSIM4 bin from the whole width of a device with nf fingers, not from the width of one finger. M_N1 first had 5 um fingers at L = 0.5 um (W = 320 um, nf = 64). It took the bin for 7 um and wider at the 0.25 to 0.5 um boundary, while its fingers alone would have taken another bin with other body coefficients, and a drawn layout extracts as fingers. In a scratch operating point a 4-finger device carried 12% more than its four fingers as separate instances. M_N1 now has 8 um fingers at L = 0.6 um, where the whole device and each finger fall in the same bin. The trim DAC and bias use separate W = 4 um PMOS elements for the same reason: a W = 8 um, nf = 2 device carries 8% less than two W = 4 um elements. M_P2 is therefore 50 separate elements.

## M_P1 width between two headroom limits

In scratch transients with a stand-in bias, W = 60 um put p 0.30 V under vdd at the ss_cold crest, where M_P2 left saturation and p alone showed -48.6 dB of HD2. W = 120 um lowered out to 0.38 V at ff_hot, where M_N2 at the trough brought THD to -50 dB. W = 90 um keeps the least margin at 0.137 V (M_N2 at the ff_hot trough) and 0.179 V (the DAC units at the ss_cold crest).

## Trim sweep without the sign-off start-up file

The first trim command wrote a .spiceinit of its own into each run folder. That file shadowed signoff's start-up file, so the sweep ran without the HSPICE compatibility mode that the kit needs, and code 8 read -62.3 dB at tt where the tran bench read -61.8 dB. The command now leaves signoff's start-up file in force, and code 8 gives the same -61.8 dB in both benches.

## Balance capacitor on p made THD worse

The architecture balances I_P/C_P against I_N/C_N with a MIM on p. `make balance` places 0.27, 0.38 and 0.49 pF on p (0.38 pF balances the ratios at code 8 with about 0.2 pF already on p). At tt the best THD went from -64.7 dB without the MIM to -63.5, -62.9 and -62.3 dB, THD at 50 MHz from -52.6 dB to -48.9, -46.7 and -44.6 dB, and with 0.49 pF both flatness figures passed 6 dB. The terms that the balance cancels are small here against the sampling switch's term, which the capacitor does not touch. No balance MIM is placed.

## Planted well fault and the THD row

The planted fault ties M_P1's n-well to its own source. The PMOS stage then has no body term, but THD at tt is -48.7 dB, just inside the specification's -48 dB, so that row does not catch it. The fault is aimed at the improvement row, which it drops from 10.4 dB to 4.7 dB against 8 dB. Both figures with the fault come from the tran and compare benches at tt on a copy with the patch applied.

## Floor of the THD method

This is a check, not a failure. A linear bench with the THD runs' source, timing and options (benches/linear_floor.sp, a 50 ohm resistor into an ideal 1 pF capacitor) reads -145.4 dB THD, far below the -90 dB that the method needs. doc/linear_floor.md records the run and the command that repeats it.
