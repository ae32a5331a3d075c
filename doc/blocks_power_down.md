# Power-down and fast start

The power-down blocks let the buffer turn off between a converter's bursts and come back within microseconds. With en low, scoria_enable pulls the reference diode's node iref to vss and the vbp diode's node vbp_diode to vdd, on the diode side of each bias filter, and scoria_fast_start closes a bypass across each filter resistor, so that both filters discharge and every current of the core stops. out is left floating. With en high, scoria_fast_start brings both lines back through their bypasses and then releases the filters, once it has sensed that both lines have arrived.

The bias filters (2 MOhm into 16.4 pF a line, about 33 us with the mirror gates) would otherwise take a few hundred microseconds to settle after the lines start from their rails. Through a closed bypass a line charges at its own current instead: vbn at the reference's 10 uA and vbp at the branch's 20 uA.

## Blocks

| Subcircuit | File | Contents |
| --- | --- | --- |
| scoria_enable | circuits/scoria_enable.spice | en buffer (two inverters), iref to vss and vbp_diode to vdd switches |
| scoria_fast_start | circuits/scoria_fast_start.spice | pre-charge of both lines, reference-present detection, release latch and timer, around scoria_start_sense |
| scoria_start_sense | circuits/scoria_start_sense.spice | the two bypasses, the vbp clamp, and one current comparator a line |

## Sequence after en rises

1. Pre-charge. A boost charges iref (and vbn through the closed bypass) until a detector of the diode's own kind and length reads about 3% of the diode's current density, and a second boost pulls vbp_diode (and vbp) down likewise. The stop levels therefore track the diodes over the corners and sit below each line's level: on the schematic at tt, 0.12 V below the vbn diode and 60 mV of V_SG short of the vbp diode. With en high and no reference the lines wait there.
2. Reference present. The vbn detector's node then sits at the boost inverter's threshold. A reference that lifts the diode above the stop level pulls that node to vss, and an inverter skewed low reads that as present. Until then both sense outputs are held at busy, the release latch is held open and the timer does not run.
3. Charge. The reference charges the rest of vbn, the branch the rest of vbp, each through its closed bypass.
4. Sense. Each line's charging current flows through its bypass, whose on-resistance turns it into a few millivolts between the diode side and the line side. Two sense devices at the diode's current density, one gated from each side, feed a current comparator whose mirror ratio (17/16 for vbn, 12.5/12 for vbp) sets the trip near 3% of the line's current. The line side feeds the mirror input, so a mirror that is still charging reads busy, not ready.
5. Release. When both senses read ready with the reference present, a weak set stack charges the release latch's capacitor, and about 0.5 us later both bypasses open together. The lines' tails settle further in that time, and the output stage is at its operating point before either filter is left alone. The senses, loads and boosts are then cut, and the sense outputs are parked at the level that they hold at release, so that the fast start draws nothing afterwards.
6. Timer. A copy of the vbp diode's current charges an NMOS capacitor once the reference is present and releases both bypasses when it crosses vdd/2, about 3 to 4 us after the reference arrives, whatever the senses read.

A supply that rises with en high takes the same path, because every state node of the fast start powers up in its holding state (the release node and the timer on capacitors to vss, the detectors' nodes pulled up by their loads).

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| bypasses (vbn and vbp) | nfet_01v8, W = 0.6 um, L = 0.5 um | on-resistance about twice the diodes' 1/gm, which makes it the sense element without slowing the tails much, and an NMOS for vbp too, because vbp sits only a threshold above vss |
| vbn sense pair | nfet_01v8, 16/16 um | at the diode's current density, sized with its mirror for a trip spread of about 0.5% of iref (sigma) |
| vbn comparator mirror | pfet_01v8, 16/12 and 17/12 um | sets the trip near 3% |
| vbp sense pair | pfet_01v8, 12/12 um | as the vbn pair |
| vbp comparator mirror | nfet_01v8, 12/12 and 12.5/12 um | sets the trip near 3% |
| detectors | nfet_01v8 20/1 um, pfet_01v8 13.4/1 um | the diodes' kind and length, so that the stop levels track them |
| loads | W = 0.42 um, L = 10 um | weak currents that need no reference; nfet_01v8 at L = 20 um stopped ngspice at ss_cold |
| boosts | pfet_01v8 1/0.5 um, nfet_01v8 0.42/0.5 um | tens of microamperes, so that the pre-charge takes well under a microsecond |
| vbp clamp | nfet_01v8_lvt 2/0.5 um, diode-connected, with a switch | carries the pre-charge's slew while vbp is more than V_T from its diode |
| sense gate switches | nfet_01v8 0.42/0.15 um | keep the line-side gates' charge off vbn and vbp when the senses are cut |
| timer | pfet_01v8 0.42/12 um on vbp_diode, into an nfet_01v8 capacitor of 7/7 um | reaches vdd/2 about 3 to 4 us after the reference arrives |
| release delay | pfet_01v8 0.42/8 um last in the set stack, into an nfet_01v8 capacitor of 8/8 um | about 0.5 us from both senses ready to release |

## Checks

The senses are checked on their own schematic by signoff/scoria_blocks.toml, and the blocks in the whole extracted macro by signoff/scoria_buffer.toml, both in CI. The figures come from the clean-clone CI run of revision 078b90f.

| Check | Bench and view | Limit | Figure |
| --- | --- | --- | --- |
| vbn sense trip, 30 fixed mismatch seeds at tt (sense_trip_vbn) | sense_check, schematic | 1 to 5% of iref | 1.49 to 3.95% |
| vbp sense trip, the same seeds (sense_trip_vbp) | sense_check, schematic | 1 to 5% of the branch current | 1.93 to 4.09% |
| Supply current with en low and the reference off, tt (standby_current_typical) | standby, extracted macro | at most 1 uA | 0.0053 uA |
| The same at every corner (standby_current) | standby, extracted macro | at most 5 uA | 0.40 uA (ff_hot) |
| Wake-up with the reference 5 us after en (wakeup) | wakeup, extracted macro | at most 10 us | 7.2 to 8.8 us |
| Bias lines within 1 mV after the supply rises (bias_ready) | settle, extracted macro | at most 10 us | 4.6 to 7.2 us |
| Planted fault: the en buffer's outputs swapped, in the schematic and the layout script | standby at tt, extracted macro | caught | 279 uA at tt |

Two runs lie outside CI. `make sense_stuck` holds both senses at busy on a patched copy, and the timer alone released the bypasses in time at every corner (design notes, "Fast start: both senses held at busy", revision 6aa1f12). `make crossings` runs the wake-up, standby and settle benches at five more crossings, where wake-up and standby meet their rows and power-up misses 10 us at three crossings on vbp (crossings document, revision 6aa1f12). That miss is listed in signoff/pending.

## Not covered

The sense's trip point is held over mismatch at tt only; at the corners its spread moves with the bypasses' on-resistance and the sense devices' gm/I, which the wake-up and settle benches cover by their own rows. A reference that ramps up slowly can trip the senses before its current is complete, and the rest of the line then settles through the filter; the wake-up row covers only a reference that rises in 20 ns, and slower ramps were not simulated. Substrate coupling and the sense devices' flicker were not simulated.
