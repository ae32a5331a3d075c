scoria fast-start sense trip points

.include ../../circuits/scoria_core.spice
.include ../../circuits/scoria_bias.spice

* bias block and the vbp diode, fed from the reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u
xbias iref vbp_diode vbp vbn vcas vdd 0 scoria_bias
xvbp_diode vbp_diode vdd scoria_vbp_diode

* sense block with its bypasses held closed and its senses on
xsense iref vbn vbn_ready vbp_diode vbp vbp_busy vdd 0 vdd 0 scoria_start_sense

* A DC current drawn out of vbn, or fed into vbp, flows through the closed
* bypass as a line's charging current would.
ix_n vbn 0 dc 0
ix_p vdd vbp dc 0

.control
set num_threads=1

* Declare every vector before the first analysis, so that it stays in the
* const plot when the sweeps make plots of their own.
let half_vdd = 0
let line_n = 10u
let line_p = 0
let trip_n = -1
let trip_p = -1
let trip_vbn_pct = 0
let trip_vbp_pct = 0

* line currents at the operating point
op
let half_vdd = v(vdd) / 2
let line_p = @m.xbias.xbranch1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xbranch2.msky130_fd_pr__nfet_01v8[id]
let line_p_ua = line_p * 1e6
echo "line_p_ua = $&line_p_ua"

* vbn: the sense output falls through vdd/2 as the charging current rises
dc ix_n 0 1u 2n
meas dc trip_n when v(vbn_ready)=$&half_vdd fall=1
let trip_vbn_pct = 100 * trip_n / line_n
echo "trip_vbn_pct = $&trip_vbn_pct"

* vbp: the busy output rises through vdd/2
dc ix_p 0 2u 4n
meas dc trip_p when v(vbp_busy)=$&half_vdd rise=1
let trip_vbp_pct = 100 * trip_p / line_p
echo "trip_vbp_pct = $&trip_vbp_pct"
quit
.endc

.end
