# scoria core layout

source [file join [file dirname [info script]] scoria_draw.tcl]

# Kit transistor with its guard ring, origin at (x, y)
# The generator's fixed box runs through the ring's contact centres, and
# gencell puts its lower left corner on the box, so the box is set from the
# ring size, which repeats the generator's own arithmetic. Fingers alternate
# drain (even strips) and source (odd strips).
proc fet {name device x y settings} {
    global fets
    set parameters [dict merge [sky130::${device}_defaults] $settings]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    set m [dict get $parameters m]
    if {[string match *pfet* $device]} {
        set poly_reach 0.32
    } else {
        set poly_reach 0.275
    }
    set pitch [expr {$l + 0.29}]
    set height [expr {$w + 2 * ($poly_reach + 0.165)}]
    set row_pitch [expr {$height + 0.21}]
    set half_x [expr {($nf * $pitch + 1.14) / 2.0}]
    set half_y [expr {(($m - 1) * $row_pitch + $height + 0.69) / 2.0}]
    box values [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um \
        [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um
    magic::gencell sky130::$device $name {*}$parameters
    select clear
    puts [format "scoria_core: %s, %s, %d x %g/%g um in %d rows, at (%.3f, %.3f)" \
        $name $device $nf $w $l $m $x $y]
    dict set fets $name [dict create cell [instance list celldef $name] x $x y $y w $w l $l nf $nf m $m \
        pitch $pitch row_pitch $row_pitch poly_reach $poly_reach \
        half_x $half_x half_y $half_y]
}

proc fet_get {name key} {
    global fets
    return [dict get $fets $name $key]
}

proc strip_x {name k} {
    return [expr {[fet_get $name x] + ($k - [fet_get $name nf] / 2.0) * [fet_get $name pitch]}]
}

proc row_y {name row} {
    return [expr {[fet_get $name y] + ($row - ([fet_get $name m] - 1) / 2.0) * [fet_get $name row_pitch]}]
}

# Join every drain (parity 0) or source (parity 1) strip of one row on metal2
# at height offset from the row centre, and extend the bus to x_from and x_to
# Signal buses are 0.4 um wide, supply buses 0.6 um.
proc strip_bus {name row parity offset {x_from {}} {x_to {}} {width 0.6}} {
    set y [expr {[row_y $name $row] + $offset}]
    set nf [fet_get $name nf]
    set first {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $name $k]
        via1 $x $y
        if {$first eq {}} {set first $x}
        set last $x
    }
    if {$x_from ne {} && $x_from < $first} {set first $x_from}
    if {$x_to ne {} && $x_to > $last} {set last $x_to}
    set half [expr {$width / 2.0}]
    rect m2 [expr {$first - 0.13}] [expr {$y - $half}] [expr {$last + 0.13}] [expr {$y + $half}]
    return $y
}

# Gate pads of one row edge, joined on metal1 from x_from to x_to
# Edge -1 is the bottom pad row, +1 the top one.
proc gate_bar {name row edge x_from x_to} {
    set centre [expr {[row_y $name $row] + $edge * ([fet_get $name w] / 2.0 + [fet_get $name poly_reach])}]
    rect m1 $x_from [expr {$centre - 0.115}] $x_to [expr {$centre + 0.115}]
    return $centre
}

proc gate_span {name} {
    set half [expr {([fet_get $name nf] - 1) / 2.0 * [fet_get $name pitch] + [fet_get $name l] / 2.0 - 0.02}]
    return [list [expr {[fet_get $name x] - $half}] [expr {[fet_get $name x] + $half}]]
}

# Top cell, drawn afresh
file delete -force scoria_core.mag
cellname rename (UNNAMED) scoria_core
load scoria_core -silent
set fets [dict create]

# PMOS array, mirrored left to right so that its p pin faces the followers
set array_cell scoria_pmos_array
set array_mag [file join $layout_dir $array_cell.mag]
if {![file exists $array_mag]} {
    puts stderr "error: $array_mag is missing, run layout/scoria_pmos_array.tcl first"
    exit 1
}
puts "scoria_core: placing $array_cell"
load $array_cell -silent
select top cell
lassign [box values] array_x1 array_y1 array_x2 array_y2
foreach corner {array_x1 array_y1 array_x2 array_y2} {
    set $corner [expr {[set $corner] / 200.0}]
}
load scoria_core -silent
box values 0 0 0 0
getcell $array_cell h child 0 0 parent [grid [expr {$array_x1 + $array_x2}]]um 0
select clear

# Read the array's labels, mirrored into the top cell, in um
set array_pins [dict create]
set mag [open $array_mag]
foreach line [split [read $mag] \n] {
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]
        || [regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
        dict set array_pins $name [list $layer \
            [expr {$array_x1 + $array_x2 - $x2 / 200.0}] [expr {$y1 / 200.0}] \
            [expr {$array_x1 + $array_x2 - $x1 / 200.0}] [expr {$y2 / 200.0}]]
    }
}
close $mag
foreach name {p vbp vbp_diode vcas trim3 trim2 trim1 trim0 vdd vss} {
    if {![dict exists $array_pins $name]} {
        puts stderr "error: $array_cell has no label $name"
        exit 1
    }
}

# Floorplan, column of followers and sink right of the array
# The gap carries p on metal2 from the array's pin up to M_P1.
set column_x [expr {$array_x2 + 3.0}]
set implant 0.21
set well 0.265

# M_N2 sink, two devices of 25 fingers of 16/1 um, each in its own ring
# One ring around both would leave the middle of the rows more than 15 um
# from a tap (LU.2).
set mn2_half_x [expr {(25 * 1.29 + 1.14) / 2.0}]
set mn2_half_y [expr {(16.88 + 0.69) / 2.0}]
set mn2_x [expr {$column_x + $implant + $mn2_half_x}]
set mn2a_y [expr {$implant + $mn2_half_y}]
set mn2b_y [expr {$mn2a_y + 2 * $mn2_half_y + 1.0}]
fet mn2a sky130_fd_pr__nfet_01v8 $mn2_x $mn2a_y {w 16 l 1 nf 25 guard 1 viagb 100}
fet mn2b sky130_fd_pr__nfet_01v8 $mn2_x $mn2b_y {w 16 l 1 nf 25 guard 1 viagt 100}
set mn2_top [expr {$mn2b_y + $mn2_half_y + $implant}]
set column_right [expr {$mn2_x + $mn2_half_x + $implant}]

# M_N1 follower, two rows of 20 fingers of 8/0.6 um, right aligned over M_N2
set mn1_half_x [expr {(20 * 0.89 + 1.14) / 2.0}]
set mn1_half_y [expr {(9.09 + 8.88 + 0.69) / 2.0}]
set mn1_x [expr {$column_right - $implant - $mn1_half_x}]
set mn1_y [expr {$mn2_top + 1.0 + $implant + $mn1_half_y}]
fet mn1 sky130_fd_pr__nfet_01v8_lvt $mn1_x $mn1_y {w 8 l 0.6 nf 20 m 2 guard 1 viagb 100}

# M_P1 follower, 9 fingers of 10/0.7 um, left of M_N1
# Its source bus sits level with M_N1's middle gate bar, so that p runs
# straight from M_P1's sources to M_N1's gates.
set mp1_half_x [expr {(9 * 0.99 + 1.14) / 2.0}]
set mp1_x [expr {$column_x + $well + $mp1_half_x}]
set mp1_y [expr {$mn1_y - 3.0}]
fet mp1 sky130_fd_pr__pfet_01v8_lvt $mp1_x $mp1_y {w 10 l 0.7 nf 9 guard 1 viagr 100}

set core_top [expr {max($array_y2, $mn1_y + $mn1_half_y + $implant)}]

# Supply rails on metal3, vss under the core and vdd over it
# They stop short of the array's metal3 pins, which leave the array through
# its top and bottom edges.
set vss_rail_y1 -2.5
set vss_rail_y2 -0.8
set vss_rail_y [expr {($vss_rail_y1 + $vss_rail_y2) / 2.0}]
set vdd_rail_y1 [expr {$core_top + 1.5}]
set vdd_rail_y2 [expr {$core_top + 3.2}]
set vdd_rail_y [expr {($vdd_rail_y1 + $vdd_rail_y2) / 2.0}]
set core_right [expr {$column_right + 1.0}]
set vss_rail_left $array_x1
set vdd_rail_left $array_x1
foreach name {vbp vbp_diode vcas trim3 trim2 trim1 trim0} {
    lassign [dict get $array_pins $name] layer x1 y1 x2 y2
    if {$y1 < ($array_y1 + $array_y2) / 2.0} {
        set vss_rail_left [expr {max($vss_rail_left, $x2 + 1.5)}]
    } else {
        set vdd_rail_left [expr {max($vdd_rail_left, $x2 + 1.5)}]
    }
}
rect m3 $vss_rail_left $vss_rail_y1 $core_right $vss_rail_y2
rect m3 $vdd_rail_left $vdd_rail_y1 $core_right $vdd_rail_y2

# Strap positions on metal3
set vss_strap_x [expr {$mp1_x - 2.0}]
set out_strap_x [expr {$mn1_x - 3.0}]
set vdd_strap_x [expr {$mn1_x + 3.0}]
set vss_strap2_x [expr {$column_right - 3.0}]

# p, from the array's pin up the gap to M_P1's sources and M_N1's gates
set p_y $mn1_y
set p_via_x [expr {$mn1_x - $mn1_half_x - 1.0}]
set p_jog_x [expr {$array_x2 + 1.5}]
lassign [dict get $array_pins p] layer x1 y1 x2 y2
if {$layer ne "metal2" || $x2 < $array_x2 - 0.01} {
    puts stderr "error: the array's p pin is not on metal2 at its edge facing the followers"
    exit 1
}
rect m2 $x1 $y1 [expr {$p_jog_x + 0.2}] $y2
rect m2 [expr {$p_jog_x - 0.2}] $y1 [expr {$p_jog_x + 0.2}] $p_y
strip_bus mp1 0 1 [expr {$p_y - $mp1_y}] [expr {$p_jog_x - 0.2}] $p_via_x 0.4
lassign [gate_span mn1] gate_left gate_right
rect m1 [expr {$p_via_x - 0.18}] [expr {$p_y - 0.385}] $gate_right [expr {$p_y + 0.385}]
via1 $p_via_x $p_y
pin p m2 [expr {$p_jog_x - 0.2}] [expr {$p_y - 0.2}] [expr {$p_jog_x + 0.4}] [expr {$p_y + 0.2}]

# in, M_P1's gates led out over the top of its ring
lassign [gate_span mp1] gate_left gate_right
set in_y [gate_bar mp1 0 1 $gate_left $gate_right]
set in_top [expr {$mp1_y + [fet_get mp1 half_y] + 1.2}]
rect m1 [expr {$mp1_x - 0.3}] $in_y [expr {$mp1_x + 0.3}] $in_top
pin in m1 [expr {$mp1_x - 0.3}] [expr {$in_top - 0.6}] [expr {$mp1_x + 0.3}] $in_top 1

# M_P1 drains down to the vss rail
set y [strip_bus mp1 0 0 -3.0]
via2 $vss_strap_x $y
rect m3 [expr {$vss_strap_x - 0.5}] $vss_rail_y1 [expr {$vss_strap_x + 0.5}] [expr {$y + 0.3}]

# M_P1 well ring up to the vdd rail from its right side
set ring_x [expr {$mp1_x + $mp1_half_x}]
set ring_top [expr {$mp1_y + [fet_get mp1 half_y]}]
rect m1 [expr {$ring_x - 0.115}] [expr {$ring_top - 1.0}] [expr {$ring_x + 0.115}] [expr {$vdd_rail_y + 0.13}]
via1 $ring_x $vdd_rail_y
via2 $ring_x $vdd_rail_y

# M_N2 buses, out on drains above each device centre, vss on sources below
foreach name {mn2a mn2b} {
    set y [strip_bus $name 0 0 3.0 {} {} 0.4]
    via2 $out_strap_x $y
    set y [strip_bus $name 0 1 -3.0]
    via2 $vss_strap_x $y
    via2 $vss_strap2_x $y
}
set y [expr {$mn2b_y + $mn2_half_y}]
rect m3 [expr {$vss_strap2_x - 0.5}] $vss_rail_y1 [expr {$vss_strap2_x + 0.5}] [expr {$y + 0.3}]

# M_N2 gates on vbn, one plate over the facing pad rows, led out to the right
lassign [gate_span mn2a] gate_left gate_right
set vbn_y1 [expr {$mn2a_y + 8.0 + 0.16}]
set vbn_y2 [expr {$mn2b_y - 8.0 - 0.16}]
set vbn_right [expr {$column_right + 1.0}]
rect m1 $gate_left $vbn_y1 $gate_right $vbn_y2
set vbn_y [expr {($vbn_y1 + $vbn_y2) / 2.0}]
rect m1 $gate_right [expr {$vbn_y - 0.3}] $vbn_right [expr {$vbn_y + 0.3}]
pin vbn m1 [expr {$vbn_right - 0.6}] [expr {$vbn_y - 0.3}] $vbn_right [expr {$vbn_y + 0.3}] 5

# M_N2 rings to vss, the lower one down to the rail, the upper one up to the straps
set ring_y [expr {$mn2a_y - $mn2_half_y}]
foreach x [list [expr {$mn2_x - 12.0}] $mn2_x [expr {$mn2_x + 12.0}]] {
    rect m1 [expr {$x - 0.3}] [expr {$vss_rail_y - 0.13}] [expr {$x + 0.3}] $ring_y
    via1 $x $vss_rail_y
    via2 $x $vss_rail_y
}
set ring_y [expr {$mn2b_y + $mn2_half_y}]
foreach x [list $vss_strap_x $vss_strap2_x] {
    via1 $x $ring_y
    via2 $x $ring_y
}

# M_N1 ring joined to the upper M_N2 ring
set mn1_ring_bottom [expr {$mn1_y - $mn1_half_y}]
foreach x [list [expr {$mn1_x - 6.0}] [expr {$mn1_x + 6.0}]] {
    rect m1 [expr {$x - 0.3}] $ring_y [expr {$x + 0.3}] $mn1_ring_bottom
}

# M_N1 buses, out on sources below each row centre, vdd on drains above
foreach row {0 1} {
    set y [strip_bus mn1 $row 1 -2.0 {} {} 0.4]
    via2 $out_strap_x $y
    set y [strip_bus mn1 $row 0 2.0]
    via2 $vdd_strap_x $y
}
set out_bottom [expr {$mn2a_y + 3.0 - 0.3}]
set out_top [expr {[row_y mn1 1] - 2.0 + 0.3}]
rect m3 [expr {$out_strap_x - 0.3}] $out_bottom [expr {$out_strap_x + 0.3}] $out_top
set y [expr {[row_y mn1 0] + 2.0 - 0.3}]
rect m3 [expr {$vdd_strap_x - 0.5}] $y [expr {$vdd_strap_x + 0.5}] $vdd_rail_y2
pin out m3 [expr {$out_strap_x - 0.3}] [expr {$mn2_top + 0.2}] [expr {$out_strap_x + 0.3}] [expr {$mn2_top + 0.8}] 2

# Array supplies, its metal1 straps down and up to the rails
lassign [dict get $array_pins vss] layer x1 y1 x2 y2
foreach x [list [expr {$vss_rail_left + 0.5}] [expr {$array_x2 - 0.5}]] {
    rect m1 [expr {$x - 0.3}] [expr {$vss_rail_y - 0.13}] [expr {$x + 0.3}] $y2
    via1 $x $vss_rail_y
    via2 $x $vss_rail_y
}
lassign [dict get $array_pins vdd] layer x1 y1 x2 y2
foreach x [list [expr {$vdd_rail_left + 0.5}] [expr {($vdd_rail_left + $array_x2) / 2.0}] [expr {$array_x2 - 0.5}]] {
    rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$vdd_rail_y + 0.13}]
    via1 $x $vdd_rail_y
    via2 $x $vdd_rail_y
}

# Bias and trim ports, the array's pins carried out to the core's edge
foreach {name index} {vbp 3 vbp_diode 4 vcas 6 trim3 7 trim2 8 trim1 9 trim0 10} {
    lassign [dict get $array_pins $name] layer x1 y1 x2 y2
    if {$y1 < ($array_y1 + $array_y2) / 2.0} {
        rect $layer $x1 $vss_rail_y1 $x2 $y2
        pin $name $layer $x1 $vss_rail_y1 $x2 [expr {$vss_rail_y1 + 0.6}] $index
    } else {
        rect $layer $x1 $y1 $x2 $vdd_rail_y2
        pin $name $layer $x1 [expr {$vdd_rail_y2 - 0.6}] $x2 $vdd_rail_y2 $index
    }
}

# Inner DAC nets that the benches probe, named as the extraction names them
foreach bit {0 1 2 3} {
    foreach net [list drain$bit steer_gate$bit] {
        if {[dict exists $array_pins $net]} {
            lassign [dict get $array_pins $net] layer x1 y1 x2 y2
            pin xtrim_$net $layer $x1 $y1 $x2 $y2
        }
    }
}

# Supply ports
pin vdd m3 [expr {$core_right - 1.0}] $vdd_rail_y1 $core_right $vdd_rail_y2 11
pin vss m3 [expr {$core_right - 1.0}] $vss_rail_y1 $core_right $vss_rail_y2 12

# Write the top cell and its devices, and the GDS of the whole core
# The array's own .mag is left as its script wrote it.
select clear
set cells [list scoria_core]
foreach name [dict keys $fets] {
    lappend cells [fet_get $name cell]
}
writeall force {*}$cells
gds write scoria_core.gds
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "scoria_core: %.2f x %.2f um, written to %s" \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $layout_dir]
quit -noprompt
