scoria buffer headroom at the crest and trough

.include ../circuits/scoria_buffer.spice
.include environment.inc

* the control block visits codes 0, 1, 8 and 15
.param code=8

* the control block moves the DC level over the 0.25 V +- 0.2 V swing
vsrc src 0 dc 0.25
xdut in out iref trim3 trim2 trim1 trim0 en vdd 0 scoria_buffer

* Each replica below is the kit device of one buffer device, its terminals
* copied from that device's nets through unity-gain sources. It reads V_DS,
* V_Dsat and the current that the schematic device would carry at the
* buffer's own node voltages, so the deck needs no device name inside the
* core and runs on the extracted core too, whose devices are renumbered.

* M_P1 replica
er_mp1_g r_mp1_g 0 in 0 1
er_mp1_s r_mp1_s 0 xdut.xcore.p 0 1
xr_mp1 0 r_mp1_g r_mp1_s vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.7 nf=9 ad=14.5 as=14.5 pd=12.9 ps=12.9

* M_P2 element replica
er_vbp r_vbp 0 xdut.vbp 0 1
er_p r_p 0 xdut.xcore.p 0 1
xr_mp2 r_p r_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29

* M_N1 replica
er_out r_out 0 out 0 1
xr_mn1 vdd r_p r_out 0 sky130_fd_pr__nfet_01v8_lvt w=320 l=0.6 nf=40 ad=46.4 as=48.7 pd=11.6 ps=28.2

* M_N2 replica
er_vbn r_vbn 0 xdut.vbn 0 1
xr_mn2 r_out r_vbn 0 0 sky130_fd_pr__nfet_01v8 w=800 l=1 nf=50 ad=116 as=118.3 pd=14.5 ps=31.1

* DAC unit element and steering switch replicas, one of each a bit
er_drain0 r_drain0 0 xdut.xcore.xtrim.drain0 0 1
er_drain1 r_drain1 0 xdut.xcore.xtrim.drain1 0 1
er_drain2 r_drain2 0 xdut.xcore.xtrim.drain2 0 1
er_drain3 r_drain3 0 xdut.xcore.xtrim.drain3 0 1
er_steer0 r_steer0 0 xdut.xcore.xtrim.steer_gate0 0 1
er_steer1 r_steer1 0 xdut.xcore.xtrim.steer_gate1 0 1
er_steer2 r_steer2 0 xdut.xcore.xtrim.steer_gate2 0 1
er_steer3 r_steer3 0 xdut.xcore.xtrim.steer_gate3 0 1
xr_unit0 r_drain0 r_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_unit1 r_drain1 r_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_unit2 r_drain2 r_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_unit3 r_drain3 r_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_steer0 r_p r_steer0 r_drain0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_steer1 r_p r_steer1 r_drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_steer2 r_p r_steer2 r_drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr_steer3 r_p r_steer3 r_drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

.control
set num_threads=1

* input levels
let level_quiescent = 0.25
let level_crest = 0.45
let level_trough = 0.05

let signal_margin = 10
let steer_margin = 10
foreach code 0 1 8 15
  alterparam code=$code
  reset

  foreach point quiescent crest trough
    let level = level_{$point}
    alter vsrc dc = $&level
    op

    * read the levels and the replicas
    let in_level = v(in)
    let out_level = v(out)
    let p_level = v(xdut.xcore.p)
    let id_mp1 = abs(@m.xr_mp1.msky130_fd_pr__pfet_01v8_lvt[id])
    let id_mp2 = 40 * abs(@m.xr_mp2.msky130_fd_pr__pfet_01v8[id])
    let id_mn1 = abs(@m.xr_mn1.msky130_fd_pr__nfet_01v8_lvt[id])
    let id_mn2 = abs(@m.xr_mn2.msky130_fd_pr__nfet_01v8[id])
    let margin_mp1 = abs(@m.xr_mp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_mp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin_mp2 = abs(@m.xr_mp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_mp2.msky130_fd_pr__pfet_01v8[vdsat])
    let margin_mn1 = abs(@m.xr_mn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_mn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let margin_mn2 = abs(@m.xr_mn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_mn2.msky130_fd_pr__nfet_01v8[vdsat])

    * read the DAC, worst unit source and worst conducting steering switch
    * A switch whose gate sits near vdd is off, and its margin is not read.
    let margin_trim_units = 10
    let margin_trim_steer = 10
    let id_trim = 0
    foreach bit 0 1 2 3
      let unit_margin = abs(@m.xr_unit{$bit}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_unit{$bit}.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_trim_units = unit_margin * (unit_margin lt margin_trim_units) + margin_trim_units * (unit_margin ge margin_trim_units)
      let id_trim = id_trim + 2 * abs(@m.xr_unit{$bit}.msky130_fd_pr__pfet_01v8[id]) * 2 ^ {$bit}
      let steer_on = v(r_steer{$bit}) lt (v(vdd) - 0.5)
      let switch_margin = abs(@m.xr_steer{$bit}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_steer{$bit}.msky130_fd_pr__pfet_01v8[vdsat])
      let switch_margin = switch_margin * steer_on + 10 * (1 - steer_on)
      let margin_trim_steer = switch_margin * (switch_margin lt margin_trim_steer) + margin_trim_steer * (switch_margin ge margin_trim_steer)
    end

    * stop the run on an operating point that cannot be the buffer's
    * A failed op falls back to a transient one without an error, so the
    * levels and currents are checked against loose bounds before printing.
    let sane = 1
    let sane = sane * (abs(in_level - level) lt 1m)
    let sane = sane * (p_level - in_level gt 0.2) * (p_level - in_level lt 1.3)
    let sane = sane * (p_level - out_level gt 0.2) * (p_level - out_level lt 1.0)
    let sane = sane * (id_mn2 gt 250u) * (id_mn2 lt 1m)
    let sane = sane * (id_mp2 gt 80u) * (id_mp2 lt 400u)
    let sane = sane * (id_mp1 gt 80u) * (abs(id_mn1 / id_mn2 - 1) lt 0.05)
    let sane = sane * (id_trim gt 50u) * (id_trim lt 250u)
    if sane eq 0
      echo "Error: the $point operating point at code $code is not sane"
      echo "in $&in_level V, p $&p_level V, out $&out_level V"
      echo "M_P1 $&id_mp1 A, M_P2 $&id_mp2 A, M_N1 $&id_mn1 A, M_N2 $&id_mn2 A, DAC $&id_trim A"
      quit 1
    end

    * report
    echo "out_{$point}_code{$code} = $&out_level"
    echo "p_{$point}_code{$code} = $&p_level"
    echo "margin_mp1_{$point}_code{$code} = $&margin_mp1"
    echo "margin_mp2_{$point}_code{$code} = $&margin_mp2"
    echo "margin_mn1_{$point}_code{$code} = $&margin_mn1"
    echo "margin_mn2_{$point}_code{$code} = $&margin_mn2"
    echo "margin_trim_units_{$point}_code{$code} = $&margin_trim_units"
    if margin_trim_steer lt 10
      echo "margin_trim_steer_{$point}_code{$code} = $&margin_trim_steer"
    end

    * worst margins, judged by the headroom row
    foreach device mp1 mp2 mn1 mn2 trim_units
      let candidate = margin_{$device}
      let signal_margin = candidate * (candidate lt signal_margin) + signal_margin * (candidate ge signal_margin)
    end
    let steer_margin = margin_trim_steer * (margin_trim_steer lt steer_margin) + steer_margin * (margin_trim_steer ge steer_margin)

    * M_N1 and M_N2 currents at the nominal code, for the schematic against the layout
    if ($code eq 8)
      let id_mn1_ua = id_mn1 * 1e6
      let id_mn2_ua = id_mn2 * 1e6
      echo "id_mn1_{$point}_ua = $&id_mn1_ua"
      echo "id_mn2_{$point}_ua = $&id_mn2_ua"
    end
  end
end
echo "signal_margin = $&signal_margin"
echo "steer_margin = $&steer_margin"
quit
.endc

.end
