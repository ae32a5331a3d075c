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

{{CHECKS}}

## Not covered

The sense's trip point is held over mismatch at tt only; at the corners its spread moves with the bypasses' on-resistance and the sense devices' gm/I, which the wake-up and settle benches cover by their own rows. A reference that ramps up slowly can trip the senses before its current is complete, and the rest of the line then settles through the filter; the datasheet gives the slowest ramp that the wake-up row covers. Substrate coupling and the sense devices' flicker were not simulated.
