# Crossings of the specification's ranges

The sign-off corners (tt, ss_cold, ss_hot, ff_hot) do not cover every crossing that the specification's ranges allow. The shortest benches were therefore run once, outside CI, at five more crossings with `make crossings`, which calls `signoff sim` on benches/crossings/scoria_crossings.toml. All figures below come from that run on the schematic, at nominal code 8 for tran and op, and at the best code of the sweep for trim.

Note that the kit's combined library names its skewed sections the other way round from its header for these devices: the section fs gives slow N and fast P, and sf gives fast N and slow P.

| Crossing | Process section | vdd | Temperature | R and C |
| --- | --- | --- | --- | --- |
| ss_cold_rc_low | ss | 1.7 V | -20 C | low |
| ff_hot_low_supply | ff | 1.7 V | 85 C | low |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high |
| slow_n_fast_p | fs | 1.7 V | 85 C | high |
| fast_n_slow_p | sf | 1.7 V | -20 C | low |

## Results

| Crossing | THD, code 8 | THD, best code | Best code | Reach of out | 2 MHz / 20 MHz against 10 MHz | THD at 50 MHz | Least margin | Bandwidth |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_rc_low | -54.5 dB | -57.3 dB | 0 | 36 mV | 5.3 / 5.0 dB | -44.6 dB | 0.18 V (DAC unit, crest) | 358 MHz |
| ff_hot_low_supply | -58.3 dB | -59.3 dB | 15 | 48 mV | 2.4 / 3.7 dB | -48.3 dB | 0.11 V (M_N2, trough) | 334 MHz |
| ff_hot_rc_high | -58.8 dB | -59.6 dB | 15 | 48 mV | 1.1 / 2.4 dB | -50.8 dB | 0.14 V (M_N2, trough) | 336 MHz |
| slow_n_fast_p | -46.8 dB | -50.2 dB | 15 | 49 mV | 0.0 / 0.1 dB | -49.1 dB | 0.026 V (M_N2, trough) | 319 MHz |
| fast_n_slow_p | -52.5 dB | -54.9 dB | 0 | 36 mV | 3.3 / 4.3 dB | -43.3 dB | 0.14 V (M_P2, crest) | 356 MHz |

## Misses

Slow N with fast P, hot and at 1.7 V, is the one crossing where a block stops working as intended. Both level shifts pull out down there, so out reaches 0.147 V at the trough and M_N2 keeps only 26 mV of V_DS above V_Dsat. THD at the nominal code is then -46.8 dB, above the specification's -48 dB. The trim recovers it: code 15 raises out by about 49 mV and gives -50.2 dB, which meets the limit after trim. The 0.1 V headroom rule is still missed there. It cannot be mended by moving the operating point, because ss_cold at the crest and fast N with slow P at the crest leave only 0.08 V and 0.04 V to spare at the top. The case is listed in signoff/pending.

The 50 MHz stretch row (-45 dB) is missed at ss_cold_rc_low (-44.6 dB) and fast_n_slow_p (-43.3 dB), as it is at ss_cold. It gates nothing.
