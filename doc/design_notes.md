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

## Steering switches near threshold gave every code a penalty

The first cut steered each DAC group into p through a pfet_01v8 switch in triode with its gate on vss. THD against code fell monotonically towards code 0 at every corner, and copies of the first cut traced the slope to those switches (design review, D1). The cause is the switch's threshold. pfet_01v8 has |V_T| near 1.0 V at tt (the bias diode of 4/1 um at 4 uA sits at V_SG = 1.15 V), and a conducting switch sees V_SG of only V(p), 1.0 to 1.35 V. Its channel is therefore barely inverted, and its charge, which follows p, is strongly nonlinear. The fix is to keep the switch channel off p altogether (next note).

## Cascode steering switches, and what they may load p with

The switches now run in saturation as cascodes, with their gates at vcas when on and at vdd when off, so the unit drains (drain0 to drain3) sit at vcas + V_SG and never follow p. Scratch tran runs at tt, each against the same current from M_P2 alone, chose the switch.

| Switch a unit | Code 8 | Code 15 |
| --- | --- | --- |
| pfet_01v8, W = 4 um, L = 0.5 um | 0.35 dB worse | 0.1 dB worse |
| pfet_01v8, W = 16 um, L = 0.5 um | 1.5 dB worse | 1.6 dB worse |
| pfet_01v8, W = 8 um, L = 0.15 um | 2.8 dB worse | 5.5 dB worse |
| pfet_01v8_lvt, W = 8 um, L = 0.35 um | 11 dB worse (gate drive set for pfet_01v8) | 13 dB worse |
| pfet_01v8_lvt in triode, W = 4 um, L = 0.35 um | 2.1 dB worse | 2.6 dB worse |

Every femtofarad of switch drain on p costs second harmonic, so the switch is the smallest that saturates: W = 4 um at L = 0.5 um. A first trial with an ideal vcas of 0.95 V left every switch off, because the cascode's gate must sit about |V_T| + V_Dsat below the unit drains, near 0.45 V at tt. Switching the unit sources at their own source (a switch between vdd and each unit, with a dumped twin for every unit) was also tried: the switch's drop degenerates the unit and moved its current by several percent, and the idle unit drains on p cost 0.8 dB at codes 0 and 8.

`make clean_current` records the comparison on the schematic, as THD on samp at 10 MHz with the DAC against the same current from M_P2 alone. The table below is its run on revision 5788355, with the bias filters at 16.4 pF.

| Code | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| 0 | -65.2 / -65.2 dB | -57.9 / -57.9 dB | -62.7 / -62.7 dB | -54.2 / -54.2 dB |
| 1 | -65.5 / -65.6 dB | -57.3 / -57.6 dB | -62.2 / -62.7 dB | -54.6 / -54.7 dB |
| 2 | -65.6 / -65.8 dB | -56.8 / -57.4 dB | -61.6 / -62.5 dB | -55.0 / -55.1 dB |
| 4 | -65.9 / -66.3 dB | -55.8 / -56.9 dB | -60.3 / -62.2 dB | -55.7 / -55.8 dB |
| 8 | -66.1 / -66.7 dB | -53.8 / -56.0 dB | -57.6 / -61.3 dB | -56.9 / -57.2 dB |
| 15 | -65.5 / -66.6 dB | -50.8 / -54.5 dB | -53.5 / -59.6 dB | -58.4 / -59.1 dB |

At tt the DAC lies 0.67 dB (code 8) and 1.06 dB (code 15) from clean current, and at ff_hot 0.66 dB at most. At code 15 at tt the difference is mostly in phase, because at the tt crest the conducting switches keep only 0.045 V above V_Dsat and their drains start to follow p. At ss_cold and ss_hot the difference grows from code 1 (next note).

## vcas, the unit sources and the slow crest

A cascode stack needs V_Dsat of the unit plus V_Dsat of the switch, and both are near 0.15 V at -20 C. At the ss_cold crest at code 15 only 0.33 V is left under vdd, so the two devices cannot both keep 0.1 V. vcas comes from a pfet_01v8 diode whose current density sets how the headroom is shared. At W = 1 um, L = 1 um and 10 uA the unit sources kept 0.086 V at the ss_cold crest, under the headroom rule. At W = 0.85 um they keep 0.10 V at every corner and every code, and the conducting switches go into triode at the crest of ss_cold and ss_hot from code 1 (-0.06 V and -0.05 V) to code 15 (-0.105 V and -0.107 V). THD is then worse than the same current from M_P2 alone by 0.3 to 3.7 dB at ss_cold and 0.4 to 6.1 dB at ss_hot over codes 1 to 15 (`make clean_current`, table above). A switch saturates only while p stays below vcas + |V_T|, whatever its width, so widening it does not help (a review run with W = 16 um gave -48.6 dB at ss_hot code 8). The codes that steer a unit are never chosen at the slow corners, whose best code is 0, and every code still meets -48 dB. The switch margin is listed in signoff/pending. PMOS elements of W = 8 um (half the current density, so V_Dsat near 0.11 V) gave the units 0.127 V at ss_cold but doubled M_P2's drain on p and cost 1.1 dB at tt, so they were not used.

## DAC range on the typical minimum

With clean current, a scratch sweep of M_P2 alone at tt gave -62.8 dB at 120 uA, -64.9 dB at 200 and 236 uA, -64.6 dB at 280 uA and -62.7 dB at 420 uA. The first placement tried (100 uA fixed and 16 uA a code, 100 to 340 uA) left M_N2 only 0.055 V at the ff_hot trough at code 0, and its code 15 lifted p furthest at the ss_cold crest. M_P2 is now 160 uA (40 elements) and the DAC 8 uA a code, so I_P runs from 160 to 280 uA and the tt minimum falls at code 5 or 6. ss_cold and ss_hot then take code 0 and ff_hot code 15, as they would for any range that brackets tt.

## M_N2 at the ff_hot trough

The lower end of the new range (160 uA) lowers out at the ff_hot trough by about 30 mV. With 8 um sink fingers M_N2 kept 0.091 V there at code 0. With 16 um fingers at 10 uA, V_Dsat is 0.093 V at 85 C and the margin 0.116 V. The bias diode, the vbp branch and the reference follower's sink use the same 16 um unit.

## Slow N with fast P at 85 C and 1.7 V

At this crossing both level shifts pull out down, and M_N2 runs out of room at the trough. Three attempts were made, each with the op bench at that crossing on the schematic.

| Attempt | M_N2 margin, code 0 | Code 8 | Code 15 | Cost elsewhere |
| --- | --- | --- | --- | --- |
| 8 um sink fingers (first cut) | | 0.026 V | | |
| 16 um sink fingers (now) | 0.0075 V | 0.035 V | 0.057 V | none |
| and M_P1 at W = 75 um, raising p and out | 0.022 V | 0.053 V | | ss_cold misses the rule at the crest (0.093 V), and the tt minimum moves to code 1 |

The vertical room at 1.7 V is used up by the PMOS level shift's spread over the corners (about 0.23 V between ss_cold and ff_hot), the output swing and the two current sources, so raising the trough here lowers the top at ss_cold and at fast N with slow P. THD after trim still meets the specification there (-49.7 dB at code 15, against -48 dB). The headroom row of this crossing stays unmet and is listed in signoff/pending.

## Bias current over budget at ff_hot

With the vcas branch at 10 uA the bias drew 30.37 uA besides iref at ff_hot, against the 30 uA of its budget (`make blocks`), because the two vbp branch units run 2.5 % above the reference with their drains at 0.84 V. The vcas branch now takes 5 uA from half a sink unit (W = 8 um) into a diode of W = 0.85 um, L = 2 um, which keeps the diode's current density and vcas. The bias then draws 24.0 to 25.4 uA besides iref over the four corners.

## Model fitted from DC sweeps and AC runs missed the transistors' HD2

The first model bench fitted the polynomial from DC sweeps of the buffer and the pole from AC runs at DC levels across the swing, as the architecture plans. At tt its HD2 at the best code lay 1.12 dB from the transistors' in the tone, inside the 3 dB of the model row but with the quadrature part about 40% high and the in-phase part about 20% low. Split into its parts, the difference came from the bias line vbn, which sits behind a 2 MOhm, 40 pF filter: in a tone it keeps its charge and follows out through the gate-drain capacitance of M_N2 (by 0.42% of the swing at tt), so the sink current moves with the level; a DC operating point puts vbn back on its diode at every level, and an AC run at a DC level does the same. The model bench now holds eleven input levels from 0 to 0.5 V in one transient for each fitted code, visiting them alternately about 0.25 V so that the filters see the same mean as in the tone, and probes each level with a 5 mV tone at 10 MHz for the local gain and delay. The error at the best code fell to 0.04 dB (model bench at tt on the extracted core, `signoff sim signoff/scoria_buffer.toml model --corner tt`).

## Search reference that restarted with each dwell broke exact ties

The first cut of the search logic advanced its phase accumulator only while a code's samples were being summed, so the reference met the free-running calibration tone at a different phase in each dwell (half a tone period apart for a code wait of 256 clocks). With a flat curve and no dither, equal circuits then gave unequal sums, and the tie rule could not act. The accumulator now runs at every clock from reset, as the tone does, so each dwell of whole tone periods pairs every tone phase with the same reference sign, and equal samples give equal sums. The Icarus testbench runs its tone from time 0 for the same reason, and the logic bench's flat curve returns code 8.

## Pin code for two clocks after reset in the search mode

The logic bench's mode and reset sequences found trim at the pin code for two clocks after reset release while the mode pin selected the search, and then back at code 8 for the power-up wait. The mode synchroniser was reset to the pins mode, so the trim register followed the pins until the mode pin had passed through it. It now resets to the search mode, whose power-up branch holds code 8, so trim leaves code 8 only for the pins and only once the pins mode has been read.

## The search cannot rank the typical curve

At tt the THD-against-code curve is flat: the in-phase HD2 falls and the quadrature HD2 rises with the code, and their magnitude moves by 1.2 dB over the sixteen codes and by under 0.05 dB over codes 2 to 7 (trim bench). Near -67 dB the second harmonic on samp is about 0.04 LSB of the 10-bit converter, against about 0.41 LSB rms of quantization and dither noise a sample. Over a dwell of N samples the sign correlation gathers 0.64 x 0.04 x N of signal against 0.41 x sqrt(N) of noise, a ratio near 1.3 at 512 samples and 7 at 16384. The model bench's curve at tt is as flat (its best code by THD is 3, and codes 0 to 8 lie within 0.22 dB), so the logic bench's model check judges the search's result against the resolution that its own run shows (2.4 dB at 16384 samples, from 200 other dither seeds) rather than against the best code alone, and the datasheet says so.

The start-up bench's dwell of 512 samples gives a 10-bit converter a resolution of about 3 dB at the slow corners. Its first run, with the 10-bit converter, ended 10, 2, 5 and 1 codes from its own best dwell at tt, ss_cold, ss_hot and ff_hot, and put through the search's arithmetic with 200 other dither seeds the same dwells end within one code in only 18%, 60%, 48% and 25% of them. The bench's converter now quantizes at 16 bits, with the logic built for 16-bit samples and a code wait of 128 clocks (the bit-serial squaring of wider sums needs 102), so that its ranking is set by the circuit and the logic. That run ends 1, 0, 0 and 0 codes from its own best dwell, and with 200 other seeds its dwells end within one code in 66%, 100%, 100% and 100% of them. At tt no converter that a dwell can afford ranks codes 0.05 dB apart, so the row is met there by the run's seed. (Start-up bench, extracted core; the shares come from each corner's recorded dwells rebuilt from their coherent FFTs and put through the search's arithmetic.)

## Trim pins straight into the DAC

The first cut registered trim_pins straight into trim while the pins were selected. A pin change whose bits arrived on either side of a clock edge put a code between the old and the new one on the DAC for a clock (7, then 0, then 8 in an Icarus run), and a pin edge at the clock edge could leave a trim register metastable. The pins now pass two registers, and trim takes them only once two samples agree. The Icarus testbench holds that case.

## Cosimulation under a folder with capitals

The first clean-clone run of the logic and start-up benches, in a temporary folder whose name held capitals, failed at every run: vvp could not open the compiled logic, because ngspice lowercases the strings of a .model line and sim_args named it by its absolute path. The decks now name the compiled logic and the dither file relative to the folder where ngspice runs, the deck writer refuses a relative path with a capital, and the cosimulation test runs its deck under a folder with capitals.

## vbp diode noise booked to the trim DAC

Once the vbp diode was drawn inside the PMOS array, the noise bench at tt on the extracted core booked the diode's 2.34 uVrms to the trim DAC (a trim total of 6.11 uVrms instead of 5.65) and left it out of the bias share (13.41 uVrms). The post script names the extracted core's renumbered devices by their nets, and a pfet_01v8 whose gate was neither vbp nor a switch gate fell through to the DAC's gate drive. On the schematic, the diode's five elements now sat under the core and were listed one by one, outside the bias. The post script now books every device on vbp_diode, in either view, as one bias device, and the bias share at tt is 13.61 uVrms on the extracted core and 13.64 uVrms on the schematic (`signoff sim signoff/scoria_buffer.toml noise --corner tt`, with and without `--schematic`).

## Filter resistors could not go under the MIM

The macro was planned with the two filter resistors under the MIM squares. The foundry's periphery rule capm.10 says that a MIM capacitor must not straddle poly, li1 or met1, and a 100 um strip cannot lie inside a 30 um square, so every strip would straddle a capacitor edge. The kit's newer KLayout deck and Magic's rules do not check capm.10, so a layout with the strips under the squares would have passed DRC here while breaking the foundry's rule. The 40 strips (two blocks of 16.1 by 104.2 um) now stand in a column right of the squares, with one vbn square above them, and the macro measures 29,795 um2 where the plan aimed at 28,500 um2 (`signoff run signoff/scoria_macro.toml`, layout).

## Merged guard rings across generator cells

The mirror inputs are single-finger islands one ring pitch apart, so that neighbouring guard rings share a tap. Placed as generator cells, the shared taps overlapped between cells, and Magic's full DRC of the macro reported 416 shapes that "can't abut or partially overlap between subcells". The bias script now places every device in a scratch cell and flattens it into the bias cell before it draws any wiring, as the array script does, and Magic's full DRC of the macro finds no error (same run).

## Start-up bench on the macro

The first clean-clone CI run on the whole extracted macro (revision fbbb29b) took 238 minutes of processor time, against the 120 that CI allows, and about 147 of them were the four start-up runs at about 36 minutes each. A scratch run of the first 3 us of the start-up deck at tt took the same 6,784 time points on the extracted macro as on the schematic, but 2.5 times the device load time. The macro extracts M_N2, M_N1 and M_P1 as 99 single-finger devices where the schematic has three, and its array and mirror hold about 70 dummies. Two changes cut the run. The bench's tone is now 33/256 of the clock, so that a dwell of 256 samples still holds every phase, and the run is 79 us long in place of 130 us. The deck also lets ngspice bypass a device whose terminal voltages moved less than the tolerances, as the dummies and the bias devices do. Over one dwell at tt, bypass moved HD2 on samp by 0.03 dB and HD3 by 0.04 dB, and the search's result and its own best dwell come from the same waveform. At tt the run then took 564 s of processor time against 1,696 s before (start-up bench at tt on the extracted macro, outside CI, with other runs beside it). The planted inverted-tie fault had rerun the whole logic bench, about 15 minutes of processor time, and the Icarus testbench's flat and tie cases now catch it in seconds. A clock with smooth tanh edges, which has no breakpoints, cut the time points threefold, but the holds then sampled at whichever time point fell near an edge, and the cosimulation test of the sampling instant failed, so the clock keeps its pulse source. Bypass in the trim bench moved THD at tt by up to 0.1 dB, so the benches that print the specification's THD rows run without it. The clean-clone CI run of revision 5788355 then took 117.5 minutes of processor time and 20 minutes of wall time on 8 cores, with each start-up run at about 13 minutes, and a second run with the same figures took 133.2 minutes. Runs side by side on all eight cores cost each other time, so `make test` now runs three sign-off jobs at a time, and the run of revision 8ef8460 took 108.0 minutes of processor time in 31 minutes of wall time, with start-up runs of 10 to 12 minutes. The same work on revision 41d80bc took 120.9 minutes in 36 minutes, so the processor time is still at the edge of CI's 120 minutes.

## Fast start: a lagging mirror read as ready

The first sense of the vbn line compared its two sense devices (gates on each side of the closed bypass) through a PMOS mirror fed by the diode side. In a scratch wake-up at tt it read ready while vbn still lay 45 mV below the diode node. The mirror's gates (about 2 pF at L = 8 to 16 um) charge from the sense current, which only starts as the diode turns on, so for the first few hundred nanoseconds the mirror delivered less than its share and the line side won. The mirror now takes the line side and its output is compared with the diode side directly, so a mirror still charging reads as busy, never as ready. Both senses are built that way.

## Fast start: the sense's gate charge in the filtered line

With the sense devices' gates on vbn and vbp, cutting their current at release moved their channel charge, and the lines ended 7 to 13 mV off their diodes (about 20% of the sink current), to settle through the 33 us filters. The line-side gate now reads its line through a small switch that opens on release, and the line keeps its charge; the diode-side gate sits on a node of a few kilohms, which recovers in nanoseconds.

## Fast start: a PMOS bypass on vbp

vbp sits about |V_T| above vss (0.47 to 0.84 V over the corners), so a PMOS bypass with its gate on vss had no gate drive left near the line's level and stopped conducting there. The vbp bypass is an NMOS with its gate on vdd when closed, like the vbn bypass, and a lvt clamp beside it carries the large gap of the pre-charge.

## Fast start: vbn released before the output stage was up

When each line released its own bypass, vbn was released while vbp was still charging. Once vbp came up, out rose from 0 to its level and coupled into vbn through M_N2's gate-drain capacitance (several picofarads while M_N2 is in triode), and vbn ended 12 mV above its diode, settling through its filter. Both bypasses are now released together, once both senses read ready, so that the output stage is at its operating point before either filter is left alone.

## Fast start: slews limited by the reference

With the bypasses closed the lines charge at the reference current: vbn by about 0.63 V at 10 uA, then vbp by about 1.15 V at 20 uA, and the diode of each line takes part of its current as it turns on. In scratch wake-ups THD came within 1 dB of its settled value 10.2 us after en at tt and about 11 us at ss_cold and ss_hot, with the reference 5 us after en. A pre-charge now brings each line, as soon as en rises, to where its diode runs near 3% of its current, with a boost that a detector of the diode's own kind stops, so that the stop level tracks the diode over the corners (0.12 V below the vbn diode, 60 mV of V_SG short of the vbp diode on the schematic). The reference then charges only the rest, and the same wake-up came to 7.8 us at tt and 8.6 us at ss_hot. The detector's regulated level also tells whether the reference has arrived: a skewed inverter reads it as absent, and a reference that lifts the diode above it as present.

## Fast start: ngspice stopped on an NMOS at L = 20 um

The first weak loads were nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 20 um. At ss_cold ngspice stopped 6 ns after en rose with "timestep too small", on every variant until the NMOS load was shortened; L = 10 um runs at every corner. The loads are L = 10 um.

## Fast start: timer against a PMOS threshold

A timer that discharged a capacitor from vdd and released the bypasses through a PMOS gate fired as soon as the capacitor fell a threshold below vdd. At ff_hot, with a lower |V_T| and more current, that came 2.3 us after the reference, with vbp still 57 mV from its diode. The timer now charges an NMOS capacitor from a copy of the vbp diode's current and releases through an inverter at vdd/2, and it only runs once the reference is present.

## Fast start: a release latch stuck halfway

With the sense comparators' outputs driving the release latch's set stack directly, their ready levels (1.2 V for a high, 0.2 V for a low at tt) left the stack partly on against the latch's NMOS keeper, and the latch sat at 0.48 V until the timer set it. Each sense output now passes an inverter to full swing, and the latch is held low by a switch on reference-absent instead of a keeper, so that a partly-on stack has nothing to fight while the reference is absent and a fully-on stack sets it.

## Fast start: floating sense outputs after release

Once the senses were cut at release, their outputs floated into the inputs of the inverters that follow them. In scratch wake-ups at ff_hot, vbp's output drifted up to about 1 V within 10 us, and the supply current crept from 797 to 843 uA as the inverter began to conduct. Both outputs are now parked on a rail after release. The first parks pulled each output to its busy level, and pulling vbn's output low put the diode-side sense device into triode while its gate was still on iref: the gate charge it gave up pulled iref, and vbn through the bypass that was still closing, 0.24 mV low, and on the extracted macro at tt the THD window that held the release lay 1.2 dB off its settled value. The parks now hold each output at the level that it already holds at release (ready), so that the sense devices stay saturated and move no charge.

## Start-up bench and CI time with the fast start

The first clean-clone CI run with the fast start drawn (revision 8474be6) took 159 minutes of processor time against the 120 that CI allows, 49.6 minutes of wall time. The four start-up runs took 69.6 minutes of it: the en pulse lengthened each run from 79 to 90.6 us, and a simulated microsecond of the macro now costs more (10.6 s of processor time at tt, against 7.1 s for the macro without the fast start in the run that the note "Start-up bench on the macro" gives). A 12 us piece of the tt run took 127 s of processor time with the clock's 0.2 ns edges, 108 s with 1 ns edges and 97 s with 2.5 ns edges, because the holds of the bench's converter switch within a few tens of picoseconds of each edge and the time step follows them; a step limit of 3 ns instead of 1.5 ns saved nothing. The start-up bench now dwells 128 samples a code with a tone at 17/128 of the clock (10.625 MHz), waits 96 clocks after each code change (the squaring of its 23-bit sums needs 94), gives the clock and the levels 2.5 ns edges, holds en low for 1 us and waits 384 clocks after en rises, so that each corner simulates 54.4 us. At tt and ff_hot that took 494 and 500 s of processor time, against 987 to 1,104 s before. The logic bench's searches take the same 2.5 ns edges (its processor time fell from 16.6 to 12.9 minutes and its six checks still pass), the wake-up bench runs at 128 points a tone period (the release and wake-up times at the four corners came out as at 256 points), and the standby runs last 2.5 us.

## Converter holds that open partway down an edge

With the clock's edges at 2.5 ns, the clean-clone CI run of revision e06b427 ended the start-up search at ss_hot on code 3 against its own best dwell, code 0 (2.2 dB of HD2 lost), though the search's arithmetic put through the same dwells ends on code 0 with each of 200 other dither seeds. The first hold of the bench's converter opened at three quarters of the swing, about 0.6 ns into the falling edge and over about 0.4 ns of it, so the instant that it sampled followed wherever ngspice's time steps fell across that stretch. A few tenths of a nanosecond on the tone's slope of about 10 mV/ns is a few millivolts, against about 0.1 mV of HD2 there. One change at a time on a copy at ss_hot: 0.2 ns edges ended on code 0, a code wait of 128 clocks ended on code 2, the pause in code 12's dwell in place of code 7's ended on code 3, and 1 ns edges ended on code 1. The first hold now opens within the first 20 mV of the fall, next to the edge's breakpoint, where ngspice always places a time point. With 2.5 ns edges the search then ends on code 0 at ss_hot (512 s of processor time, against 540 s in the CI run) and on code 7 against its dwell's code 8 at tt, where 60% of 200 other dither seeds end within one code (start-up bench on the extracted macro, outside CI, three runs side by side). A cosimulation test reads a ramp of 40 LSB a clock with 0.2 ns and 2.5 ns edges and fails on the old hold. A dwell of 64 samples with the tone at 9/64 of the clock cut each corner by about 60 s but ended 3 codes from its own best dwell at tt, so the dwell stays at 128 samples.

## Fast start: both senses held at busy

`make sense_stuck` applies tests/cases/sense_stuck_busy.patch to a copy, which holds both sense outputs at busy until the bypasses are released, as senses that never trip would leave them, and runs the wake-up bench on the copy's schematic at the four corners. Only the timer can then release the bypasses. On revision 6aa1f12 with that patch it released them 7.97, 7.22, 9.15 and 8.44 us after en at tt, ss_cold, ss_hot and ff_hot, that is 2.2 to 4.2 us after the reference arrived 5 us after en, and THD came within 1 dB of its settled value 8.8, 7.2, 8.8 and 7.2 us after en, inside the wake-up row's 10 us at every corner. The first version of the patch tied the reset switches' gates to the rails for good, and once the parks at ready were added it no longer applied; the patch now holds the outputs busy through the release signals, so that after release the parks set them as in the product.
