scoria bias check

.include ../../circuits/scoria_core.spice
.include ../../circuits/scoria_enable.spice

* KLU gives wrong results in .noise in this ngspice, so use Sparse 1.3
.options sparse

* supplies, the bias on its own source so that its current can be read
vbias vdd_bias 0 {vdd}
vref vdd_ref 0 {vdd}
vload vdd_load 0 {vdd}
vcore vdd_core 0 {vdd}

* bias block under test, the reference is also the AC and noise input
iref vdd_ref iref dc 10u ac 1
xbias iref vbp_diode vbp vbn vcas vdd_bias 0 scoria_bias
xvbp_diode vbp_diode vdd_bias scoria_vbp_diode

* power-down switches and fast-start bypasses in place and off, en high and
* released, so that their leakage reaches the lines as in the macro
xenable vdd_bias en_n en_buf iref vbp_diode vdd_bias 0 scoria_enable
xsense iref vbn vbn_ready vbp_diode vbp vbp_busy 0 vdd_bias vdd_bias 0 scoria_start_sense

* M_P2 as drawn in the PMOS follower, with M_P1 cut off by its gate on vdd
vsource_gate source_gate 0 {vdd}
vsource source 0 dc 1
xsource source_gate source vbp vdd_load 0 scoria_psf

* M_N2 as drawn in the NMOS follower, with M_N1 cut off by its gate on vss
vsink_gate sink_gate 0 dc 0
vsink sink 0 dc 0.5
xsink sink_gate sink vbn vdd_load 0 scoria_nsf

* replica currents as voltages for the noise analysis
hsource source_noise 0 vsource 1
hsink sink_noise 0 vsink 1

* A whole core finds the range of p and out at this corner. It has its own
* bias block, so that its gates do not load the lines under test in the AC
* and noise runs. Its input is held at the crest and the trough of the
* 0.25 V +- 0.2 V input.
iref_range vdd_core range_iref dc 10u
xrange_bias range_iref range_vbp_diode range_vbp range_vbn range_vcas vdd_core 0 scoria_bias
vrange_in range_in 0 dc 0.45
vrange_code range_code 0 dc 0
xrange range_in range_out range_vbp range_vbp_diode range_vbn range_vcas range_code range_code range_code range_code vdd_core 0 scoria_core

.control
set num_threads=1

* Declare every vector before the first analysis, so that it stays in the
* const plot and is not lost when the next op makes a plot of its own.
let supply = 0
let p_crest = 0
let p_trough = 0
let out_crest = 0
let out_trough = 0
let p_v = 0
let out_v = 0
let source_ua = 0
let sink_ua = 0
let source_error = 0
let sink_error = 0
let source_error_pct = 0
let sink_error_pct = 0
let vbn_v = 0
let vbp_v = 0
let vcas_v = 0
let bias_supply_ua = 0
let noise_sum = 0
let noise_total = 0
let noise_part = 0

* read the bias lines and the supply current besides iref
op
let supply = v(vdd_bias)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcas_v = v(vcas)
let bias_supply_ua = -i(vbias) * 1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcas_v = $&vcas_v"
echo "bias_supply_ua = $&bias_supply_ua"

* find the crest of p and out at code 15, where the most current lifts p
alter vrange_code dc = $&supply
op
let p_crest = v(xrange.p)
let out_crest = v(range_out)

* find the trough at code 0
alter vrange_in dc = 0.05
alter vrange_code dc = 0
op
let p_trough = v(xrange.p)
let out_trough = v(range_out)
echo "p_crest_v = $&p_crest"
echo "p_trough_v = $&p_trough"
echo "out_crest_v = $&out_crest"
echo "out_trough_v = $&out_trough"

* hold the drains at five levels from the trough to the crest
foreach level 1 2 3 4 5
  let p_v = p_trough + (p_crest - p_trough) * ($level - 1) / 4
  let out_v = out_trough + (out_crest - out_trough) * ($level - 1) / 4
  alter vsource dc = $&p_v
  alter vsink dc = $&out_v
  op
  let source_ua = i(vsource) * 1e6
  let sink_ua = -i(vsink) * 1e6
  echo "level{$level}_p_v = $&p_v"
  echo "level{$level}_source_ua = $&source_ua"
  echo "level{$level}_out_v = $&out_v"
  echo "level{$level}_sink_ua = $&sink_ua"

  * keep the largest error against 160 uA and 500 uA
  let source_error = 100 * abs(source_ua / 160 - 1)
  let sink_error = 100 * abs(sink_ua / 500 - 1)
  if source_error > source_error_pct
    let source_error_pct = source_error
  end
  if sink_error > sink_error_pct
    let sink_error_pct = sink_error
  end
end
echo "source_error_pct = $&source_error_pct"
echo "sink_error_pct = $&sink_error_pct"

* filter corners from the AC ratio across each filter
ac dec 40 10 1e6
let vbn_filter = mag(v(vbn) / v(iref))
let vbp_filter = mag(v(vbp) / v(vbp_diode))
meas ac vbn_corner_hz when vbn_filter = 0.70711
meas ac vbp_corner_hz when vbp_filter = 0.70711

* Hold the drains at the middle level for the noise runs, between the
* crest and the trough at every corner.
let p_v = (p_trough + p_crest) / 2
let out_v = (out_trough + out_crest) / 2
alter vsource dc = $&p_v
alter vsink dc = $&out_v

* integrate the M_N2 current noise from 1 kHz to 20 MHz
noise v(sink_noise) iref dec 20 1e3 20e6 1
let noise_total = onoise_total
let sink_noise_na = noise_total * 1e9
let sink_noise_m_n2_na = onoise_total.m.xsink.xmn2.msky130_fd_pr__nfet_01v8 * 1e9
let sink_noise_diode_na = onoise_total.m.xbias.xdiode.msky130_fd_pr__nfet_01v8 * 1e9
let noise_sum = 0
foreach strip 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let noise_sum = noise_sum + onoise_total_r.xbias.xrn{$strip}.x0.rbody^2 + onoise_total_r.xbias.xrn{$strip}.x0.rhead^2
end
let sink_noise_filter_na = sqrt(noise_sum) * 1e9
let noise_part = (sink_noise_m_n2_na^2 + sink_noise_diode_na^2 + sink_noise_filter_na^2) / 1e18
let sink_noise_rest_na = sqrt(abs(noise_total^2 - noise_part)) * 1e9
echo "sink_noise_na = $&sink_noise_na"
echo "sink_noise_m_n2_na = $&sink_noise_m_n2_na"
echo "sink_noise_diode_na = $&sink_noise_diode_na"
echo "sink_noise_filter_na = $&sink_noise_filter_na"
echo "sink_noise_rest_na = $&sink_noise_rest_na"

* integrate the M_P2 current noise from 1 kHz to 20 MHz
noise v(source_noise) iref dec 20 1e3 20e6 1
let noise_total = onoise_total
let source_noise_na = noise_total * 1e9
let noise_sum = 0
foreach element 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let noise_sum = noise_sum + onoise_total.m.xsource.xmp2_{$element}.msky130_fd_pr__pfet_01v8^2
end
let source_noise_m_p2_na = sqrt(noise_sum) * 1e9
let source_noise_diode_na = onoise_total.m.xbias.xdiode.msky130_fd_pr__nfet_01v8 * 1e9
let noise_sum = onoise_total.m.xbias.xbranch1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xbranch2.msky130_fd_pr__nfet_01v8^2
let source_noise_branch_na = sqrt(noise_sum) * 1e9
let noise_sum = 0
foreach element 1 2 3 4 5
  let noise_sum = noise_sum + onoise_total.m.xvbp_diode.xpdiode{$element}.msky130_fd_pr__pfet_01v8^2
end
let source_noise_pdiode_na = sqrt(noise_sum) * 1e9
let noise_sum = 0
foreach strip 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let noise_sum = noise_sum + onoise_total_r.xbias.xrp{$strip}.x0.rbody^2 + onoise_total_r.xbias.xrp{$strip}.x0.rhead^2
end
let source_noise_filter_na = sqrt(noise_sum) * 1e9
let noise_part = (source_noise_m_p2_na^2 + source_noise_diode_na^2 + source_noise_branch_na^2 + source_noise_pdiode_na^2 + source_noise_filter_na^2) / 1e18
let source_noise_rest_na = sqrt(abs(noise_total^2 - noise_part)) * 1e9
echo "source_noise_na = $&source_noise_na"
echo "source_noise_m_p2_na = $&source_noise_m_p2_na"
echo "source_noise_diode_na = $&source_noise_diode_na"
echo "source_noise_branch_na = $&source_noise_branch_na"
echo "source_noise_pdiode_na = $&source_noise_pdiode_na"
echo "source_noise_filter_na = $&source_noise_filter_na"
echo "source_noise_rest_na = $&source_noise_rest_na"
quit
.endc

.end
