# scoria-buffer

scoria-buffer is a low-distortion unity-gain buffer IP for SKY130 at 1.8 V. It drives the 1 pF sampling capacitor of a SAR ADC in the IF chain of a wideband receiver, and keeps THD at or below -48 dB for a 400 mVpp, 10 MHz input at every corner.

The buffer is a cascade-complementary source follower (CCSF). A PMOS follower whose n-well sits on vdd comes first, and an NMOS follower whose bulk is the p-substrate follows it. The body effect bends the two transfer curves in opposite directions, so the second harmonic of the PMOS stage cancels that of the NMOS stage. A 4-bit current DAC trims the PMOS stage's bias. The design is ported from the 3 V, 0.35 um original described in "Analysis and Design of Low-Distortion CMOS Source Followers" (Fan and Chan, IEEE Transactions on Circuits and Systems I, 2005). The datasheet ([doc/datasheet.md](doc/datasheet.md)) lists what changed in the port and why.

```
           vdd                  vdd                     vdd
            |                    |                       |
  vbp --> M_P2 (200 uA)     trim DAC (0 to 120 uA)      M_N1 nfet_01v8_lvt
            |                    |                       |  (gate on p)
  in ---> M_P1 pfet_01v8_lvt --- p ----------------------+
          (n-well on vdd,                                |
           drain on vss)                       out <-----+---> switch ---> samp, 1 pF
                                                         |
  iref --> bias (one diode, filtered mirrors) -- vbn --> M_N2 (500 uA)
                                                         |
                                                        vss
```

## Results

Every figure below comes from one run of `signoff run signoff/scoria_buffer.toml` on the schematic (the core is not drawn yet, so no figure is extracted), with the trim code stated. The sign-off verdict of this revision is SIGNOFF OPEN, because the rows in [signoff/pending](signoff/pending) are not built yet.

| Row | Limit | Worst figure | Where | Source |
| --- | --- | --- | --- | --- |
| THD at 10 MHz, best trim code | at most -48 dB | -56.0 dB | ss_cold, code 0 | schematic |
| THD at 10 MHz, nominal code 8 | at most -48 dB | -61.8 dB | tt | schematic |
| Improvement over an NMOS follower alone | at least 8 dB | 10.4 dB | tt | schematic |
| THD at 2 MHz against 10 MHz | within 6 dB | 3.9 dB | tt, code 0 | schematic |
| THD at 20 MHz against 10 MHz | within 6 dB | 4.6 dB | tt, code 0 | schematic |
| -3 dB bandwidth into the load | at least 120 MHz | 315 MHz | ss_hot | schematic |
| Output noise, 1 kHz to 20 MHz | at most 150 uVrms | 35.2 uVrms | ff_hot | schematic, .noise |
| Supply power | at most 2 mW | 1.50 mW | tt | schematic |
| Headroom, least V_DS - V_Dsat (project row) | at least 0.1 V | 0.137 V | ff_hot, M_N2 at the trough | schematic |
| Mismatch, 30 fixed seeds, code 8 | at most -45 dB | -61.7 dB | tt | schematic |
| THD at 10 MHz after trim (stretch) | at most -55 dB | -64.7 dB | tt | schematic |
| THD at 50 MHz after trim (stretch) | at most -45 dB | -43.0 dB, missed | ss_cold | schematic |

The Verilog-A model, the hand analysis, the start-up trim search and the core's layout are not built yet. Their rows stand in signoff/pending and are not met.

## Using it

The top level is `.subckt scoria_buffer in out iref trim3 trim2 trim1 trim0 vdd vss` in [circuits/scoria_buffer.spice](circuits/scoria_buffer.spice). Feed 10 uA into iref, drive the trim pins to 0 or vdd, and keep the input at 0.25 V common mode. The datasheet has the ports, the operating point at each corner and the recorded trim sweeps.

## Commands

You need the tools of this machine kind on PATH: ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off command, which judges every row of the specification.

- `make` runs every bench at the typical corner and prints its figures.
- `make test` runs the pytest tests of the measurement code, then `signoff run` on every configuration in signoff/.

`make crossings` runs the shortest benches at the crossings of the specification's ranges, outside CI (see [doc/crossings.md](doc/crossings.md)), and `make blocks` runs the trim DAC and bias characterisation decks. CI runs `.ci/run`, which installs what it needs and calls `make test`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | SPICE subcircuits, one block a file |
| benches/ | ngspice decks and their post scripts, the trim sweep command, the crossings configuration |
| scoria/ | measurement code (coherent-FFT THD) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | datasheet, design review, design notes |
