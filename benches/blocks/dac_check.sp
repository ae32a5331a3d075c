* trim DAC check

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/scoria_trim_dac.spice
.temp 27
.param vdd=1.8 p_crest=1.28
.param p_swing=0.34

* supplies, the DAC on its own source
vdac vdd_dac 0 {vdd}
vref vdd_ref 0 {vdd}

* vbp from a PMOS diode of five elements at 20 uA, as in the bias
iref vbp 0 20u
xdiode1 vbp vbp vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdiode2 vbp vbp vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdiode3 vbp vbp vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdiode4 vbp vbp vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdiode5 vbp vbp vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* trim pins, each a DC level through 1 kOhm
vtrim3 trim3_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* p held at the crest or the trough
vp p 0 dc {p_crest}
vcrest crest_level 0 dc {p_crest}
vtrough trough_level 0 dc {p_crest-p_swing}

xdac p vbp trim3 trim2 trim1 trim0 vdd_dac 0 scoria_trim_dac

.control
set num_threads=1
let crest = vector(16)
let trough = vector(16)
let supply_crest = vector(16)
let supply_trough = vector(16)
let code = 0
let level = 0
let crest_v = 0
let trough_v = 0
let vdd_v = 0

* read the levels once
op
let crest_v = v(crest_level)
let trough_v = v(trough_level)
let vdd_v = v(vdd_dac)

* Change codes and levels with alter, never with alterparam and reset,
* because a reset draws new mismatch in a mismatch section of the library.
while code < 16
  let level = vdd_v * (floor(code / 8) - 2 * floor(code / 16))
  alter vtrim3 dc = $&level
  let level = vdd_v * (floor(code / 4) - 2 * floor(code / 8))
  alter vtrim2 dc = $&level
  let level = vdd_v * (floor(code / 2) - 2 * floor(code / 4))
  alter vtrim1 dc = $&level
  let level = vdd_v * (code - 2 * floor(code / 2))
  alter vtrim0 dc = $&level
  alter vp dc = $&crest_v
  op
  let crest[$&code] = i(vp)
  let supply_crest[$&code] = -i(vdac)
  let crest_ua = i(vp) * 1e6
  let supply_ua = -i(vdac) * 1e6
  echo "code $&code at the crest: $&crest_ua uA into p, $&supply_ua uA from vdd"
  alter vp dc = $&trough_v
  op
  let trough[$&code] = i(vp)
  let supply_trough[$&code] = -i(vdac)
  let trough_ua = i(vp) * 1e6
  let supply_ua = -i(vdac) * 1e6
  echo "code $&code at the trough: $&trough_ua uA into p, $&supply_ua uA from vdd"
  let code = code + 1
end

* linearity at both levels
let lsb_crest = (crest[15] - crest[0]) / 15
let lsb_trough = (trough[15] - trough[0]) / 15
let step_crest = crest[1,15] - crest[0,14]
let step_trough = trough[1,15] - trough[0,14]
let ideal = vector(16) * lsb_crest + crest[0]
let inl_crest = abs(crest - ideal) / lsb_crest
let dnl_crest = abs(step_crest / lsb_crest - 1)
let dnl_trough = abs(step_trough / lsb_trough - 1)
let min_step_crest_ua = vecmin(step_crest) * 1e6
let min_step_trough_ua = vecmin(step_trough) * 1e6
let lsb_crest_ua = lsb_crest * 1e6
let lsb_trough_ua = lsb_trough * 1e6
let full_scale_crest_ua = (crest[15] - crest[0]) * 1e6
let full_scale_trough_ua = (trough[15] - trough[0]) * 1e6
let zero_code_ua = abs(crest[0]) * 1e6
let inl_crest_lsb = vecmax(inl_crest)
let dnl_crest_lsb = vecmax(dnl_crest)
let dnl_trough_lsb = vecmax(dnl_trough)
let crest_trough_shift_pct = 100 * abs(full_scale_trough_ua - full_scale_crest_ua) / full_scale_crest_ua
let supply_mean_ua = mean(supply_crest) * 1e6
let supply_spread_crest_ua = (vecmax(supply_crest) - vecmin(supply_crest)) * 1e6
let supply_spread_trough_ua = (vecmax(supply_trough) - vecmin(supply_trough)) * 1e6
print lsb_crest_ua lsb_trough_ua full_scale_crest_ua full_scale_trough_ua zero_code_ua
print min_step_crest_ua min_step_trough_ua inl_crest_lsb dnl_crest_lsb dnl_trough_lsb crest_trough_shift_pct
print supply_mean_ua supply_spread_crest_ua supply_spread_trough_ua

* margins at the crest, every group steered to p
alter vtrim3 dc = $&vdd_v
alter vtrim2 dc = $&vdd_v
alter vtrim1 dc = $&vdd_v
alter vtrim0 dc = $&vdd_v
alter vp dc = $&crest_v
op
let source0_margin = v(vdd_dac) - v(xdac.drain0) - @m.xdac.xsource0_1.msky130_fd_pr__pfet_01v8[vdsat]
let source1_margin = v(vdd_dac) - v(xdac.drain1) - @m.xdac.xsource1_1.msky130_fd_pr__pfet_01v8[vdsat]
let source2_margin = v(vdd_dac) - v(xdac.drain2) - @m.xdac.xsource2_1.msky130_fd_pr__pfet_01v8[vdsat]
let source3_margin = v(vdd_dac) - v(xdac.drain3) - @m.xdac.xsource3_1.msky130_fd_pr__pfet_01v8[vdsat]
let source_vdsat = @m.xdac.xsource3_1.msky130_fd_pr__pfet_01v8[vdsat]
let steer0_drop_mv = (v(xdac.drain0) - v(p)) * 1e3
let steer1_drop_mv = (v(xdac.drain1) - v(p)) * 1e3
let steer2_drop_mv = (v(xdac.drain2) - v(p)) * 1e3
let steer3_drop_mv = (v(xdac.drain3) - v(p)) * 1e3
let steer3_vdsat = @m.xdac.xsteer3.msky130_fd_pr__pfet_01v8[vdsat]
let min_source_margin = source0_margin
if source1_margin < min_source_margin
  let min_source_margin = source1_margin
end
if source2_margin < min_source_margin
  let min_source_margin = source2_margin
end
if source3_margin < min_source_margin
  let min_source_margin = source3_margin
end
print source0_margin source1_margin source2_margin source3_margin min_source_margin source_vdsat
print steer0_drop_mv steer1_drop_mv steer2_drop_mv steer3_drop_mv steer3_vdsat

* margins at the crest, every group dumped
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let dump3_drain_v = v(xdac.drain3)
let dumped_source_margin = v(vdd_dac) - v(xdac.drain3) - @m.xdac.xsource3_1.msky130_fd_pr__pfet_01v8[vdsat]
print dump3_drain_v dumped_source_margin
.endc

.end
