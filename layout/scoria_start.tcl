# scoria start-up and power-down layout

source [file join [file dirname [info script]] scoria_floorplan.tcl]

# List every device with its kind, W and L in um, drain, gate and source
# NMOS bulks are on vss and PMOS bulks on vdd.
set devices {
    en_n_n         n   0.42 0.15 en_n         en           vss
    en_n_p         p   1    0.15 en_n         en           vdd
    en_buf_n       n   0.84 0.15 en_buf       en_n         vss
    en_buf_p       p   2    0.15 en_buf       en_n         vdd
    iref_off       n   1    0.5  iref         en_n         vss
    vbp_off        p   2    0.5  vbp_diode    en_buf       vdd
    bypass_n       n   0.6  0.5  iref         hold         vbn
    gate_n         n   0.42 0.15 sense_gate_n hold         vbn
    cut_n          n   4    0.5  tail_n       hold         vss
    bypass_p       n   0.6  0.5  vbp_diode    hold         vbp
    clamp_p        lvt 2    0.5  clamp_p      vbp          vbp_diode
    clamp_p_cut    n   2    0.15 vbp          hold         clamp_p
    gate_p         n   0.42 0.15 sense_gate_p hold         vbp
    load_on        p   0.42 0.15 load_on      en_n         vdd
    load_cut       p   0.42 0.15 load         release      load_on
    load_n_on      n   0.42 0.15 load_n_on    en_buf       vss
    load_n_cut     n   0.42 0.15 load_n       hold         load_n_on
    short_n_load   p   0.42 10   vbn_short    vss          load
    short_n_reset  p   1    0.15 vbn_short    en_buf       vdd
    short_n_b_n    n   0.42 0.15 vbn_short_b  vbn_short    vss
    short_n_b_p    p   1    0.15 vbn_short_b  vbn_short    vdd
    boost_n_on     p   1    0.15 boost_n      en_n         vdd
    boost_n        p   1    0.5  iref         vbn_short_b  boost_n
    present_n      n   4    0.15 present      vbn_short    vss
    present_p      p   0.42 2    present      vbn_short    vdd
    absent_n       n   0.42 0.15 vbn_absent   present      vss
    absent_p       p   1    0.15 vbn_absent   present      vdd
    reach_p_load   n   0.42 10   vbp_reached  vdd          load_n
    reach_p_reset  p   1    0.15 vbp_reached  en_buf       vdd
    short_p_n      n   0.42 0.15 vbp_short    vbp_reached  vss
    short_p_p      p   1    0.15 vbp_short    vbp_reached  vdd
    boost_p        n   0.42 0.5  vbp_diode    vbp_short    vss
    ready_n_reset  n   0.42 0.15 vbn_ready    vbn_absent   vss
    ready_n_park   p   1    0.15 vbn_ready    hold         vdd
    busy_p_reset   p   1    0.15 vbp_busy     present      vdd
    busy_p_park    n   0.42 0.15 vbp_busy     release      vss
    ready_n_b_n    n   0.42 0.15 vbn_ready_b  vbn_ready    vss
    ready_n_b_p    p   1    0.15 vbn_ready_b  vbn_ready    vdd
    ready_p_n      n   0.42 0.15 vbp_ready    vbp_busy     vss
    ready_p_p      p   1    0.15 vbp_ready    vbp_busy     vdd
    ready_p_b_n    n   0.42 0.15 vbp_ready_b  vbp_ready    vss
    ready_p_b_p    p   1    0.15 vbp_ready_b  vbp_ready    vdd
    release_set1   p   1    0.15 set_1        vbp_ready_b  vdd
    release_set2   p   1    0.15 set_2        vbn_ready_b  set_1
    release_set3   p   0.42 8    release      vbn_absent   set_2
    release_time   p   1    0.15 release      timeout_b    vdd
    release_keep   p   0.42 2    release      hold         vdd
    release_absent n   0.42 0.15 release      vbn_absent   vss
    release_reset  n   0.42 0.15 release      en_n         vss
    hold_n         n   0.84 0.15 hold         release      vss
    hold_p         p   2    0.15 hold         release      vdd
    timer_reset    n   0.42 0.15 timer        en_n         vss
    timer_on       p   0.42 0.15 timer_on     vbn_absent   vdd
    timer_source   p   0.42 12   timer        vbp_diode    timer_on
    timeout_b_n    n   0.42 0.15 timeout_b    timer        vss
    timeout_b_p    p   1    0.15 timeout_b    timer        vdd
    short_n_sense  n   20   1    vbn_short    iref         vss
    reach_p_sense  p   13.4 1    vbp_reached  vbp_diode    vdd
    release_cap    n   8    8    vss          release      vss
    timer_cap      n   7    7    vss          timer        vss
    sense_n_line   n   16   16   mirror_n     sense_gate_n tail_n
    sense_n_diode  n   16   16   vbn_ready    iref         tail_n
    mirror_n_in    p   16   12   mirror_n     mirror_n     vdd
    mirror_n_out   p   17   12   vbn_ready    mirror_n     vdd
    sense_p_line   p   12   12   mirror_p     sense_gate_p tail_p
    sense_p_diode  p   12   12   vbp_busy     vbp_diode    tail_p
    cut_p          p   8    0.5  tail_p       release      vdd
    mirror_p_in    n   12   12   mirror_p     mirror_p     vss
    mirror_p_out   n   12.5 12   vbp_busy     mirror_p     vss
}
set device_table [dict create]
foreach {name kind w l drain gate source} $devices {
    dict set device_table $name [list $kind $w $l $drain $gate $source]
}
set kits {n sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8}

proc device_get {name key} {
    set index [lsearch {kind w l drain gate source} $key]
    return [lindex [dict get $::device_table $name] $index]
}

# Draw into a cell of its own, flattened once every device is placed, as
# in the bias cell
file delete -force scoria_start.mag scoria_start_devices.mag
load scoria_start_devices -silent

# Kit transistor without a ring, its diffusion's lower-left corner at (x, y)
# and its gate pad above (up) or below (down) the diffusion. The offsets
# from the generator's box to the diffusion repeat the generator's own
# arithmetic.
proc fet {name x y side} {
    set kind [device_get $name kind]
    set kit [dict get $::kits $kind]
    set settings [dict create w [device_get $name w] l [device_get $name l] nf 1 guard 0 \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]]
    if {$kind eq "p"} {
        set dx 0.18
        set dy [expr {$side eq "up" ? 0.31 : 0.5}]
    } else {
        set dx 0
        set dy [expr {$side eq "up" ? 0.13 : 0.44}]
    }
    box values [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um \
        [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
    magic::gencell sky130::$kit $name {*}[dict merge [sky130::${kit}_defaults] $settings]
    select clear
}

# Kit transistor in its guard ring, the ring's lower-left corner at (x, y)
# Neighbouring rings placed one ring width apart merge. Returns the ring
# corners, the drain, gate and source x, the diffusion's bottom and top and
# the gate pad's height.
proc island {name x y side {options {}}} {
    set kind [device_get $name kind]
    set kit [dict get $::kits $kind]
    set w [device_get $name w]
    set l [device_get $name l]
    set settings [dict merge [dict create w $w l $l nf 1 guard 1 \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]] $options]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$kit $name {*}[dict merge [sky130::${kit}_defaults] $settings]
    select clear
    set pad_side [expr {$kind eq "p" ? 0.835 : 0.785}]
    set pad_offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    set bottom [expr {$y + ($side eq "down" ? $pad_side : 0.475)}]
    set left [expr {$x + 0.425}]
    set width [expr {$l + 1.43}]
    set height [expr {$w + $pad_side + 0.475}]
    return [dict create x1 $x y1 $y x2 [expr {$x + $width}] y2 [expr {$y + $height}] \
        drain [expr {$left + 0.145}] gate [expr {$left + 0.29 + $l / 2.0}] \
        source [expr {$left + $l + 0.435}] bottom $bottom top [expr {$bottom + $w}] \
        pad [expr {$side eq "down" ? $bottom - $pad_offset : $bottom + $w + $pad_offset}]]
}

# Via1 from a vertical metal1 stub to a horizontal metal2 track
proc stub_via {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Via1 from a metal1 riser to a metal2 line that goes on up
proc link_via {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Via2 from a horizontal metal2 track to metal3
proc track_via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    paint via2
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

# Tap strip of li1 over a contact bar, without metal, so that stubs cross it
proc tap_strip {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
}

# Top of square S, the square over the resistor column, read from the bias cell
proc square_s_top {} {
    set top 0
    set mag [open [file join $::layout_dir scoria_bias.mag]]
    set inside 0
    foreach line [split [read $mag] \n] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< mimcap >>"}]
        } elseif {$inside && [regexp {^rect (-?\d+) -?\d+ -?\d+ (-?\d+)} $line -> x1 y2]
                && $x1 / 200.0 > $::strip_x} {
            set top [expr {max($top, $y2 / 200.0)}]
        }
    }
    close $mag
    return $top
}

# Gap left of a column of squares
proc gap_x {column} {
    return [expr {([column_x [expr {$column - 1}]] + $::square + [column_x $column]) / 2.0}]
}

# Metal1 tie on a tap strip at (x, y)
proc tie {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place the cells under row U3 and in the corner, each device in its ring
# Matched pairs stand side by side in the same orientation, and their rings
# merge into one. No ring side carries metal1 where a wire crosses it.
set cell_y [expr {[dict get $row_y U3] + 0.45}]
set cells [dict create]
proc cell_get {name key} {
    return [dict get $::cells $name $key]
}

# Place the vbp detector, then the vbn detector and both MOS capacitors
set x [expr {[column_x 2] + 0.6}]
dict set cells reach_p_sense [island reach_p_sense $x $cell_y down {viagl 100 viagr 100}]
set x [expr {[cell_get reach_p_sense x2] + 1.03}]
foreach name {short_n_sense release_cap timer_cap} {
    dict set cells $name [island $name $x $cell_y down {viagr 100}]
    set x [cell_get $name x2]
}

# Place the vbp comparator, its PMOS pair and tail switch below with their
# gates down and its NMOS mirror above with its gates up, drain over drain
set x [expr {[column_x 3] + 0.605}]
foreach name {sense_p_diode sense_p_line cut_p} options {{viagb 100} {} {viagr 100}} {
    dict set cells $name [island $name $x $cell_y down $options]
    set x [cell_get $name x2]
}
set x [expr {[column_x 3] + 0.605}]
set y [expr {[cell_get sense_p_diode y2] + 0.93}]
foreach name {mirror_p_out mirror_p_in} options {{} {viagr 100}} {
    dict set cells $name [island $name $x $y up $options]
    set x [cell_get $name x2]
}

# Place the PMOS mirror of the vbn comparator
set x [expr {[column_x 4] + ($square - 2 * 13.43) / 2.0}]
foreach name {mirror_n_out mirror_n_in} options {{viagl 100} {viagr 100}} {
    dict set cells $name [island $name $x $cell_y down $options]
    set x [cell_get $name x2]
}

# Place the vbn comparator's NMOS pair in the corner, right of the row U3
# square of column 4 and above square S, with room for the vbp and vbn
# drops between
set s_top [square_s_top]
set x [expr {[column_x 4] + $square + 0.17}]
foreach name {sense_n_line sense_n_diode} options {{} {viagb 100}} {
    dict set cells $name [island $name $x [expr {$s_top + 2.44}] down $options]
    set x [cell_get $name x2]
}

# Wire the cells
# Every net that comes from the unit lands on a target: a via1 on a drain
# strip or a ring side, or anywhere along a gate pad.
set targets {}
proc target {net x1 x2 y} {
    lappend ::targets [list $net $x1 $x2 $y]
}
proc strip_target {net name} {
    set x [cell_get $name drain]
    target $net $x $x [expr {[cell_get $name bottom] + 0.5}]
}
proc pad_target {net name} {
    set left [expr {[cell_get $name x1] + 0.425}]
    target $net [expr {$left + 0.49}] [expr {$left + [device_get $name l] + 0.09}] [cell_get $name pad]
}

# Tie a strip to the ring side beside it
proc strip_tie {strip side y} {
    rect m1 [expr {min($strip, $side) - 0.115}] $y [expr {max($strip, $side) + 0.115}] [expr {$y + 1.0}]
}

# Join a device's drain to its gate pad, over the gap beside the pad
proc diode_tie {name} {
    set pad [cell_get $name pad]
    set edge [expr {$pad > [cell_get $name top] ? [cell_get $name top] - 0.3 : [cell_get $name bottom] + 0.3}]
    rect m1 [expr {[cell_get $name drain] - 0.115}] [expr {min($edge, $pad - 0.115)}] \
        [cell_get $name gate] [expr {max($edge, $pad + 0.115)}]
}

# Gate bar across the pads of a mirror, level with the outer pad where the
# two devices differ in width
proc gate_bar {first second} {
    set pads [list [cell_get $first pad] [cell_get $second pad]]
    if {[cell_get $first pad] > [cell_get $first top]} {
        set bar [tcl::mathfunc::max {*}$pads]
    } else {
        set bar [tcl::mathfunc::min {*}$pads]
    }
    set right [expr {[cell_get $second x1] + 0.425 + [device_get $second l] + 0.27}]
    rect m1 [expr {[cell_get $first drain] - 0.115}] [expr {$bar - 0.115}] $right [expr {$bar + 0.115}]
    foreach name [list $first $second] {
        stub [cell_get $name gate] [cell_get $name pad] $bar
    }
}

# Join two source strips on metal2
proc source_join {first second y} {
    stub_via [cell_get $first source] $y
    stub_via [cell_get $second source] $y
    hline m2 $y [cell_get $first source] [cell_get $second source] 0.26
}

# Tie the detectors' sources and the capacitor plates to the rings, vdd
# from the gap on the left
set name reach_p_sense
set y [expr {[cell_get $name bottom] + 1.0}]
strip_tie [cell_get $name source] [cell_get $name x2] $y
via1 [cell_get $name x1] [expr {$y + 5.0}]
track_via2 [gap_x 2] [expr {$y + 5.0}]
hline m2 [expr {$y + 5.0}] [gap_x 2] [cell_get $name x1]
strip_target vbp_reached $name
pad_target vbp_diode $name
strip_tie [cell_get short_n_sense source] [cell_get short_n_sense x2] $y
strip_target vbn_short short_n_sense
pad_target iref short_n_sense
foreach {name net} {release_cap release timer_cap timer} {
    strip_tie [cell_get $name drain] [cell_get $name x1] $y
    strip_tie [cell_get $name source] [cell_get $name x2] $y
    pad_target $net $name
}
target vss [cell_get timer_cap x2] [cell_get timer_cap x2] [expr {$y + 2.0}]

# Run the comparator's drains up to the mirror, join the tails and tie the
# mirror's sources to its ring
foreach {lower upper} {sense_p_diode mirror_p_out sense_p_line mirror_p_in} {
    stub [cell_get $lower drain] [expr {[cell_get $lower top] - 0.1}] [expr {[cell_get $upper bottom] + 0.1}]
}
source_join sense_p_diode sense_p_line [expr {[cell_get sense_p_diode bottom] + 8.0}]
set y [expr {[cell_get cut_p bottom] + 1.0}]
strip_tie [cell_get sense_p_line source] [cell_get cut_p drain] $y
strip_tie [cell_get cut_p source] [cell_get cut_p x2] $y
gate_bar mirror_p_out mirror_p_in
diode_tie mirror_p_in
set y [expr {[cell_get mirror_p_in bottom] + 1.0}]
source_join mirror_p_out mirror_p_in [expr {$y + 5.0}]
strip_tie [cell_get mirror_p_in source] [cell_get mirror_p_in x2] $y
strip_target vbp_busy sense_p_diode
pad_target vbp_diode sense_p_diode
target vdd [expr {[cell_get sense_p_diode x1] + 1.0}] [expr {[cell_get sense_p_diode x2] - 0.5}] [cell_get sense_p_diode y1]
pad_target sense_gate_p sense_p_line
target vss [cell_get mirror_p_in x2] [cell_get mirror_p_in x2] [expr {$y + 1.0}]
target release [cell_get cut_p gate] [cell_get cut_p gate] [cell_get cut_p pad]

# Join the PMOS mirror's sources over the top, vdd from the gap on the left
gate_bar mirror_n_out mirror_n_in
diode_tie mirror_n_in
set y [expr {[cell_get mirror_n_out y2] + 0.4}]
foreach name {mirror_n_out mirror_n_in} {
    stub [cell_get $name source] [expr {[cell_get $name top] - 0.1}] [expr {$y + 0.15}]
}
rect m1 [expr {[cell_get mirror_n_out source] - 0.115}] [expr {$y - 0.15}] \
    [expr {[cell_get mirror_n_in source] + 0.115}] [expr {$y + 0.15}]
set y [expr {[cell_get mirror_n_in bottom] + 1.0}]
strip_tie [cell_get mirror_n_in source] [cell_get mirror_n_in x2] $y
via1 [cell_get mirror_n_out x1] [expr {$y + 5.0}]
track_via2 [gap_x 4] [expr {$y + 5.0}]
hline m2 [expr {$y + 5.0}] [gap_x 4] [cell_get mirror_n_out x1]
strip_target vbn_ready mirror_n_out

# Join the corner pair's tails over the top, take mirror_n over to the PMOS
# mirror's gate bar and vss from a tab on the plate of square S
set y [expr {[cell_get sense_n_line y2] + 0.45}]
foreach name {sense_n_line sense_n_diode} {
    stub [cell_get $name source] [expr {[cell_get $name top] - 0.1}] [expr {$y + 0.15}]
}
rect m1 [expr {[cell_get sense_n_line source] - 0.115}] [expr {$y - 0.15}] \
    [expr {[cell_get sense_n_diode source] + 0.115}] [expr {$y + 0.15}]
set y [expr {[cell_get sense_n_line bottom] + 1.0}]
set x [expr {[cell_get mirror_n_in x2] - 1.0}]
stub_via [cell_get sense_n_line drain] $y
hline m2 $y $x [cell_get sense_n_line drain]
vline m2 $x [cell_get mirror_n_in pad] $y
via1 $x [cell_get mirror_n_in pad]
set x [expr {[cell_get sense_n_diode x2] - 7.8}]
rect m3 [expr {$x - 0.3}] [expr {$s_top - 0.1}] [expr {$x + 0.3}] [expr {$s_top + 0.7}]
via2 $x [expr {$s_top + 0.4}]
vline m2 $x [expr {$s_top + 0.4}] [cell_get sense_n_diode y1]
via1 $x [cell_get sense_n_diode y1]

# Drop vbp and vbn beside the corner pair, from the top plates of the row
# U3 square of column 4 and of square S down to metal2
# Each drop's metal3 keeps 1.34 um from both squares.
set drop_y [expr {$s_top + 1.74}]
set drop_vbp_x [expr {[column_x 4] + $square + 5.2}]
set drop_vbn_x [expr {$drop_vbp_x + 1.4}]
hline m4 $drop_y [expr {[column_x 4] + $square - 0.6}] [expr {$drop_vbp_x + 0.3}] 0.6
vline m4 $drop_vbn_x [expr {$s_top - 0.6}] [expr {$drop_y + 0.3}] 0.6
foreach x [list $drop_vbp_x $drop_vbn_x] {
    via2 $x $drop_y
    via3 $x $drop_y
    rect m3 [expr {$x - 0.3}] [expr {$drop_y - 0.3}] [expr {$x + 0.3}] [expr {$drop_y + 0.3}]
}

# List the corner nets that come down through square S to the unit
set corner_nets [list \
    vbp $drop_vbp_x $drop_y \
    vbn $drop_vbn_x $drop_y \
    sense_gate_n [expr {[cell_get sense_n_line x1] + 9.5}] [cell_get sense_n_line pad] \
    tail_n [cell_get sense_n_line source] [expr {[cell_get sense_n_line bottom] + 0.5}] \
    vbn_ready [cell_get sense_n_diode drain] [expr {[cell_get sense_n_diode bottom] + 0.5}] \
    iref [expr {[cell_get sense_n_diode drain] + 1.25}] [cell_get sense_n_diode pad]]

# Street up the right side of column 4, where vbp_diode rises from the end
# of its bias track over the first resistor strip and iref beside it
set street_vbp_diode_x [expr {$strip_x + 0.17}]
set street_iref_x [expr {$strip_x + 0.7}]

# Power-down and fast-start unit under the squares of row U2
# An NMOS row with its gates up and a PMOS row with its gates down share the
# gate channel between them, and their drains and sources go to the channels
# below and above. The unit is a list of columns, NMOS/PMOS, with a bar
# where the next square starts. Each side of a column is - for nothing, or
# items joined by +: a device, ^NET for a metal1 riser of NET across the
# row, or @NET for a link from the top channel up to the next target of NET.
# A column given as COLUMN:X stands at X or the first free place after it,
# and a link stands at its target when it can. The two sides of a column
# are chosen so that the verticals that meet in the gate channel carry one
# net or stand 0.5 um apart.
set unit {
    en_n_n/en_n_p ^en_n/^en_n -/^en en_buf_n/en_buf_p ^en_buf/^en_buf iref_off/-
    -/load_on ^iref/^iref load_n_on/- -/vbp_off ^vbp_diode/^vbp_diode load_n_cut/-
    -/load_cut ^vss/^vss -/^vdd
    |
    -/@en:15.7 present_n/present_p ^present/^present absent_n/absent_p
    ^vbn_absent/^vbn_absent timer_reset/- -/timer_on timeout_b_n/timeout_b_p
    ^timeout_b/^timeout_b ^timer/^timer -/timer_source
    |
    -/@vbp_reached -/@vbp_diode short_n_b_n/short_n_b_p ^vbn_short_b/^vbn_short_b
    -/@vbn_short -/^@iref -/@release -/short_n_load -/@timer -/short_n_reset
    -/boost_n_on -/boost_n -/^vbn_short -/@vss
    |
    -/@vbp_busy -/@vbp_diode short_p_n/short_p_p ^vbp_short/^vbp_short boost_p/-
    -/busy_p_reset -/^vbp_busy ready_n_b_n/ready_n_b_p ^vbn_ready_b/^vbn_ready_b
    ready_p_n/ready_p_p ^vbp_ready/^vbp_ready ready_p_b_n/ready_p_b_p
    ^vbp_ready_b/^vbp_ready_b -/release_set1 -/release_set2 -/release_time -/@vdd
    -/^@sense_gate_p ready_n_reset/- ^vbn_ready/-
    release_absent+release_reset+hold_n/release_set3 ^release/^release ^hold/^hold
    -/hold_p -/@vss -/@release
    |
    -/^@vbn_ready reach_p_load/release_keep+reach_p_reset ^vbp_reached/^vbp_reached
    bypass_n+gate_n+cut_n+bypass_p/- clamp_p/- clamp_p_cut+gate_p/- ^vbp/-
    ^sense_gate_p/- -/ready_n_park busy_p_park/- ^vbp_busy/-
}
set unit_columns {0 1 2 3 4}
set band_bottom [dict get $row_y U2]
set band_top [expr {$band_bottom + $square}]
set segments {}
foreach column $unit_columns {
    lappend segments [list [expr {[column_x $column] + 0.3}] [expr {[column_x $column] + $square - 0.3}]]
}
set pitch 0.42

# Queue each net's targets left to right
set queues [dict create]
foreach target [lsort -real -index 1 $targets] {
    dict lappend queues [lindex $target 0] $target
}

# Place the columns left to right, 0.3 um between diffusions and around
# risers, and 0.45 um between risers
proc item_width {item} {
    if {$item eq "-" || [string index $item 0] in {^ @}} {
        return 0
    }
    return [expr {[device_get $item l] + 0.58}]
}
proc place_unit {columns} {
    set placed {n {} p {}}
    set queues $::queues
    set segment 0
    lassign [lindex $::segments 0] left right
    set x [expr {$left + 0.6}]
    set last device
    foreach column $columns {
        if {$column eq "|"} {
            incr segment
            lassign [lindex $::segments $segment] left right
            set x [expr {$left + 0.6}]
            set last device
            continue
        }
        lassign [split $column :] sides at
        set riser 1
        foreach item [split $sides /+] {
            if {[item_width $item] > 0} {
                set riser 0
            }
            set net [string trimleft $item ^@]
            if {[string first @ $item] >= 0 && $at eq {} && [dict exists $queues $net]} {
                set at [lindex [dict get $queues $net] 0 1]
                dict set queues $net [lrange [dict get $queues $net] 1 end]
            }
        }
        if {$riser && $last eq "riser"} {
            set x [expr {$x + 0.15}]
        }
        if {$at ne {} && $at > $x} {
            set x $at
        }
        set width 0.3
        foreach side [split $sides /] row {n p} {
            set part 0
            foreach item [split $side +] {
                if {$item ne "-"} {
                    dict lappend placed $row [list $item [expr {$x + $part}]]
                }
                set step [item_width $item]
                set part [expr {$part + ($step > 0 ? $step + 0.3 : 0.45)}]
            }
            set width [expr {max($width, $part)}]
        }
        set x [expr {$x + $width}]
        set last [expr {$riser ? "riser" : "device"}]
        if {$x - 0.3 > $right} {
            error "scoria_start: column $column does not fit in square [lindex $::unit_columns $segment]"
        }
    }
    return $placed
}
set placed [place_unit $unit]
set n_placed [dict get $placed n]
set p_placed [dict get $placed p]

# Collect the connection points of each channel: bottom (0), gate (1) and
# top (2)
set points {0 {} 1 {} 2 {}}
proc point {channel net x} {
    dict lappend ::points $channel $net $x
}
foreach {row placed} [list n $n_placed p $p_placed] {
    set side_channel [expr {$row eq "n" ? 0 : 2}]
    foreach item $placed {
        lassign $item name x
        if {[string index $name 0] in {^ @}} {
            set net [string trimleft $name ^@]
            if {[string first ^ $name] >= 0} {
                point 1 $net $x
            }
            point $side_channel $net $x
            continue
        }
        set l [device_get $name l]
        point $side_channel [device_get $name drain] [expr {$x + 0.145}]
        point $side_channel [device_get $name source] [expr {$x + $l + 0.435}]
        point 1 [device_get $name gate] [expr {$x + 0.29 + $l / 2.0}]
    }
}

# Add the tap strip ties, the supply vias, the street and the corner nets
foreach segment $segments {
    set tie_x [expr {[lindex $segment 0] + 0.25}]
    point 0 vss $tie_x
    point 2 vdd $tie_x
}
point 0 vss [gap_x 4]
point 2 vdd [gap_x 1]
point 0 vbp_diode $street_vbp_diode_x
point 0 iref $street_iref_x
foreach {net x y} $corner_nets {
    point 0 $net $x
}

# Check that risers join every net's channels
set joins [dict create]
foreach {row placed} [list n $n_placed p $p_placed] {
    foreach item $placed {
        set name [lindex $item 0]
        if {[string index $name 0] eq "^"} {
            dict set joins [string trimleft $name ^@] $row 1
        }
    }
}
set presence [dict create]
dict for {channel list} $points {
    foreach {net x} $list {
        dict set presence $net $channel 1
    }
}
dict for {net channels} $presence {
    set channels [lsort [dict keys $channels]]
    set reached [lindex $channels 0]
    foreach {row from} {n 0 p 1} {
        if {[dict exists $joins $net $row] && $reached == $from} {
            incr reached
        }
    }
    if {[lindex $channels end] > $reached} {
        error "scoria_start: no riser joins the channels of $net"
    }
}

# Assign tracks, shared by nets whose spans lie 0.6 um apart
# The bottom channel's first tracks are fixed. vbp_diode and iref rise from
# below in the street, and the corner nets take lower tracks the further
# right they come down, so that no track crosses them.
set fixed_tracks {
    0 {vbp_diode 0 iref 1 vbn_ready 2 tail_n 3 sense_gate_n 4 vbn 5 vbp 6}
    1 {}
    2 {}
}
set tracks [dict create]
set track_counts [dict create]
dict for {channel list} $points {
    set spans [dict create]
    foreach {net x} $list {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set used [dict create]
    set fixed [dict get $fixed_tracks $channel]
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    foreach net [concat [dict keys $fixed] [lmap entry $order {lindex $entry 0}]] {
        if {[dict exists $tracks $channel $net] || ![dict exists $spans $net]} {
            continue
        }
        lassign [dict get $spans $net] x1 x2
        if {[dict exists $fixed $net]} {
            set track [dict get $fixed $net]
        } else {
            for {set track 0} {1} {incr track} {
                set free 1
                if {[dict exists $used $track]} {
                    foreach {a b} [dict get $used $track] {
                        if {$x1 < $b + 0.6 && $x2 > $a - 0.6} {
                            set free 0
                        }
                    }
                }
                if {$free} break
            }
        }
        dict lappend used $track $x1 $x2
        dict set tracks $channel $net [list $track $x1 $x2]
    }
    dict set track_counts $channel [expr {[tcl::mathfunc::max {*}[dict keys $used]] + 1}]
    puts "scoria_start: channel $channel, [dict size $spans] nets on [dict get $track_counts $channel] tracks"
}

# Stack the unit: bottom channel, p-tap strip, NMOS row, gate channel, PMOS
# row, n-tap strip and top channel
proc channel_top {channel} {
    return [expr {[dict get $::channel_base $channel] + ([dict get $::track_counts $channel] - 1) * $::pitch}]
}
proc track_y {channel net} {
    return [expr {[dict get $::channel_base $channel] + [lindex [dict get $::tracks $channel $net] 0] * $::pitch}]
}
proc widest {placed} {
    set w 0
    foreach item $placed {
        set name [lindex $item 0]
        if {[string index $name 0] ni {^ @}} {
            set w [expr {max($w, [device_get $name w])}]
        }
    }
    return $w
}
set channel_base [dict create 0 [expr {$band_bottom + 0.45}]]
set p_tap_y [expr {[channel_top 0] + 0.4}]
set n_diffusion_y [expr {$p_tap_y + 0.75}]
dict set channel_base 1 [expr {$n_diffusion_y + [widest $n_placed] + 0.39 + 0.4}]
set p_diffusion_y [expr {[channel_top 1] + 0.835}]
set p_diffusion_top [expr {$p_diffusion_y + [widest $p_placed]}]
set n_tap_y [expr {$p_diffusion_top + 0.3}]
dict set channel_base 2 [expr {$n_tap_y + 0.85}]
set link_y [expr {$band_top - 0.3}]
if {[channel_top 2] + 0.5 > $link_y} {
    error "scoria_start: the unit reaches [format %.2f [channel_top 2]] um, above the row U2 squares"
}
puts [format "scoria_start: unit channels at %.2f, %.2f and %.2f um, top track at %.2f um" \
    [dict get $channel_base 0] [dict get $channel_base 1] [dict get $channel_base 2] [channel_top 2]]

# Place the unit's devices
foreach item $n_placed {
    lassign $item name x
    if {[string index $name 0] ni {^ @}} {
        fet $name $x $n_diffusion_y up
    }
}
foreach item $p_placed {
    lassign $item name x
    if {[string index $name 0] ni {^ @}} {
        fet $name $x $p_diffusion_y down
    }
}

# Flatten the devices into the start cell
flatten scoria_start
load scoria_start -silent
cellname delete scoria_start_devices

# Run a metal1 stub from every terminal to its net's track, then the
# risers and links
set verticals {}
proc wire {net x y1 y2} {
    stub $x $y1 $y2
    lappend ::verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}
foreach item $n_placed {
    lassign $item name x
    if {[string index $name 0] eq "^"} {
        set net [string trimleft $name ^]
        wire $net $x [track_y 0 $net] [track_y 1 $net]
        stub_via $x [track_y 0 $net]
        stub_via $x [track_y 1 $net]
        continue
    }
    set l [device_get $name l]
    set top [expr {$n_diffusion_y + [device_get $name w]}]
    foreach {net strip} [list [device_get $name drain] [expr {$x + 0.145}] [device_get $name source] [expr {$x + $l + 0.435}]] {
        wire $net $strip [track_y 0 $net] [expr {$n_diffusion_y + 0.1}]
        stub_via $strip [track_y 0 $net]
    }
    set net [device_get $name gate]
    set gate [expr {$x + 0.29 + $l / 2.0}]
    wire $net $gate [expr {$top + 0.275}] [track_y 1 $net]
    stub_via $gate [track_y 1 $net]
}
set link_starts {}
foreach item $p_placed {
    lassign $item name x
    set mark [string index $name 0]
    if {$mark in {^ @}} {
        set net [string trimleft $name ^@]
        set from [expr {[string first ^ $name] >= 0 ? [track_y 1 $net] : [track_y 2 $net]}]
        set to [expr {[string first @ $name] >= 0 ? $link_y : [track_y 2 $net]}]
        wire $net $x $from $to
        stub_via $x $from
        stub_via $x [track_y 2 $net]
        if {[string first @ $name] >= 0} {
            link_via $x $link_y
            lappend link_starts $net $x
        }
        continue
    }
    set l [device_get $name l]
    set top [expr {$p_diffusion_y + [device_get $name w]}]
    foreach {net strip} [list [device_get $name drain] [expr {$x + 0.145}] [device_get $name source] [expr {$x + $l + 0.435}]] {
        wire $net $strip [expr {$top - 0.1}] [track_y 2 $net]
        stub_via $strip [track_y 2 $net]
    }
    set net [device_get $name gate]
    set gate [expr {$x + 0.29 + $l / 2.0}]
    wire $net $gate [expr {$p_diffusion_y - 0.32}] [track_y 1 $net]
    stub_via $gate [track_y 1 $net]
}

# Draw the tap strips and the n-well in every square, tied at their left ends
# Wells of neighbouring squares keep 1.27 um apart (nwell.2a).
foreach segment $segments {
    lassign $segment left right
    set tie_x [expr {$left + 0.25}]
    tap_strip p [expr {$left + 0.1}] $p_tap_y [expr {$right - 0.1}] [expr {$p_tap_y + 0.45}]
    tie $tie_x [expr {$p_tap_y + 0.225}]
    wire vss $tie_x [track_y 0 vss] [expr {$p_tap_y + 0.225}]
    stub_via $tie_x [track_y 0 vss]
    rect nwell [expr {$left - 0.08}] [expr {$p_diffusion_y - 0.5}] [expr {$right + 0.08}] [expr {$n_tap_y + 0.65}]
    tap_strip n [expr {$left + 0.1}] $n_tap_y [expr {$right - 0.1}] [expr {$n_tap_y + 0.45}]
    tie $tie_x [expr {$n_tap_y + 0.225}]
    wire vdd $tie_x [expr {$n_tap_y + 0.225}] [track_y 2 vdd]
    stub_via $tie_x [track_y 2 vdd]
}

# Check the metal1 verticals against each other
set count [llength $verticals]
set clashes {}
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] net_a x_a a1 a2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] net_b x_b b1 b2
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.4 && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
            lappend clashes [format "%s and %s at x %.3f and %.3f um" $net_a $net_b $x_a $x_b]
        }
    }
}
if {[llength $clashes] > 0} {
    error "scoria_start: metal1 verticals meet: [join $clashes {; }]"
}

# Draw the tracks
dict for {channel nets} $tracks {
    dict for {net track} $nets {
        lassign $track index x1 x2
        hline m2 [track_y $channel $net] [expr {$x1 - 0.18}] [expr {$x2 + 0.18}] 0.26
    }
}

# Take vss from the plates at the gap between the row U2 squares of columns
# 3 and 4, and vdd at the gap between columns 0 and 1
track_via2 [gap_x 4] [track_y 0 vss]
track_via2 [gap_x 1] [track_y 2 vdd]

# Run vbp_diode and iref up the street from the bias tracks
vline m2 $street_vbp_diode_x -1.65 [track_y 0 vbp_diode]
vline m2 $street_iref_x -2.5 [track_y 0 iref]

# Bring the corner nets down to their tracks
foreach {net x y} $corner_nets {
    vline m2 $x [track_y 0 $net] $y
    if {$net in {tail_n vbn_ready}} {
        stub_via $x $y
    } elseif {$net in {sense_gate_n iref}} {
        via1 $x $y
    }
}

# Link the unit's top channel to the targets, with jogs in the gap between
# rows U2 and U3, and take en up to the top edge
set jog_y [expr {($band_top + [dict get $row_y U3]) / 2.0}]
set used_targets {}
set jogs {}
foreach {net x} $link_starts {
    set found {}
    foreach target [lsort -real -index 1 $targets] {
        if {[lindex $target 0] eq $net && $target ni $used_targets} {
            set found $target
            break
        }
    }
    if {$found eq {}} {
        if {$net ne "en"} {
            error "scoria_start: the link of $net at x $x has no target"
        }
        vline m2 $x $link_y $macro_top 0.26
        rect m2 [expr {$x - 0.13}] [expr {$macro_top - 0.6}] [expr {$x + 0.13}] $macro_top
        label en c m2
        continue
    }
    lappend used_targets $found
    lassign $found net x1 x2 y
    set land [expr {min(max($x, $x1), $x2)}]
    vline m2 $x $link_y $jog_y 0.26
    hline m2 $jog_y $x $land 0.26
    vline m2 $land $jog_y $y 0.26
    via1 $land $y
    lappend jogs [list [expr {min($x, $land)}] [expr {max($x, $land)}] $net]
}
foreach target $targets {
    if {$target ni $used_targets} {
        error "scoria_start: no link reaches [lindex $target 0] at x [lindex $target 1]"
    }
}
set jogs [lsort -real -index 0 $jogs]
foreach a [lrange $jogs 0 end-1] b [lrange $jogs 1 end] {
    if {[lindex $b 0] - [lindex $a 1] < 0.45} {
        error "scoria_start: the jogs of [lindex $a 2] and [lindex $b 2] meet"
    }
}

# Write the cell
select clear
writeall force scoria_start
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "scoria_start: x %.2f to %.2f um, y %.2f to %.2f um, written to %s" \
    [expr {$x1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y1 / 200.0}] [expr {$y2 / 200.0}] $layout_dir]
quit -noprompt
