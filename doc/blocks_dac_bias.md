# Trim DAC and bias distribution

The bias distribution takes the 10 uA reference at iref into one NMOS diode. That diode drives vbn for the NMOS follower's sink through an RC filter, and it drives a two-unit NMOS branch that pulls 20 uA out of a five-element PMOS diode, whose gate is filtered in the same way onto vbp. The trim DAC hangs 15 PMOS source units on vbp in binary groups of 1, 2, 4 and 8, and steers each group either into p or into vss, so that the supply current does not depend on the code.

Every mirror device is a copy of one of two unit instances, and every ratio is a count of those instances. A different length or finger width would not track the L = 1 um units over the corners, so you must build M_P2 and M_N2 from exactly these instances.

## Unit devices

| Unit | Device | Instance | Current | Where |
| --- | --- | --- | --- | --- |
| PMOS element | sky130_fd_pr__pfet_01v8 | W = 4 um, L = 1 um, nf = 1 | 4 uA | M_P2 (50), DAC (30), bias PMOS diode (5) |
| NMOS sink unit | sky130_fd_pr__nfet_01v8 | W = 8 um, L = 1 um, nf = 1 | 10 uA | M_N2 (50), bias diode (1), vbp branch (2) |

The 8 uA PMOS source unit is two PMOS elements. The elements are half width because the 8 to 10 ratio between the PMOS and NMOS units cannot be made from whole 8 uA instances inside the 30 uA bias budget. With 4 uA elements, two NMOS units (20 uA) feed five elements. Note that the kit's models do not treat one W = 8 um, nf = 2 instance as two W = 4 um instances: at L = 1 um and equal gate drive it carries about 92 % of their current, and a single W = 8 um finger about 85 % (tt, ss and ff alike). M_P2 is therefore 50 separate W = 4 um instances, not 25 instances of W = 8 um.

At the slow cold crest (p = 1.39 V, vdd = 1.7 V) a PMOS element has V_Dsat = 0.15 V and keeps 0.14 V of margin behind its steering switch, so the unit size did not have to change. The sink unit has V_Dsat = 0.12 V at 85 C, inside the 0.13 V limit.

## Ports

| Subcircuit | Port | Function |
| --- | --- | --- |
| scoria_bias | iref | 10 uA reference in, also the diode's gate |
| | vbp | filtered PMOS gate line, 8 uA a PMOS unit (4 uA an element) |
| | vbn | filtered NMOS gate line, 10 uA a sink unit |
| | vdd, vss | supplies |
| scoria_trim_dac | p | output of the steered groups (the PMOS follower's output) |
| | vbp | gate line from scoria_bias |
| | trim3 to trim0 | CMOS code, trim3 is the MSB, high steers a group into p |
| | vdd, vss | supplies |

## Bias filters

Each line has its own filter. The resistor is 20 strips of sky130_fd_pr__res_high_po_0p35 at L = 100 um in series, 2.01 MOhm at tt. The capacitor is 22 sky130_fd_pr__cap_mim_m3_1 squares of 30 um (1.82 pF each, 40.0 pF at tt, 19800 um2 drawn for each line). The vbn capacitor has its bottom plate on vss and the vbp capacitor has its bottom plate on vdd, so each holds the gate-source voltage of its own mirror. The time constant is about 80 us, so you should allow about 0.4 ms for the lines to settle after power-up. The resistors carry no DC current, and bias_check shows less than 1 nV of DC drop across each one at every corner.

res_xhigh_po was not used, because ngspice loses its temperature coefficient. The res_high_po strips do make thermal noise in ngspice, and they appear as contributors in every noise run below.

## Running the checks

You run both block checks with `python3 benches/blocks/run_blocks.py` from the project root. The script copies dac_check.sp and bias_check.sp into a new run folder under /tmp, sets the process section, supply, temperature and p levels of each corner, runs ngspice with one thread and two runs at a time, and exits non-zero if a run fails, a figure is missing or not finite, or a limit in the table below is broken. With `--rescap` it uses the kit's high resistor and capacitor parameters at ss_cold and ss_hot and the low ones at ff_hot. With `--mismatch N` it also runs both decks at tt in the kit's mismatch section with seeds 1 to N. A seed is set with `.options seed` in the deck, because `set rndseed` in .spiceinit does not fix the kit's agauss draws. Codes and drain levels are changed with `alter`, because `alterparam` with `reset` draws new mismatch.

| Check | Limit |
| --- | --- |
| DAC steps | positive at the crest and the trough (monotonic) |
| DAC LSB at the crest | 8 uA within 10 % |
| DAC full scale at the crest | 120 uA within 10 % |
| DAC supply current over the codes | spread below 1 LSB |
| DAC source margin at the crest (V_SD - V_Dsat) | at least 0.1 V |
| M_P2 and M_N2 replicas, quiescent, crest and trough | 200 uA and 500 uA within 10 % |
| Bias current besides iref | at most 30 uA |
| Filter corners | below 20 kHz |
| Filter resistor noise | present in the contributors of both lines |

The corners are those of the sign-off set. The p levels are the crest that each deck holds and the quiescent point 0.17 V below it.

| Corner | Process | vdd | Temperature | p at the crest | p quiescent | Resistors and capacitors with `--rescap` |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 V | 27 C | 1.28 V | 1.11 V | typical |
| ss_cold | ss | 1.7 V | -20 C | 1.39 V | 1.22 V | high |
| ss_hot | ss | 1.7 V | 85 C | 1.28 V | 1.11 V | high |
| ff_hot | ff | 1.9 V | 85 C | 1.16 V | 0.99 V | low |

## Trim DAC results

From dac_check.sp with the kit's process sections. The DAC is driven from a bench PMOS diode of five elements at 20 uA, so these figures exclude the bias's own error. p is held by a bench source at the crest and 0.34 V lower at the trough, and each trim pin is a DC level through 1 kOhm.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| LSB at the crest (uA) | 7.823 | 7.680 | 7.783 | 7.918 |
| LSB at the trough (uA) | 7.917 | 7.837 | 7.907 | 7.991 |
| Full scale at the crest (uA) | 117.35 | 115.21 | 116.74 | 118.78 |
| Full scale at the trough (uA) | 118.76 | 117.55 | 118.60 | 119.87 |
| Smallest step at the crest (uA) | 7.823 | 7.679 | 7.781 | 7.918 |
| Largest DNL (LSB) | 0.0003 | 0.0005 | 0.0004 | 0.0002 |
| Current into p at code 0 (pA) | 2.1 | 1.2 | 1.8 | 3.1 |
| Supply current, mean over codes (uA) | 118.30 | 116.64 | 117.95 | 119.91 |
| Supply spread over codes, crest (uA) | 1.89 | 2.87 | 2.42 | 1.61 |
| Supply spread over codes, trough (uA) | 0.49 | 0.53 | 0.56 | 0.51 |
| Smallest source margin at the crest (V) | 0.336 | 0.141 | 0.216 | 0.540 |
| Source V_Dsat (V) | 0.165 | 0.152 | 0.185 | 0.181 |
| Largest steering switch drop at the crest (mV) | 18.6 | 17.4 | 19.4 | 18.7 |
| Source margin while dumped (V) | 0.751 | 0.525 | 0.649 | 1.013 |

The LSB sits 1 to 4 % below 8 uA because the sources see less V_SD at p than the diode does, and the same holds for M_P2. The supply spread comes from the same output conductance: a dumped group's drain sits at the dump switch's V_SG (0.7 to 1.0 V), not at p. The steering switches are in triode by design (V_Dsat of 0.36 to 0.43 V against a drop under 20 mV), so their margin is given as the drop, which is already included in the source margin.

Over 10 mismatch seeds at tt (`--mismatch 10`) the LSB ranged from 7.57 to 7.96 uA, the largest DNL was 0.12 LSB, the largest INL 0.07 LSB, and the smallest step 6.67 uA, so every sample was monotonic.

## Bias results

From bias_check.sp. The deck loads vbn with a 50-unit M_N2 replica whose drain is held at 0.49 V, and vbp with a 50-element M_P2 replica whose drain is held at p quiescent. The crest and trough rows move p by 0.17 V and out to 0.65 V and 0.30 V. Noise is the current noise of each replica integrated from 1 kHz to 20 MHz (`.options sparse`, because KLU breaks `.noise` in this ngspice). The filter corner is read from an AC run of the ratio across each filter.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| vbn (V) | 0.6663 | 0.7069 | 0.6554 | 0.6223 |
| vbp (V) | 0.6475 | 0.4713 | 0.6140 | 0.8409 |
| M_N2 replica at 0.49 V (uA) | 491.5 | 488.8 | 492.6 | 493.9 |
| M_N2 replica at 0.30 V and 0.65 V (uA) | 479.6, 499.3 | 476.6, 497.2 | 481.2, 499.8 | 482.3, 501.2 |
| M_N2 margin at 0.30 V (V) | 0.198 | 0.211 | 0.180 | 0.181 |
| M_P2 replica at p quiescent (uA) | 196.9 | 190.3 | 196.1 | 202.7 |
| M_P2 replica at the crest and the trough (uA) | 195.4, 198.1 | 187.7, 191.8 | 194.2, 197.4 | 201.6, 203.7 |
| M_P2 margin at the crest (V) | 0.355 | 0.160 | 0.236 | 0.557 |
| Bias supply current with iref (uA) | 29.97 | 29.51 | 29.93 | 30.36 |
| Bias supply current besides iref (uA) | 19.97 | 19.51 | 19.93 | 20.36 |
| vbn filter corner (Hz) | 1875 | 1978 | 1877 | 1755 |
| vbp filter corner (Hz) | 1930 | 2036 | 1932 | 1806 |
| M_N2 replica noise (nA rms) | 134.3 | 138.1 | 131.2 | 130.6 |
| M_P2 replica noise (nA rms) | 48.5 | 49.5 | 46.4 | 47.2 |

The worst current error is the M_P2 replica at ss_cold, 4.9 % low at p quiescent and 6.2 % low at the crest. The M_N2 replica is at most 2.2 % low at 0.49 V and 4.7 % low at 0.30 V.

With `--rescap` the operating points do not change, and only the filters and the noise move.

| Figure with `--rescap` | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| vbn filter corner (Hz) | 1875 | 1557 | 1478 | 2312 |
| vbp filter corner (Hz) | 1930 | 1598 | 1516 | 2388 |
| M_N2 replica noise (nA rms) | 134.3 | 129.4 | 123.9 | 139.5 |
| M_P2 replica noise (nA rms) | 48.5 | 45.2 | 42.8 | 51.7 |

The largest contributors, integrated from 1 kHz to 20 MHz with the kit's process sections, are listed below in nA rms. The replica rows are the followers' own current sources. The rest is what the bias adds, so the bias's share of the M_N2 noise is about 98 nA at tt and that of the M_P2 noise about 40 nA. The diode rows are flicker noise that leaks below the 2 kHz filter corner.

| Replica | Contributor | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| M_N2 | M_N2 replica (50 units) | 91.9 | 90.7 | 92.8 | 93.3 |
| M_N2 | bias NMOS diode | 72.8 | 80.3 | 67.0 | 65.3 |
| M_N2 | vbn filter resistor (20 strips) | 65.6 | 66.4 | 64.1 | 63.9 |
| M_P2 | bias NMOS diode | 29.2 | 31.3 | 26.7 | 26.8 |
| M_P2 | M_P2 replica (50 elements) | 27.1 | 25.6 | 27.8 | 28.5 |
| M_P2 | vbp branch (2 units) | 20.8 | 22.0 | 19.0 | 19.2 |
| M_P2 | vbp filter resistor (20 strips) | 17.4 | 17.3 | 16.9 | 17.4 |
| M_P2 | bias PMOS diode (5 elements) | 5.5 | 5.8 | 5.2 | 5.2 |

Over the 10 mismatch seeds at tt the M_N2 replica ranged from 473.0 to 502.5 uA and the M_P2 replica from 188.0 to 199.6 uA. The single NMOS diode sets most of that spread.

## Not covered

These decks characterise each block alone. The skewed crossings (sf, fs), ff at 1.7 V, the extracted layout and the settling after a code change were not run with them. The noise figures are replica currents, and turning them into output noise needs the followers' output resistances, which belong to the buffer's own noise bench.
