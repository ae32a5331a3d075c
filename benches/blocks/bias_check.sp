* bias distribution check

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/scoria_bias.spice
.temp 27
.param vdd=1.8 p_quiescent=1.11
.param sink_drain=0.49 p_swing=0.17
.options sparse

* supplies, the bias on its own source
vbias vdd_bias 0 {vdd}
vdd vdd 0 {vdd}

* reference into iref, also the noise input
iref vdd_bias iref dc 10u ac 1

xbias iref vbp vbn vdd_bias 0 scoria_bias

* M_N2 replica, 50 sink units, drain at out (0.3 to 0.65 V over the swing)
vsink sink 0 dc {sink_drain}
xsink1 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink2 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink3 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink4 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink5 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink6 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink7 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink8 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink9 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink10 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink11 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink12 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink13 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink14 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink15 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink16 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink17 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink18 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink19 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink20 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink21 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink22 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink23 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink24 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink25 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink26 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink27 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink28 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink29 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink30 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink31 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink32 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink33 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink34 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink35 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink36 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink37 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink38 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink39 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink40 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink41 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink42 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink43 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink44 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink45 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink46 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink47 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink48 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink49 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsink50 sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* M_P2 replica, 25 source units of two elements, drain at p
vsource source 0 dc {p_quiescent}
vcrest crest_level 0 dc {p_quiescent+p_swing}
vtrough trough_level 0 dc {p_quiescent-p_swing}
xsource1 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource2 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource3 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource4 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource5 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource6 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource7 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource8 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource9 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource10 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource11 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource12 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource13 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource14 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource15 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource16 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource17 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource18 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource19 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource20 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource21 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource22 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource23 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource24 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource25 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource26 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource27 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource28 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource29 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource30 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource31 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource32 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource33 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource34 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource35 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource36 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource37 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource38 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource39 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource40 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource41 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource42 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource43 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource44 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource45 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource46 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource47 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource48 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource49 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsource50 source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* replica currents as voltages for the noise analysis
hsink sink_noise 0 vsink 1
hsource source_noise 0 vsource 1

.control
set num_threads=1
let crest_v = 0
let trough_v = 0

* operating point at the quiescent drains
op
let crest_v = v(crest_level)
let trough_v = v(trough_level)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbp_gate_drive_v = v(vdd_bias) - v(vbp)
let sink_ua = -i(vsink) * 1e6
let source_ua = i(vsource) * 1e6
let sink_error_pct = 100 * abs(sink_ua - 500) / 500
let source_error_pct = 100 * abs(source_ua - 200) / 200
let bias_supply_ua = -i(vbias) * 1e6
let bias_pin_ua = bias_supply_ua - 10
let filter_drop_vbn_uv = abs(v(iref) - v(vbn)) * 1e6
let filter_drop_vbp_uv = abs(v(xbias.vbp_diode) - v(vbp)) * 1e6
let sink_vdsat = @m.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = v(sink) - sink_vdsat
let source_vdsat = @m.xsource1.msky130_fd_pr__pfet_01v8[vdsat]
let source_margin = v(vdd) - v(source) - source_vdsat
print vbn_v vbp_v vbp_gate_drive_v sink_ua source_ua sink_error_pct source_error_pct
print bias_supply_ua bias_pin_ua filter_drop_vbn_uv filter_drop_vbp_uv
print sink_vdsat sink_margin source_vdsat source_margin

* filter corners from the small-signal ratio across each filter
ac dec 40 10 1e6
let vbn_filter = mag(v(vbn) / v(iref))
let vbp_filter = mag(v(vbp) / v(xbias.vbp_diode))
meas ac vbn_corner_hz when vbn_filter = 0.70711
meas ac vbp_corner_hz when vbp_filter = 0.70711

* current noise of the M_N2 replica, 1 kHz to 20 MHz
noise v(sink_noise) iref dec 20 1e3 20e6 1
print all > sink_noise.txt
let sink_noise_na = onoise_total * 1e9
print sink_noise_na

* current noise of the M_P2 replica, 1 kHz to 20 MHz
noise v(source_noise) iref dec 20 1e3 20e6 1
print all > source_noise.txt
let source_noise_na = onoise_total * 1e9
print source_noise_na

* Move the drains with alter, never with alterparam and reset, because a
* reset draws new mismatch in a mismatch section of the library.

* replica currents at the crest (p high, out 0.65 V)
alter vsource dc = $&crest_v
alter vsink dc = 0.65
op
let source_at_crest_ua = i(vsource) * 1e6
let sink_at_0v65_ua = -i(vsink) * 1e6
let crest_source_margin = v(vdd) - v(source) - @m.xsource1.msky130_fd_pr__pfet_01v8[vdsat]
print source_at_crest_ua sink_at_0v65_ua crest_source_margin

* replica currents at the trough (p low, out 0.3 V)
alter vsource dc = $&trough_v
alter vsink dc = 0.3
op
let source_at_trough_ua = i(vsource) * 1e6
let sink_at_0v30_ua = -i(vsink) * 1e6
let trough_sink_margin = v(sink) - @m.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
print source_at_trough_ua sink_at_0v30_ua trough_sink_margin
.endc

.end
