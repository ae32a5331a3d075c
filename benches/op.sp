scoria buffer headroom at the crest and trough

.include ../circuits/scoria_buffer.spice
.include environment.inc

* nominal trim code
.param code=8

* the control block moves the DC level over the 0.25 V +- 0.2 V swing
vsrc src 0 dc 0.25
xdut in out iref trim3 trim2 trim1 trim0 vdd 0 scoria_buffer

.save v(in) v(out) v(xdut.xcore.p)

* The deck reads device parameters by schematic name, so it needs the
* instances xdut.xcore.xpsf.xmp1, xmp2_1 (one of the 50 equal elements of M_P2),
* xdut.xcore.xnsf.xmn1, xmn2 and, in
* xdut.xcore.xtrim, the first unit source of each bit (xsource0_1 to
* xsource3_1) and the switches xsteer0 to xsteer3 and xdump0 to xdump3, each a
* kit cell whose inner device is msky130_fd_pr__<model>. Extraction renumbers
* the devices, so against a layout the deck needs the schematic.

.control
set num_threads=1

* input levels
let level_quiescent = 0.25
let level_crest = 0.45
let level_trough = 0.05

foreach point quiescent crest trough
  let level = level_{$point}
  alter vsrc dc = $&level
  op

  * read the operating point
  let in_level = v(in)
  let out_level = v(out)
  let p_level = v(xdut.xcore.p)
  let id_mp1 = abs(@m.xdut.xcore.xpsf.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let id_mp2 = 50 * abs(@m.xdut.xcore.xpsf.xmp2_1.msky130_fd_pr__pfet_01v8[id])
  let id_mn1 = abs(@m.xdut.xcore.xnsf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id])
  let id_mn2 = abs(@m.xdut.xcore.xnsf.xmn2.msky130_fd_pr__nfet_01v8[id])
  let margin_mp1 = abs(@m.xdut.xcore.xpsf.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpsf.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_mp2 = abs(@m.xdut.xcore.xpsf.xmp2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpsf.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_mn1 = abs(@m.xdut.xcore.xnsf.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xnsf.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin_mn2 = abs(@m.xdut.xcore.xnsf.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xnsf.xmn2.msky130_fd_pr__nfet_01v8[vdsat])

  * read the DAC, worst unit source and largest drop of a conducting steering switch
  * The switches run in the triode region by design, so their drop is
  * reported in place of a saturation margin.
  let margin_trim_units = 10
  let drop_trim_steer = 0
  let trim_current = 0
  foreach bit 0 1 2 3
    let unit_margin = abs(@m.xdut.xcore.xtrim.xsource{$bit}_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xtrim.xsource{$bit}_1.msky130_fd_pr__pfet_01v8[vdsat])
    let margin_trim_units = unit_margin * (unit_margin lt margin_trim_units) + margin_trim_units * (unit_margin ge margin_trim_units)
    let steer_current = abs(@m.xdut.xcore.xtrim.xsteer{$bit}.msky130_fd_pr__pfet_01v8[id])
    let dump_current = abs(@m.xdut.xcore.xtrim.xdump{$bit}.msky130_fd_pr__pfet_01v8[id])
    let steer_drop = abs(@m.xdut.xcore.xtrim.xsteer{$bit}.msky130_fd_pr__pfet_01v8[vds]) * (steer_current gt dump_current)
    let drop_trim_steer = steer_drop * (steer_drop gt drop_trim_steer) + drop_trim_steer * (steer_drop le drop_trim_steer)
    let trim_current = trim_current + steer_current + dump_current
  end

  * stop the run on an operating point that cannot be the buffer's
  * A failed op falls back to a transient one without an error, so the
  * levels and currents are checked against loose bounds before printing.
  let sane = 1
  let sane = sane * (abs(in_level - level) lt 1m)
  let sane = sane * (p_level - in_level gt 0.2) * (p_level - in_level lt 1.3)
  let sane = sane * (p_level - out_level gt 0.2) * (p_level - out_level lt 1.0)
  let sane = sane * (id_mn2 gt 250u) * (id_mn2 lt 1m)
  let sane = sane * (id_mp2 gt 100u) * (id_mp2 lt 400u)
  let sane = sane * (id_mp1 gt 100u) * (abs(id_mn1 / id_mn2 - 1) lt 0.01)
  let sane = sane * (trim_current gt 50u) * (trim_current lt 250u)
  if sane eq 0
    echo "Error: the $point operating point is not sane"
    echo "in $&in_level V, p $&p_level V, out $&out_level V"
    echo "M_P1 $&id_mp1 A, M_P2 $&id_mp2 A, M_N1 $&id_mn1 A, M_N2 $&id_mn2 A, DAC $&trim_current A"
    quit 1
  end

  * report
  echo "out_$point = $&out_level"
  echo "p_$point = $&p_level"
  echo "margin_mp1_$point = $&margin_mp1"
  echo "margin_mp2_$point = $&margin_mp2"
  echo "margin_mn1_$point = $&margin_mn1"
  echo "margin_mn2_$point = $&margin_mn2"
  echo "margin_trim_units_$point = $&margin_trim_units"
  echo "drop_trim_steer_$point = $&drop_trim_steer"

  * worst margin of the point, judged by the headroom row
  let signal_margin = margin_trim_units
  foreach device mp1 mp2 mn1 mn2
    let candidate = margin_{$device}
    let signal_margin = candidate * (candidate lt signal_margin) + signal_margin * (candidate ge signal_margin)
  end
  echo "signal_margin = $&signal_margin"
end
quit
.endc

.end
