# Crossings of the specification's ranges

The sign-off corners (tt, ss_cold, ss_hot, ff_hot) do not cover every crossing that the specification's ranges allow. The shortest benches were therefore run once, outside CI, at five more crossings with `make crossings`, which calls `signoff sim` on benches/crossings/scoria_crossings.toml once for each bench, with all five crossings, and keeps each bench's logs in build/crossings/.

Note that the kit's combined library names its skewed sections the other way round from its header for these devices: the section fs gives slow N and fast P, and sf gives fast N and slow P.

| Crossing | Process section | vdd | Temperature | R and C |
| --- | --- | --- | --- | --- |
| ss_cold_rc_low | ss | 1.7 V | -20 C | low |
| ff_hot_low_supply | ff | 1.7 V | 85 C | low |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high |
| slow_n_fast_p | fs | 1.7 V | 85 C | high |
| fast_n_slow_p | sf | 1.7 V | -20 C | low |

## Results

All figures below come from `make crossings` on the extracted macro at revision 5788355, at nominal code 8 for tran, at the best code of the sweep for trim, and at codes 0, 8 and 15 for op. The least margin is the smallest V_DS - V_Dsat of M_P1, M_P2, M_N1, M_N2 and the DAC's unit sources, and the switch margin that of the DAC's conducting cascode switches.

| Crossing | THD, code 8 | THD, best code | Best code | THD on out, best code | Reach of out | 2 MHz / 20 MHz against 10 MHz | THD at 50 MHz | Least margin | Switch margin | Bandwidth |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_rc_low | -54.6 dB | -59.3 dB | 0 | -64.2 dB | 40 mV | 4.6 / 4.8 dB | -47.0 dB | 0.104 V (DAC unit, crest, code 15) | -0.105 V | 344 MHz |
| ff_hot_low_supply | -56.3 dB | -58.4 dB | 15 | -58.4 dB | 53 mV | 0.1 / 0.2 dB | -57.5 dB | 0.092 V (M_N2, trough, code 0) | 0.051 V | 316 MHz |
| ff_hot_rc_high | -57.5 dB | -59.0 dB | 15 | -58.8 dB | 52 mV | 0.4 / 1.3 dB | -63.7 dB | 0.116 V (M_N2, trough, code 0) | 0.214 V | 317 MHz |
| slow_n_fast_p | -44.7 dB | -48.1 dB | 15 | -48.0 dB | 54 mV | 0.1 / 0.1 dB | -47.4 dB | 0.007 V (M_N2, trough, code 0) | 0.083 V | 298 MHz |
| fast_n_slow_p | -51.6 dB | -56.3 dB | 0 | -59.2 dB | 39 mV | 2.7 / 3.9 dB | -45.3 dB | 0.080 V (DAC unit, crest, code 15) | -0.138 V | 344 MHz |

## Misses

Slow N with fast P, hot and at 1.7 V, is the crossing where a block stops working as intended. Both level shifts pull out down there, so out reaches 0.10 V at the trough at code 0 and M_N2 keeps only 7 mV of V_DS above V_Dsat (35 mV at code 8). THD at the nominal code is -44.7 dB, above the specification's -48 dB, and the trim recovers it: code 15 raises out by 54 mV and gives -48.1 dB, which meets the limit after trim by 0.1 dB. This holds with high-resistance, high-capacitance passives at the best code of the sweep and without mismatch. With typical or low passives, at the next code down (which the start-up search sometimes returns there), or with mismatch, THD misses -48 dB there. With the 40 pF filters of the bias before the macro the same code gave -49.7 dB. The smaller vbn filter lets more of out reach M_N2's gate, and the in-phase HD2 grew with it, as the datasheet's filter study shows at ff_hot. Three attempts to raise the trough are recorded in the design notes. Each one takes the room from the crest at ss_cold and at fast N with slow P, because the PMOS level shift's spread over the corners, the swing and the two current sources fill the 1.7 V supply. This crossing is held in CI by signoff/scoria_crossing.toml on the extracted macro (6.5 mV at the trough at code 0, -48.09 dB after trim), whose headroom row is listed in signoff/pending.

Two more crossings miss the 0.1 V rule at one end of the code range, though THD after trim meets the specification at both. Fast and hot at 1.7 V leaves M_N2 0.092 V at the trough at code 0, the code that is furthest from its best code (15). Fast N with slow P, cold, leaves the DAC's unit sources 0.080 V at the crest at code 15, the code furthest from its best code (0), and there the conducting cascode switches are 0.138 V into triode. Both are listed in signoff/pending.

The 50 MHz stretch row (-45 dB) is met at every crossing, by 0.3 dB at fast_n_slow_p (-45.3 dB). It gates nothing.

## Power-down and wake-up

The power-down benches at the same five crossings come from the crossings configuration's wakeup, standby and settle benches on the extracted macro at revision 6aa1f12 (`signoff sim benches/crossings/scoria_crossings.toml wakeup standby settle` with the five crossings, outside CI), which draws the power-down switches and the fast start as signed off. Wake-up is en rising to THD within 1 dB of its settled value at code 8 with the reference 5 us after en (limit 10 us), release the time after en at which the fast start opens both bypasses, standby the current into vdd with en low and the reference off, worst of the input levels and the tone (limits 1 uA at tt and 5 uA at every corner), waiting the current with en high and no reference, and power-up the settle bench's time for the slowest of vbp, vbn and vcas to stay within 1 mV after the supply rises (limit 10 us).

| Crossing | Wake-up | Release | Standby | Waiting | Power-up (vbp / vbn / vcas) |
| --- | --- | --- | --- | --- | --- |
| ss_cold_rc_low | 7.2 us | 7.47 us | 0.0032 uA | 250 uA | 14.5 us (14.5 / 3.2 / 4.4) |
| ff_hot_low_supply | 8.0 us | 7.81 us | 0.273 uA | 356 uA | 5.7 us (3.3 / 2.7 / 5.7) |
| ff_hot_rc_high | 8.0 us | 7.84 us | 0.401 uA | 497 uA | 6.0 us (4.1 / 2.6 / 6.0) |
| slow_n_fast_p | 8.0 us | 8.85 us | 0.156 uA | 345 uA | 59.3 us (59.3 / 4.8 / 7.1) |
| fast_n_slow_p | 6.4 us | 7.23 us | 0.0032 uA | 281 uA | 25.5 us (25.5 / 2.6 / 4.0) |

Wake-up and standby current meet their limits at every crossing. Power-up misses 10 us at three crossings, each on vbp. In a scratch run of the settle deck at slow_n_fast_p that saved vbp, vbp stood 2.7 mV above its final value 6 us after the supply began to rise and then moved only as fast as its filter lets it (2.5 mV at 10 us, 1.6 mV at 30 us, 0.7 mV at 60 us), so the fast start had released it that far from its final value. Why the sense reads that line as ready 2.7 mV early at this crossing was not analysed further. The miss is listed in signoff/pending. At every crossing THD is back within 1 dB by 8 us, because the THD window needs far less than the 1 mV of the power-up rule.
