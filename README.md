# scoria-buffer

scoria-buffer is a low-distortion unity-gain buffer IP for SKY130 at 1.8 V. It drives the 1 pF sampling capacitor of a SAR ADC in the IF chain of a wideband receiver, and keeps THD at or below -48 dB for a 400 mVpp, 10 MHz input at every corner.

The buffer is a cascade-complementary source follower (CCSF). A PMOS follower whose n-well sits on vdd comes first, and an NMOS follower whose bulk is the p-substrate follows it. The body effect bends the two transfer curves in opposite directions, so the second harmonic of the PMOS stage cancels that of the NMOS stage. A 4-bit current DAC trims the PMOS stage's bias. The design is ported from the 3 V, 0.35 um original described in "Analysis and Design of Low-Distortion CMOS Source Followers" (Fan and Chan, IEEE Transactions on Circuits and Systems I, 2005). The datasheet ([doc/datasheet.md](doc/datasheet.md)) lists what changed in the port and why.

```
           vdd                  vdd                     vdd
            |                    |                       |
  vbp --> M_P2 (160 uA)     trim DAC (0 to 120 uA,      M_N1 nfet_01v8_lvt
            |               cascode steering on vcas)   |  (gate on p)
            |                    |                       |
  in ---> M_P1 pfet_01v8_lvt --- p ----------------------+
          (n-well on vdd,                                |
           drain on vss)                       out <-----+---> switch ---> samp, 1 pF
                                                         |
  iref --> bias (one diode, filtered mirrors) -- vbn --> M_N2 (500 uA)
             |                                           |
  en ----> power-down switches and fast start           vss
           (bypass each filter until its line is up)
```

With en low the bias lines are pulled to their rails on the diode side of each filter and the macro draws a few nanoamperes. When en rises, a fast start pre-charges both lines, holds a bypass across each filter until a sense reads the line's charging current below about 3% of its current, and then releases both filters together, so that the buffer is back within microseconds.

## Results

Every figure below comes from one clean-clone run of `.ci/run` (which builds everything and runs `signoff run` on every configuration in signoff/) on revision 5788355 of 2026-12-25, the same run as the datasheet's, except the power-up and macro area rows, which come from the clean-clone run of revision 078b90f with the fast start and the power-down cell. The whole macro, the core and the bias, is the extracted layout with wiring capacitance, and only the reference follower of the comparison row is a schematic. In that run signoff/scoria_buffer.toml, signoff/scoria_macro.toml and signoff/scoria_blocks.toml end in SIGNOFF PASS, and signoff/scoria_crossing.toml ends in SIGNOFF OPEN, because its headroom row stands unmet in [signoff/pending](signoff/pending) after three recorded attempts.

| Row | Limit | Worst figure | Where | Source |
| --- | --- | --- | --- | --- |
| THD at 10 MHz, best trim code | at most -48 dB | -57.9 dB | ss_cold, code 0 | extracted macro |
| THD at 10 MHz, nominal code 8 | at most -48 dB | -66.3 dB | tt | extracted macro |
| Improvement over an NMOS follower alone | at least 8 dB | 15.0 dB | tt | extracted macro, schematic reference |
| THD at 2 MHz against 10 MHz | within 6 dB | 2.4 dB | tt, code 8 | extracted macro |
| THD at 20 MHz against 10 MHz | within 6 dB | 3.7 dB | tt, code 8 | extracted macro |
| -3 dB bandwidth into the load | at least 120 MHz | 301 MHz | ss_hot | extracted macro |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 38.4 uVrms | ff_hot | extracted macro, .noise |
| Supply power | at most 2 mW | 1.44 mW | tt | extracted macro |
| Mismatch, 30 fixed seeds, code 8 | at most -45 dB | -66.1 dB | tt | extracted macro |
| Hand analysis against the simulated optimum | within 50 mV | 14.8 mV | tt | extracted macro |
| Model HD2 at 10 MHz against the transistors | within 3 dB | 0.02 dB | tt, code 8 | Verilog-A model against the extracted macro |
| Failures of the trim search's bench | none | 0 of 6 checks | tt | search logic around the model |
| Outputs unknown after reset | none | 0 | | search logic in Icarus |
| Setup and hold slack at 80 MHz, 5% derate | at least 0 ns | +2.33 ns and +0.08 ns | slow and fast corners | routed search logic, OpenROAD flow |
| Routing violations | none | 0 | | routed search logic |
| Start-up search against its own best dwell (project row) | within 1 code | 0 codes | every corner | extracted macro with the search logic |
| Bias lines within 1 mV after power-up (project row) | at most 10 us | 7.2 us | ss_hot | extracted macro |
| Headroom, least V_DS - V_Dsat (project row) | at least 0.1 V | 0.104 V | ss_cold, DAC unit at the crest | extracted macro |
| Trim minimum inside the range (project row) | at least 2 codes from an end | 7 codes | tt | extracted macro |
| THD at 10 MHz after trim (stretch) | at most -55 dB | -66.3 dB | tt | extracted macro |
| THD at 50 MHz after trim (stretch) | at most -45 dB | -45.1 dB | ss_cold | extracted macro |
| Macro area (project row) | at most 30,000 um2 | 29,960 um2 | | layout |

The macro is clean in DRC (KLayout and Magic), matches circuits/scoria_buffer.spice in LVS, and its LEF abstract passes signoff's check. Noise stays under half its limit at every corner with the smaller filters (16.4 pF a line, chosen in the datasheet's filter study). At slow N with fast P, 85 C and 1.7 V, a crossing that signoff/scoria_crossing.toml holds in CI, THD after trim meets -48 dB by only 0.09 dB (-48.09 dB, against -49.7 dB with the 40 pF filters before the macro) and M_N2 keeps only 6.5 mV of headroom at the trough at code 0. That THD holds with high-resistance, high-capacitance passives at the best code of the sweep and without mismatch. With typical or low passives, at the next code down (which the start-up search sometimes returns there), or with mismatch, THD misses -48 dB there. That row and the DAC's steering switches, which leave saturation at the slow crest, are listed in signoff/pending. The typical THD-against-code curve is flat (1.0 dB over all codes), flatter than the start-up search can rank with a 10-bit converter, so at tt the search returns one of several codes within a fraction of a dB of the best; the datasheet gives the search's resolution, and signoff/pending says how the logic bench judges it.

CI runs on a machine with 8 cores here, and a later machine may have only 2. `make test` runs the sign-off configurations three jobs at a time. The clean-clone run of `.ci/run` on revision 8ef8460, whose table of rows equals the run above, took 31 minutes of wall time and 108.0 minutes of processor time (`/usr/bin/time`, 103.3 minutes of user and 4.7 of system time), within the 120 minutes that CI allows. With every job side by side on the 8 cores the same work took 117.5 minutes (revision 5788355) and 133.2 minutes (revision 41770ed, the same figures again), so the processor time of one run varies with the machine's load by 10% or more. The last clean-clone run, on revision 41d80bc with the same figures, took 36 minutes of wall time and 120.9 minutes of processor time (115.5 user and 5.3 system), 0.9 minutes over the 120 minutes that CI allows, so the run has no margin left for that spread. Most of it is the four whole-circuit start-up runs (10 to 12 minutes each), the trim sweeps at four corners, the logic bench around the model and the OpenROAD flow. The first run on the macro took 238 minutes of processor time before the start-up bench was cut (design notes, "Start-up bench on the macro").

## Using it

The IP is one drawn macro, scoria_buffer, of 189.435 by 158.200 um, whose top level is `.subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 en vdd vss` in [circuits/scoria_buffer.spice](circuits/scoria_buffer.spice). `make layout` draws it and writes its GDS and LEF abstract into build/layout/. Its pins sit on metal at the macro's edge: in and out on metal4 at the left, iref on metal2 and trim3 to trim0 on metal3 at the bottom, en on metal2 at the top, and vdd and vss on the metal3 plates of the filter capacitors, as the datasheet's pin table gives; every pin of the LEF carries its DIRECTION and USE. Feed 10 uA into iref, drive the trim pins to 0 or vdd, hold en high, and keep the input at 0.25 V common mode. Take en low to power the buffer down (turn the chip's reference off with it), and high again to wake it; THD is back within 1 dB of its settled value within 10 us of en rising with the reference arriving 5 us after en. The trim code comes either from your own pins or from the start-up trim search, `scoria_trim_search` in [logic/rtl/scoria_trim_search.sv](logic/rtl/scoria_trim_search.sv), which runs on the converter's 80 MHz sample clock, reads its 10-bit samples of a calibration tone at 65/512 of the clock, keeps the code with the least second harmonic, and pauses across a power-down when it shares the buffer's en. A Verilog-A model of the buffer with its load, [model/scoria_buffer.va](model/scoria_buffer.va), takes the trim code and en as inputs and is fitted at tt. The datasheet has the ports, the power-down and wake-up, the operating point at each corner, the recorded trim sweeps, the search's interface and timing, and the model's agreement.

## Commands

You need the tools of this machine kind on PATH: ngspice 45, Magic, KLayout and netgen, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off command, which judges every row of the specification.

- `make layout` runs the Magic scripts in layout/ (array, core, bias, the power-down and fast-start cell, then the scoria_buffer macro), writes the macro's GDS and its LEF abstract into build/layout/, and prints the macro's outline and area.
- `make model` compiles the Verilog-A model with OpenVAF into build/model/, and `make model_params` refits its tt parameter card, model/scoria_buffer_tt.mod, from the model bench.
- `make flow` runs the search logic through the OpenROAD flow by hand, into build/flow/.
- `make` builds the layout and runs the analog benches of signoff/scoria_buffer.toml at the typical corner.
- `make test` runs the pytest tests of the measurement code and the logic's Icarus tests, builds the layout and the model, then runs `signoff run` on every configuration in signoff/.

| Configuration | What it judges |
| --- | --- |
| signoff/scoria_buffer.toml | every row of the specification, with the locked limits, on the extracted macro, the Verilog-A model and the search logic, and the project rows for headroom, the trim range, the start-up search, the power-up time, the supply current in power-down and the wake-up |
| signoff/scoria_macro.toml | the drawn macro, scoria_buffer: DRC, LVS, LEF, its area and its THD, and the planted layout faults |
| signoff/scoria_blocks.toml | the trim DAC, the bias block and the fast start's senses on their own benches, the senses' trip point over 30 fixed seeds |
| signoff/scoria_crossing.toml | the extracted macro at slow N with fast P, 85 C and 1.7 V |

`make crossings` runs the shortest benches, the power-down and wake-up benches among them, at five more crossings of the specification's ranges, outside CI (see [doc/crossings.md](doc/crossings.md)). `make sense_stuck` holds both fast-start senses at busy on a patched copy and runs the wake-up bench there, outside CI, to show that the timer alone still releases the filters in time. `make clean_current` compares trim codes 0, 1, 2, 4, 8 and 15 with the same current from M_P2 alone, `make balance` places a balance capacitor on p, and `make filter_study` runs the noise, settle and trim benches with 22, 9 and 6 filter squares a line, all outside CI. `make plots` and `make layout_png` redraw the datasheet's pictures, and `make rows` prints its table of rows, from the last run. CI runs `.ci/run`, which installs what it needs and calls `make test`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | SPICE subcircuits, one block a file, and the script that writes the trim DAC |
| layout/ | Magic Tcl scripts that draw the core, the bias and the scoria_buffer macro |
| benches/ | ngspice decks and their post scripts, the trim sweep, hand analysis, model, logic, start-up and flow commands, the block decks, the crossings configuration |
| model/ | the Verilog-A model and its fitted tt parameter card |
| logic/ | the start-up trim search in SystemVerilog, its d_cosim wrapper, its Icarus testbenches and its flow configuration |
| scoria/ | measurement code (coherent-FFT THD and its HD2 split, the hand analysis's fits, the model fit, the cosimulation decks and the search's arithmetic) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | datasheet, design review, design notes, and the scripts that draw the plots and the table of rows |
