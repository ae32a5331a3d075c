# scoria bias layout

source [file join [file dirname [info script]] scoria_floorplan.tcl]

# Stop when the schematic holds another count of filter squares
set spice [open [file join $root circuits scoria_bias.spice]]
set schematic [read $spice]
close $spice
foreach prefix {xcn xcp} {
    set count [llength [regexp -all -inline -line "^${prefix}\\d+ " $schematic]]
    if {$count != $filter_squares} {
        puts stderr "error: circuits/scoria_bias.spice has $count $prefix squares, the layout draws $filter_squares"
        exit 1
    }
}

# Devices go into a cell of their own and are flattened into the bias cell,
# so that the merged guard rings of the mirror are paint of one cell.
file delete -force scoria_bias.mag scoria_bias_devices.mag
load scoria_bias_devices -silent

# Kit device with its fixed box lower left at (x, y), its area in um
proc device {name device x y settings} {
    set parameters [dict merge [sky130::${device}_defaults] $settings]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set area {}
    foreach value [select bbox] {
        lappend area [expr {$value / 200.0}]
    }
    select clear
    return $area
}

# Mirror islands, left strip the drain and right strip the source
# Row A faces M_N2's lower unit row and row B its upper one, and dummies
# close both ends of each row.
set islands {
    A 0 dummy_a0 16 vss
    A 1 diode 16 iref
    A 2 branch1 16 vbp_diode
    A 3 dummy_a3 16 vss
    B 0 dummy_b0 16 vss
    B 1 cas_sink 8 vcas
    B 2 branch2 16 vbp_diode
    B 3 dummy_b3 16 vss
}
foreach {row index name width drain} $islands {
    set x [island_x $index]
    set y [expr {$row eq "A" ? $row_a_y : $row_b_y}]
    set half_y [expr {($width + 2 * (0.275 + 0.165) + 0.69) / 2.0}]
    set via_side [expr {$row eq "A" ? "viagb" : "viagt"}]
    device $name sky130_fd_pr__nfet_01v8 [expr {$x - $island_pitch / 2.0}] [expr {$y - $half_y}] \
        [dict create w $width l 1 nf 1 guard 1 $via_side 100]
    puts [format "scoria_bias: %-9s nfet_01v8 %2g/1 um, drain %-9s at (%.3f, %.3f)" $name $width $drain $x $y]
}

# Filter resistors, 20 strips of 100 um each
# The strips are drawn apart and joined in series on metal1 below, so that
# each one extracts as one 100 um element of the schematic.
set strip_count 20
set strip_pitch 0.83
set resistor_areas [dict create]
set x $strip_x
foreach name {vbp_filter vbn_filter} {
    set area [device $name sky130_fd_pr__res_high_po_0p35 $x $strip_bottom {l 100 nx 20 guard 0}]
    dict set resistor_areas $name $area
    lassign $area x1 y1 x2 y2
    puts [format "scoria_bias: %-10s %d strips of res_high_po_0p35 at 100 um, x %.3f to %.3f um, y %.3f to %.3f um" \
        $name $strip_count $x1 $x2 $y1 $y2]
    set x [expr {$x2 + $strip_gap}]
}

# vcas diode left of the array, with its n-well ring on the left side
set diode_x [expr {$macro_left + 4.0}]
set diode_y 2.0
set diode_half_x [expr {(2 + 0.29 + 1.14) / 2.0}]
set half_y [expr {(0.85 + 2 * (0.32 + 0.165) + 0.69) / 2.0}]
device cas_diode sky130_fd_pr__pfet_01v8 [expr {$diode_x - $diode_half_x}] [expr {$diode_y - $half_y}] \
    {w 0.85 l 2 nf 1 guard 1 viagl 100}
puts [format "scoria_bias: cas_diode pfet_01v8 0.85/2 um, at (%.3f, %.3f)" $diode_x $diode_y]

# Flatten the devices into the bias cell
flatten scoria_bias
load scoria_bias -silent
cellname delete scoria_bias_devices

set island_0 [island_x 0]
set island_1 [island_x 1]
set island_2 [island_x 2]
set island_3 [island_x 3]
set strip 0.645
set pad 8.32
set half_pitch [expr {$island_pitch / 2.0}]

# Widen the outer ring sides into bars for vias
set bar_a [expr {$row_a_y - 8.99}]
set bar_b [expr {$row_b_y + 8.99}]
rect m1 [expr {$island_0 - 1.19}] [expr {$row_a_y - 9.3}] [expr {$island_3 + 1.19}] [expr {$row_a_y - 8.67}]
rect m1 [expr {$island_0 - 1.19}] [expr {$row_b_y + 8.67}] [expr {$island_3 + 1.19}] [expr {$row_b_y + 9.3}]

# Tie sources and dummy drains to a vss bus in each row
foreach y [list [expr {$row_a_y - 2.5}] [expr {$row_b_y + 2.5}]] {
    rect m2 [expr {$island_0 - $strip - 0.2}] [expr {$y - 0.2}] [expr {$island_3 + $strip + 0.2}] [expr {$y + 0.2}]
    foreach x [list $island_0 $island_1 $island_2 $island_3] {
        via1 [expr {$x + $strip}] $y
    }
    via1 [expr {$island_0 - $strip}] $y
    via1 [expr {$island_3 - $strip}] $y
}

# Drop two vss lines from the top bar through both buses to metal3 below
# the mirror, where the buffer joins the core's vss rail.
set vss_via_y -0.55
foreach x [list [expr {$island_0 + $half_pitch}] [expr {$island_2 + $half_pitch}]] {
    rect m2 [expr {$x - 0.15}] [expr {$vss_via_y - 0.15}] [expr {$x + 0.15}] $bar_b
    via1 $x $bar_a
    via1 $x $bar_b
    via2 $x $vss_via_y
    rect m3 [expr {$x - 0.4}] [expr {$vss_via_y - 0.2}] [expr {$x + 0.4}] [expr {$vss_via_y + 0.2}]
}

# Tie the dummy gates to the vss lines
foreach {x y x_line} [list \
        $island_0 [expr {$row_a_y - $pad}] [expr {$island_0 + $half_pitch}] \
        $island_3 [expr {$row_a_y - $pad}] [expr {$island_3 - $half_pitch}] \
        $island_0 [expr {$row_b_y + $pad}] [expr {$island_0 + $half_pitch}] \
        $island_3 [expr {$row_b_y + $pad}] [expr {$island_3 - $half_pitch}]] {
    via1 $x $y
    rect m2 [expr {min($x, $x_line) - 0.15}] [expr {$y - 0.18}] [expr {max($x, $x_line) + 0.15}] [expr {$y + 0.18}]
}

# Join the input gates on iref, row A's upper pads to row B's lower pads
# A pad of a narrower island sits nearer its row, and a short line joins
# it to the bus.
set gate_a [expr {$row_a_y + $pad}]
set gate_b [expr {$row_b_y - $pad}]
set iref_x [expr {$island_1 + $half_pitch}]
foreach y [list $gate_a $gate_b] {
    rect m2 [expr {$island_1 - $strip - 0.15}] [expr {$y - 0.18}] [expr {$island_2 + 0.3}] [expr {$y + 0.18}]
}
foreach {row index name width drain} $islands {
    if {$drain ne "vss"} {
        set x [island_x $index]
        if {$row eq "A"} {
            set y [expr {$row_a_y + $width / 2.0 + 0.32}]
            set bus $gate_a
        } else {
            set y [expr {$row_b_y - $width / 2.0 - 0.32}]
            set bus $gate_b
        }
        via1 $x $y
        rect m2 [expr {$x - 0.15}] [expr {min($y, $bus)}] [expr {$x + 0.15}] [expr {max($y, $bus)}]
    }
}
rect m2 [expr {$iref_x - 0.15}] $gate_a [expr {$iref_x + 0.15}] $gate_b

# Reference diode drain up to its gates
set y [expr {$row_a_y + 1.0}]
via1 [expr {$island_1 - $strip}] $y
rect m2 [expr {$island_1 - $strip - 0.15}] $y [expr {$island_1 - $strip + 0.15}] $gate_a

# Branch and sink drains over to their spines
foreach {x y} [list $island_2 [expr {$row_a_y + 2.0}] $island_1 $row_b_y $island_2 [expr {$row_b_y - 2.0}]] {
    via1 [expr {$x - $strip}] $y
    rect m2 [expr {$x - $strip}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via2 $x $y
}

# Spines on metal3 down to the bottom tracks, vcas and vbp_diode also up
# to the top of the core
set spine_bottom 0.3
set spine_top [expr {$core_y2 - 0.4}]
set track_iref [expr {$core_y1 + 0.15}]
set track_branch [expr {$core_y1 + 0.85}]
foreach {x top track} [list $island_1 $spine_top $track_iref \
        $iref_x [expr {($gate_a + $gate_b) / 2.0}] $track_iref \
        $island_2 $spine_top $track_branch] {
    rect m3 [expr {$x - 0.15}] $spine_bottom [expr {$x + 0.15}] $top
    via2 $x $spine_bottom
    via2 $x $top
    rect m2 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $spine_bottom
}

# vcas up into the row U1 square of column 2
via3 $island_1 $spine_top
rect m4 [expr {$island_1 - 0.25}] [expr {$spine_top - 0.2}] [expr {$island_1 + 0.25}] [expr {[dict get $row_y U1] + 1.0}]

# Join the strips at alternate ends, leaving both ends of the chain below
foreach name {vbp_filter vbn_filter} {
    lassign [dict get $resistor_areas $name] left bottom right top
    set centre_x [expr {($left + $right) / 2.0}]
    set centre_y [expr {($bottom + $top) / 2.0}]
    set heads {}
    for {set k 0} {$k < $strip_count} {incr k} {
        lappend heads [expr {$centre_x + ($k - ($strip_count - 1) / 2.0) * $strip_pitch}]
    }
    for {set k 0} {$k < $strip_count - 1} {incr k} {
        set y [expr {$centre_y + ($k % 2 == 0 ? 51.8 : -51.8)}]
        rect m1 [expr {[lindex $heads $k] - 0.125}] [expr {$y - 0.2}] \
            [expr {[lindex $heads [expr {$k + 1}]] + 0.125}] [expr {$y + 0.2}]
    }
    set ${name}_heads $heads
    set head_bottom [expr {$centre_y - 52.05}]
    set resistor_top $top
}

# MIM squares: capacitor, top contact, top plate and bottom plate
set s_x [expr {[column_x 4] + $square + 2 * $plate_margin + $plate_gap}]
set s_y [expr {$resistor_top + 0.5}]
proc slot_area {slot} {
    if {$slot eq "S"} {
        set x $::s_x
        set y $::s_y
    } else {
        lassign [split $slot /] row column
        set x [column_x $column]
        set y [dict get $::row_y $row]
    }
    return [list $x $y [expr {$x + $::square}] [expr {$y + $::square}]]
}

proc mim_square {slot} {
    lassign [slot_area $slot] x1 y1 x2 y2
    set margin $::plate_margin
    rect m3 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

# Join two neighbouring squares, plates over the whole gap, tops by a strap
proc join_squares {layer first second} {
    lassign [slot_area $first] ax1 ay1 ax2 ay2
    lassign [slot_area $second] bx1 by1 bx2 by2
    set margin $::plate_margin
    if {min($ax2, $bx2) > max($ax1, $bx1)} {
        set gap [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
        set vertical 1
    } else {
        set gap [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
        set vertical 0
    }
    lassign $gap x1 y1 x2 y2
    if {$layer eq "m3"} {
        if {$vertical} {
            rect m3 [expr {$x1 - $margin}] $y1 [expr {$x2 + $margin}] $y2
        } else {
            rect m3 $x1 [expr {$y1 - $margin}] $x2 [expr {$y2 + $margin}]
        }
    } elseif {$vertical} {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect m4 [expr {$middle - 2.0}] [expr {$y1 - 0.5}] [expr {$middle + 2.0}] [expr {$y2 + 0.5}]
    } else {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect m4 [expr {$x1 - 0.5}] [expr {$middle - 2.0}] [expr {$x2 + 0.5}] [expr {$middle + 2.0}]
    }
}

proc neighbours {first second} {
    if {$first eq "S" || $second eq "S"} {
        return [expr {"$first$second" in {SU2/4 U2/4S}}]
    }
    set rows {L1 L2 U1 U2 U3}
    lassign [split $first /] row_a column_a
    lassign [split $second /] row_b column_b
    set step [expr {abs([lsearch $rows $row_a] - [lsearch $rows $row_b])}]
    return [expr {$step + abs($column_a - $column_b) == 1}]
}

# Fill the plate between four slots that meet at a corner, where two
# diagonal squares share a plate and no square of the other plate is among
# the four. The fill reaches 1 um into each slot, which closes the notch
# that an empty slot would leave within 1.2 um of two plates (capm.2b).
proc fill_corners {slots used} {
    set rows {L1 L2 U1 U2 U3}
    foreach row [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        for {set column 0} {$column < 4} {incr column} {
            set right [expr {$column + 1}]
            set block [list $row/$column $row/$right $above/$column $above/$right]
            set other 0
            foreach slot $block {
                if {$slot ni $slots && $slot in $used} {
                    incr other
                }
            }
            set diagonal [expr {([lindex $block 0] in $slots && [lindex $block 3] in $slots)
                || ([lindex $block 1] in $slots && [lindex $block 2] in $slots)}]
            if {$diagonal && $other == 0} {
                lassign [slot_area $row/$column] x1 y1 x2 y2
                lassign [slot_area $above/$right] x3 y3
                rect m3 [expr {$x2 - 1.0}] [expr {$y2 - 1.0}] [expr {$x3 + 1.0}] [expr {$y3 + 1.0}]
            }
        }
    }
}

# Draw each line's squares
set lines [dict create \
    vbn [lrange $vbn_slots 0 [expr {$filter_squares - 1}]] \
    vbp [lrange $vbp_slots 0 [expr {$filter_squares - 1}]] \
    vcas $vcas_slots]
dict for {line slots} $lines {
    foreach slot $slots {
        mim_square $slot
    }
    puts "scoria_bias: $line, [llength $slots] MIM squares of 30 um, $slots"
}

# Join the plates on each rail and the tops on each line
set plates [list [dict get $lines vbn] [concat [dict get $lines vbp] $vcas_slots]]
foreach group [list {*}$plates {*}[dict values $lines]] layer {m3 m3 m4 m4 m4} {
    foreach first $group {
        foreach second $group {
            if {$first < $second && [neighbours $first $second]} {
                join_squares $layer $first $second
            }
        }
    }
}
foreach group $plates {
    fill_corners $group [concat {*}$plates]
}

# vbp_diode from the mirror to the first strip of its resistor
set head [lindex $vbp_filter_heads 0]
rect m2 [expr {$island_2 - 0.15}] [expr {$track_branch - 0.18}] [expr {$head + 0.13}] [expr {$track_branch + 0.18}]
via1 $head $track_branch

# iref from the mirror to the first strip of the vbn resistor
set head [lindex $vbn_filter_heads 0]
rect m2 [expr {$iref_x - 0.15}] $core_y1 [expr {$head + 0.2}] [expr {$track_iref + 0.15}]
rect m1 [expr {$head - 0.125}] [expr {$track_iref - 0.08}] [expr {$head + 0.125}] $head_bottom
via1 $head [expr {$track_iref + 0.05}]

# vbn from the last strip over to the line's first square
set head [lindex $vbn_filter_heads end]
set y [expr {$head_bottom + 1.0}]
set y_run [expr {$head_bottom + 3.0}]
stack $head $y 1 4
lassign [slot_area [lindex $vbn_slots 0]] left bottom right top
rect m4 [expr {$head - 0.25}] $y [expr {$head + 0.25}] [expr {$y_run + 0.25}]
rect m4 [expr {$right - 2.0}] [expr {$y_run - 0.25}] [expr {$head + 0.25}] [expr {$y_run + 0.25}]

# vbp from the last strip up to the line's first square on metal5
set head [lindex $vbp_filter_heads end]
stack $head $y 1 5
lassign [slot_area [lindex $vbp_slots 0]] left bottom right top
set y_square [expr {($bottom + $top) / 2.0}]
set x_square [expr {($left + $right) / 2.0}]
rect m5 [expr {$head - 0.8}] [expr {$y - 0.8}] [expr {$head + 0.8}] [expr {$y_square + 0.8}]
rect m5 [expr {$x_square - 0.8}] [expr {$y_square - 0.8}] [expr {$head + 0.8}] [expr {$y_square + 0.8}]
via4 $x_square $y_square

# vcas diode, source tied to the well ring and the ring to a vdd strap
# The strap runs down the macro's left edge from the row U1 plate.
rect m1 [expr {$diode_x - $diode_half_x - 0.115}] [expr {$diode_y - 0.2}] [expr {$diode_x - 1.03}] [expr {$diode_y + 0.2}]
rect m1 [expr {$diode_x + 0.7}] [expr {$diode_y - 0.86}] [expr {$diode_x + 1.26}] [expr {$diode_y - 0.2}]
set strap_x [expr {$macro_left + 0.5}]
via1 [expr {$diode_x - $diode_half_x}] $diode_y
via2 $strap_x $diode_y
rect m2 $strap_x [expr {$diode_y - 0.15}] [expr {$diode_x - $diode_half_x}] [expr {$diode_y + 0.15}]
rect m3 $macro_left [expr {$diode_y - 0.3}] [expr {$macro_left + 1.0}] [expr {[dict get $row_y U1] - $plate_margin + 0.1}]

# vcas under the core from the diode's drain and gate to the mirror's spine
set drain_x [expr {$diode_x + 0.98}]
via1 $drain_x [expr {$diode_y - 0.53}]
rect m2 [expr {$drain_x - 0.15}] $core_y1 [expr {$drain_x + 0.15}] [expr {$diode_y - 0.53}]
rect m2 [expr {$drain_x - 0.15}] $core_y1 [expr {$island_1 + 0.15}] [expr {$track_iref + 0.15}]

# Write the cell
select clear
writeall force scoria_bias
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "scoria_bias: x %.2f to %.2f um, y %.2f to %.2f um, written to %s" \
    [expr {$x1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y1 / 200.0}] [expr {$y2 / 200.0}] $layout_dir]
quit -noprompt
