* scoria fast-start bypasses and senses

.subckt scoria_start_sense iref vbn vbn_ready vbp_diode vbp vbp_busy hold release vdd vss

* vbn bypass across the filter resistor, closed while hold is high
* Its on-resistance is the sense element, across which the charging current
* of vbn drops. It is kept at about twice the diode's 1/gm, because a larger
* one slows the line's tail and a smaller one leaves too little to sense.
xbypass_n iref hold vbn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* vbn sense, the line side mirrored against the diode side
* The line side reads vbn through a switch that opens on release, so that
* cutting the sense off afterwards cannot couple its gate charge into the
* filtered line.
xgate_n sense_gate_n hold vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* 16/16 um at the diode's current density, sized with the mirror for a trip
* spread of about 0.5% of iref (sigma)
xsense_n_line mirror_n sense_gate_n tail_n vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=16.58 ps=16.58
xsense_n_diode vbn_ready iref tail_n vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=16.58 ps=16.58
xcut_n tail_n hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 17/16 sets the trip near 3% of iref; the line side feeds the mirror input,
* so a mirror still charging reads as busy, never as ready
xmirror_n_in mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=16.58 ps=16.58
xmirror_n_out vbn_ready mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=12 ad=4.93 as=4.93 pd=17.58 ps=17.58

* vbp bypass, closed while hold is high
* An NMOS, because vbp sits about |V_T| above vss and a PMOS gate on vss
* would leave it off near its level.
xbypass_p vbp_diode hold vbp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* vbp clamp, carries the pre-charge slew while vbp is more than V_T above the diode
xclamp_p clamp_p vbp vbp_diode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_p_cut vbp hold clamp_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp sense, as the vbn sense with the polarities swapped
xgate_p sense_gate_p hold vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsense_p_line mirror_p sense_gate_p tail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=12.58 ps=12.58
xsense_p_diode vbp_busy vbp_diode tail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=12.58 ps=12.58
xcut_p tail_p release vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58
xmirror_p_in mirror_p mirror_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=12.58 ps=12.58
xmirror_p_out vbp_busy mirror_p vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=12 ad=3.63 as=3.63 pd=13.08 ps=13.08

.ends scoria_start_sense
