* scoria fast start

.include scoria_start_sense.spice

.subckt scoria_fast_start iref vbn vbp_diode vbp en_n en_buf vdd vss

xsense iref vbn vbn_ready vbp_diode vbp vbp_busy hold release vdd vss scoria_start_sense

* weak loads, on with en high until release
xload_on load_on en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xload_cut load release load_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xload_n_on load_n_on en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xload_n_cut load_n hold load_n_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* vbn pre-charge, a boost into iref until the diode runs near 3% of its current
* The detector is the diode's own device kind and length, so that the stop
* level tracks the diode over the corners and stays about 0.12 V below it.
* L = 10 um loads; the NMOS at L = 20 um stopped ngspice at ss_cold.
xshort_n_load vbn_short vss load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xshort_n_sense vbn_short iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xshort_n_reset vbn_short en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_n_b_n vbn_short_b vbn_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xshort_n_b_p vbn_short_b vbn_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_n_on boost_n en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_n iref vbn_short_b boost_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference present once iref lifts the diode above the pre-charge level
* The inverter is skewed low, so that it reads the detector's regulated level
* (near the boost inverter's threshold) as absent.
xpresent_n present vbn_short vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpresent_p present vbn_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
xabsent_n vbn_absent present vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xabsent_p vbn_absent present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp pre-charge, a boost out of vbp_diode until the diode runs near 3% of its current
xreach_p_load vbp_reached vdd load_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xreach_p_sense vbp_reached vbp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=1 ad=3.89 as=3.89 pd=14.18 ps=14.18
xreach_p_reset vbp_reached en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_p_n vbp_short vbp_reached vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xshort_p_p vbp_short vbp_reached vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_p vbp_diode vbp_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* sense outputs held at busy with the reference absent
xready_n_reset vbn_ready vbn_absent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbusy_p_reset vbp_busy present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense outputs parked at ready once released
* The cut senses would leave them floating into the inverters' thresholds.
* They are parked at the level that they already hold at release, so that
* the sense devices stay saturated and move no gate charge into the lines.
xready_n_park vbn_ready hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbusy_p_park vbp_busy release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* sense outputs to full swing
xready_n_b_n vbn_ready_b vbn_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready_n_b_p vbn_ready_b vbn_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_p_n vbp_ready vbp_busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready_p_p vbp_ready vbp_busy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_p_b_n vbp_ready_b vbp_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready_p_b_p vbp_ready_b vbp_ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release latch, set when both lines are ready with the reference present, or by the timer
* The last device of the set stack is long and the latch node carries a
* MOS capacitor, so that release follows the senses by about 0.5 us and the
* tails settle further with the bypasses still closed.
xrelease_set1 set_1 vbp_ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_set2 set_2 vbn_ready_b set_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_set3 release vbn_absent set_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrelease_time release timeout_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_keep release hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrelease_absent release vbn_absent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrelease_reset release en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrelease_cap vss release vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_n hold release vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p hold release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer, the latest release, charged by a copy of the vbp diode's current once the reference is present
* W/L = 0.035 of a pdiode element, into about 0.4 pF, reaches vdd/2 in
* about 3 us at tt.
xtimer_reset timer en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtimer_on timer_on vbn_absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtimer_source timer vbp_diode timer_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtimer_cap vss timer vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtimeout_b_n timeout_b timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtimeout_b_p timeout_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends scoria_fast_start
