scoria trim DAC check

.include ../../circuits/scoria_core.spice

* supplies, the DAC on its own source so that its current can be read
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}
vcore vdd_core 0 {vdd}
vref vdd_ref 0 {vdd}

* bias block for vbp and vcas, fed from the 10 uA reference
iref vdd_ref iref dc 10u
xbias iref vbp_diode vbp vbn vcas vdd_bias 0 scoria_bias
xvbp_diode vbp_diode vdd_bias scoria_vbp_diode

* trim pins, each a DC level through 1 kOhm
vtrim3 trim3_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim0 trim0_drive 0 dc 0
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* DAC under test, p held by the bench at levels that the control block sets
vp p 0 dc 1
xdac p vbp vcas trim3 trim2 trim1 trim0 vdd_dac 0 scoria_trim_dac

* A whole core on the same bias lines finds the range of p at this corner.
* Its input is held at the crest and the trough of the 0.25 V +- 0.2 V input.
vrange_in range_in 0 dc 0.45
vrange_code range_code 0 dc 0
xrange range_in range_out vbp range_vbp_diode vbn vcas range_code range_code range_code range_code vdd_core 0 scoria_core

.control
set num_threads=1

* Declare every vector before the first analysis, so that it stays in the
* const plot and is not lost when the next op makes a plot of its own.
let supply = 0
let p_crest = 0
let p_trough = 0
let vbp_v = 0
let vcas_v = 0
let p_v = 0
let pin = 0
let current = vector(16)
let drawn = vector(16)
let steps = vector(15)
let steered = 0
let unit = 0
let steer = 0
let dump = 0
let switch = 0
let level_unit_margin = 0
let level_switch_margin = 0
let lsb = 0
let lsb_ua = 0
let full_scale_ua = 0
let step_ua = 0
let dnl = 0
let zero_code_pa = 0
let spread_ua = 0
let drawn_ua = 0
let lsb_error = 0
let full_scale_error = 0
let spread_lsb = 0
let min_step_ua = 1e3
let lsb_error_pct = 0
let full_scale_error_pct = 0
let dnl_lsb = 0
let supply_spread_lsb = 0
let unit_margin_v = 10
let switch_margin_v = 10

* read the supply and the bias lines
op
let supply = v(vdd_dac)
let vbp_v = v(vbp)
let vcas_v = v(vcas)
echo "vbp_v = $&vbp_v"
echo "vcas_v = $&vcas_v"

* find the crest of p at code 15, where the most current lifts it
alter vrange_code dc = $&supply
op
let p_crest = v(xrange.p)

* find the trough of p at code 0
alter vrange_in dc = 0.05
alter vrange_code dc = 0
op
let p_trough = v(xrange.p)
echo "p_crest_v = $&p_crest"
echo "p_trough_v = $&p_trough"

* hold p at five levels from the trough to the crest
foreach level 1 2 3 4 5
  let p_v = p_trough + (p_crest - p_trough) * ($level - 1) / 4
  alter vp dc = $&p_v
  let level_unit_margin = 10
  let level_switch_margin = 10

  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

    * Set the pins with alter, never with alterparam and reset, because a
    * reset draws new mismatch in a mismatch section of the library.
    foreach bit 0 1 2 3
      let pin = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
      alter vtrim{$bit} dc = $&pin
    end
    op
    let current[$code] = i(vp)
    let drawn[$code] = -i(vdac)

    * Read the unit sources and the conducting switch of each bit. Every unit
    * of a bit shares its drain node, so its first element and switch stand
    * for all of them.
    foreach bit 0 1 2 3
      let steered = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
      let unit = abs(@m.xdac.xsource{$bit}_1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xsource{$bit}_1_1.msky130_fd_pr__pfet_01v8[vdsat])
      let steer = abs(@m.xdac.xsteer{$bit}_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xsteer{$bit}_1.msky130_fd_pr__pfet_01v8[vdsat])
      let dump = abs(@m.xdac.xdump{$bit}_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xdump{$bit}_1.msky130_fd_pr__pfet_01v8[vdsat])
      let switch = steered * steer + (1 - steered) * dump
      if unit < level_unit_margin
        let level_unit_margin = unit
      end
      if switch < level_switch_margin
        let level_switch_margin = switch
      end
    end
  end

  * linearity and supply current at this level
  let lsb = (current[15] - current[0]) / 15
  let steps = current[1,15] - current[0,14]
  let lsb_ua = lsb * 1e6
  let full_scale_ua = 15 * lsb_ua
  let step_ua = vecmin(steps) * 1e6
  let dnl = vecmax(abs(steps / lsb - 1))
  let zero_code_pa = current[0] * 1e12
  let spread_ua = (vecmax(drawn) - vecmin(drawn)) * 1e6
  let drawn_ua = mean(drawn) * 1e6
  echo "level{$level}_p_v = $&p_v"
  echo "level{$level}_lsb_ua = $&lsb_ua"
  echo "level{$level}_full_scale_ua = $&full_scale_ua"
  echo "level{$level}_min_step_ua = $&step_ua"
  echo "level{$level}_dnl_lsb = $&dnl"
  echo "level{$level}_zero_code_pa = $&zero_code_pa"
  echo "level{$level}_supply_ua = $&drawn_ua"
  echo "level{$level}_supply_spread_ua = $&spread_ua"
  echo "level{$level}_unit_margin_v = $&level_unit_margin"
  echo "level{$level}_switch_margin_v = $&level_switch_margin"

  * keep the worst of every level
  let lsb_error = 100 * abs(lsb_ua / 8 - 1)
  let full_scale_error = 100 * abs(full_scale_ua / 120 - 1)
  let spread_lsb = spread_ua / lsb_ua
  if step_ua < min_step_ua
    let min_step_ua = step_ua
  end
  if lsb_error > lsb_error_pct
    let lsb_error_pct = lsb_error
  end
  if full_scale_error > full_scale_error_pct
    let full_scale_error_pct = full_scale_error
  end
  if dnl > dnl_lsb
    let dnl_lsb = dnl
  end
  if spread_lsb > supply_spread_lsb
    let supply_spread_lsb = spread_lsb
  end
  if level_unit_margin < unit_margin_v
    let unit_margin_v = level_unit_margin
  end
  if level_switch_margin < switch_margin_v
    let switch_margin_v = level_switch_margin
  end
end

* worst over the levels, judged by the rows
echo "min_step_ua = $&min_step_ua"
echo "lsb_error_pct = $&lsb_error_pct"
echo "full_scale_error_pct = $&full_scale_error_pct"
echo "dnl_lsb = $&dnl_lsb"
echo "supply_spread_lsb = $&supply_spread_lsb"
echo "unit_margin_v = $&unit_margin_v"
echo "switch_margin_v = $&switch_margin_v"
quit
.endc

.end
