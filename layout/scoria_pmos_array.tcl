# PMOS source array and trim switches

# The cell is written to build/layout as one flat cell with its lower-left
# corner at the origin, and layout/scoria_core.tcl reads its pins from there.

# Element map, one letter per pair of elements that share a drain, as seen
# from above. P is M_P2 (drain p), 0 to 3 are the DAC bits (drain0 to
# drain3), D is the vbp diode (gate and drain on vbp_diode) and - a dummy
# pair. Every group but the diode is point-symmetric about the map's centre,
# so its centroid lies there. A dummy row lies above and below the map, and a
# dummy element at each end of every row.
#
# The diode has five elements, but an inner strip always serves two fingers.
# Its odd element comes from d, a diode pair at a row end whose outer element
# and row-end dummy have every strip on vbp_diode, so that only the inner
# element conducts and LVS drops the two shorted ones. An odd count cannot be
# mirrored, so the diode keeps to the middle row, and its two whole pairs sit
# where their offsets nearly cancel the half pair's. The slot that mirrors
# the inner D is a dummy. Rows of nine pairs keep bit 0 in the centre slot
# and give the diode room, and the two M_P2 pairs that left the middle row
# stand at the ends of the second and fourth rows.
set element_map {
    {- P 3 P 2 P 3 P -}
    {P P P 1 3 2 P P -}
    {d 3 D P 0 P - 3 D}
    {- P P 2 3 1 P P P}
    {- P 3 P 2 P 3 P -}
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir
puts "scoria_pmos_array: building into $out_dir"

# Coordinates below are integers in 5 nm steps, with x = 0 on the array's
# centre line and y = 0 at the top of the top dummy row. The offset moves the
# lower-left corner to the origin when a shape is painted.

proc um {value} {
    return [format "%.3fum" [expr {$value / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global offset_x offset_y
    box values [um [expr {$x1 + $offset_x}]] [um [expr {$y1 + $offset_y}]] \
        [um [expr {$x2 + $offset_x}]] [um [expr {$y2 + $offset_y}]]
    paint $layer
}

# Contacts are painted after every wire, so that no later wire covers one
set contacts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    cut via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    rect metal3 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    cut via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Narrow metal2 track through the via pads at xs. Pads closer than a
# spacing are joined, because the gap between them would be a notch.
proc track {y xs} {
    set xs [lsort -integer $xs]
    rect metal2 [lindex $xs 0] [expr {$y - 20}] [lindex $xs end] [expr {$y + 20}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 134} {
            rect metal2 $a [expr {$y - 37}] $b [expr {$y + 37}]
        }
    }
}

# Tap strip: diffusion, local interconnect and metal1, with a licon and an
# mcon bar along its long axis that stops short of the ends.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set margin 60
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        set bar [list [expr {$x1 + $margin}] [expr {$middle - 17}] [expr {$x2 - $margin}] [expr {$middle + 17}]]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        set bar [list [expr {$middle - 17}] [expr {$y1 + $margin}] [expr {$middle + 17}] [expr {$y2 - $margin}]]
    }
    cut ${kind}subdiffcont {*}$bar
    cut viali {*}$bar
}

# Guard ring of four tap strips, solid at the corners
proc ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 [expr {$y1 + $width + 40}] [expr {$x1 + $width}] [expr {$y2 - $width - 40}]
    tap $kind [expr {$x2 - $width}] [expr {$y1 + $width + 40}] $x2 [expr {$y2 - $width - 40}]
    rect ${kind}subdiff $x1 $y1 [expr {$x1 + $width}] $y2
    rect ${kind}subdiff [expr {$x2 - $width}] $y1 $x2 $y2
    rect locali $x1 $y1 [expr {$x1 + $width}] $y2
    rect locali [expr {$x2 - $width}] $y1 $x2 $y2
    rect metal1 $x1 $y1 [expr {$x1 + $width}] $y2
    rect metal1 [expr {$x2 - $width}] $y1 $x2 $y2
}

# Generator cells and the geometry that the routing needs: the diffusion
# box, the contact and gate pitch (a contact column is 0.29 um wide) and
# the gate pads above or below.
units microns
proc to_steps {values} {
    set result {}
    foreach value $values {
        lappend result [expr {round($value * 200)}]
    }
    return $result
}

proc make_device {kind w l nf topc botc} {
    set parameters [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc $topc
    dict set parameters botc $botc
    # The generator draws wrong shapes unless the units are internal
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$parameters]
    units microns
    load $name
    box values -100um -100um 100um 100um
    select area [string index $kind 0]diff
    set diffusion [to_steps [select bbox]]
    select clear
    lassign $diffusion dx1 dy1 dx2 dy2
    set length [expr {round($l * 200)}]
    set first [expr {$dx1 + 58 + $length / 2}]
    set device [dict create name $name diffusion $diffusion length $length \
        pitch [expr {$length + 58}] first_contact [expr {$dx1 + 29}] first_gate $first]
    foreach {side y1 y2} [list top [expr {$dy2 + 1}] [expr {$dy2 + 400}] \
                               bottom [expr {$dy1 - 400}] [expr {$dy1 - 1}]] {
        set half_pitch [expr {($length + 58) / 2}]
        box values [um [expr {$dx1 - 200}]] [um $y1] [um [expr {$first + $half_pitch}]] [um $y2]
        select area metal1
        set pad [select bbox]
        select clear
        if {[llength $pad] == 4 && [lindex $pad 2] > [lindex $pad 0]} {
            dict set device $side [to_steps $pad]
        }
    }
    return $device
}

set array_fingers [expr {2 * [llength [lindex $element_map 0]] + 2}]
set array_device [make_device pfet 4 1 $array_fingers 1 0]
set switch_device [make_device pfet 4 0.5 30 0 1]
set pmos_drive [make_device pfet 2 0.15 1 0 1]
set nmos_drive [make_device nfet 2 0.15 1 1 0]

# Device with its diffusion centred on x and its diffusion top at y
proc place {device x y} {
    global offset_x offset_y
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    set origin_x [expr {$x - ($dx1 + $dx2) / 2 + $offset_x}]
    set origin_y [expr {$y - $dy2 + $offset_y}]
    getcell [dict get $device name] child 0 0 parent [um $origin_x] [um $origin_y]
}

proc contact_x {device x j} {
    return [expr {$x + [dict get $device first_contact] + $j * [dict get $device pitch]}]
}

proc gate_x {device x i} {
    return [expr {$x + [dict get $device first_gate] + $i * [dict get $device pitch]}]
}

# Gate pad of finger i, relative to a diffusion at x with its top at y
proc pad {device side x y i} {
    lassign [dict get $device diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $device $side] px1 py1 px2 py2
    set shift [expr {[gate_x $device $x $i] - [gate_x $device 0 0]}]
    set lift [expr {$y - $dy2}]
    return [list [expr {$px1 + $shift}] [expr {$py1 + $lift}] [expr {$px2 + $shift}] [expr {$py2 + $lift}]]
}

# Floorplan, diffusion tops and bottoms from the top row down
set row_pitch 1050
set array_rows 7
set array_height 800
set switch_top [expr {-($array_rows - 1) * $row_pitch - $array_height - 360}]
set switch_bottom [expr {$switch_top - 800}]
set pmos_top [expr {$switch_bottom - 1240}]
set pmos_bottom [expr {$pmos_top - 400}]
set nmos_top [expr {$pmos_bottom - 640}]
set nmos_bottom [expr {$nmos_top - 400}]
set column_pitch 260
set columns 12
# The ring clears the wider of the array and switch rows by 0.305 um
set ring_inner [expr {max([lindex [dict get $array_device diffusion] 2], [lindex [dict get $switch_device diffusion] 2]) + 61}]
set ring_tap 82
set ring_outer [expr {$ring_inner + 140}]
set cell_top 400
set cell_bottom [expr {$nmos_bottom - 400}]
set offset_x $ring_outer
set offset_y [expr {-$cell_bottom}]

# Place the devices
load scoria_pmos_array_devices
box values 0 0 0 0
for {set row 0} {$row < $array_rows} {incr row} {
    place $array_device 0 [expr {-$row * $row_pitch}]
}
place $switch_device 0 $switch_top
proc column_x {column} {
    global columns column_pitch
    return [expr {round(($column - ($columns - 1) / 2.0) * $column_pitch)}]
}
for {set column 0} {$column < $columns} {incr column} {
    place $pmos_drive [column_x $column] $pmos_top
    place $nmos_drive [column_x $column] $nmos_top
}

# Flatten the devices, so that the cell holds paint only and a cell that
# loads it never meets generator cells of the same name
flatten scoria_pmos_array
load scoria_pmos_array
puts "scoria_pmos_array: [expr {$array_rows * $array_fingers + 30 + 2 * $columns}] device fingers placed"

# Draw the n-well and the guard rings
set ntap_top 200
set ntap_bottom [expr {$pmos_bottom - 300}]
set ptap_top [expr {$pmos_bottom - 478}]
set ptap_bottom [expr {$nmos_bottom - 300}]
rect nwell [expr {-$ring_inner - $ring_tap - 36}] [expr {$ntap_bottom - 36}] \
    [expr {$ring_inner + $ring_tap + 36}] [expr {$ntap_top + $ring_tap + 36}]
ring n [expr {-$ring_inner - $ring_tap}] $ntap_bottom [expr {$ring_inner + $ring_tap}] \
    [expr {$ntap_top + $ring_tap}] $ring_tap
ring p [expr {-$ring_inner - $ring_tap}] $ptap_bottom [expr {$ring_inner + $ring_tap}] \
    [expr {$ptap_top + $ring_tap}] $ring_tap

# Widen the supply straps on the rings
rect metal1 -$ring_outer $ntap_bottom -$ring_inner $cell_top
rect metal1 $ring_inner $ntap_bottom $ring_outer $cell_top
rect metal1 -$ring_outer $ntap_top $ring_outer $cell_top
rect metal1 -$ring_outer $cell_bottom -$ring_inner [expr {$ptap_top + $ring_tap}]
rect metal1 $ring_inner $cell_bottom $ring_outer [expr {$ptap_top + $ring_tap}]
rect metal1 -$ring_outer $cell_bottom $ring_outer [expr {$ptap_bottom + $ring_tap}]

# Array rows, with a metal3 spine a net over the centre column. The p
# spine lies beside vbp only, away from the quiet DAC drains, and the
# vbp_diode spine lies at the other side, beside drain1.
set spine_x [dict create p -350 vbp -210 drain0 -70 drain3 70 drain2 210 drain1 350 vbp_diode 490]
set array_slot [dict create p -100 drain3 -300 drain2 -500 drain1 -700 drain0 -700 vbp_diode -500]
set drain_nets [dict create P p 0 drain0 1 drain1 2 drain2 3 drain3 D vbp_diode d vbp_diode - vdd]
set gate_nets [dict create P vbp 0 vbp 1 vbp 2 vbp 3 vbp D vbp_diode d vbp_diode - vdd]
set spine_top [dict create]
set spine_bottom [dict create]
set vbp_bottom 0
set elements [dict create]

for {set row 0} {$row < $array_rows} {incr row} {
    set top [expr {-$row * $row_pitch}]
    set bottom [expr {$top - $array_height}]

    # net of each contact column and of each gate
    set nets [lrepeat [expr {$array_fingers + 1}] vdd]
    set gates [lrepeat $array_fingers vdd]
    set active [expr {$row > 0 && $row < $array_rows - 1}]
    if {$active} {
        set pairs [lindex $element_map [expr {$row - 1}]]
        set last_pair [expr {[llength $pairs] - 1}]
        for {set pair 0} {$pair <= $last_pair} {incr pair} {
            set letter [lindex $pairs $pair]
            set drain [expr {2 * $pair + 2}]
            set net [dict get $drain_nets $letter]
            lset nets $drain $net
            lset gates [expr {$drain - 1}] [dict get $gate_nets $letter]
            lset gates $drain [dict get $gate_nets $letter]
            set conducting [list [expr {$drain - 1}] $drain]

            # Short the outer element of a half pair and the row-end dummy
            if {$letter eq "d"} {
                if {$pair == 0} {
                    set dummy 0
                    set conducting [list $drain]
                } elseif {$pair == $last_pair} {
                    set dummy [expr {$array_fingers - 1}]
                    set conducting [list [expr {$drain - 1}]]
                } else {
                    error "scoria_pmos_array: half pair d at slot $pair of map row [expr {$row - 1}] is not at a row end"
                }
                lset nets $dummy $net
                lset nets [expr {$dummy + 1}] $net
                lset gates $dummy $net
            }

            if {$net ne "vdd"} {
                foreach finger $conducting {
                    dict lappend elements $net [list [gate_x $array_device 0 $finger] [expr {$top - $array_height / 2}]]
                }
            }
        }
    }

    # Draw the source bus under the row
    rect metal1 -$ring_inner [expr {$bottom - 120}] $ring_inner [expr {$bottom - 40}]

    # Tie sources to the bus and drains to their tracks
    set spans [dict create]
    for {set j 0} {$j <= $array_fingers} {incr j} {
        set x [contact_x $array_device 0 $j]
        set net [lindex $nets $j]
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 23}] [expr {$bottom - 80}] [expr {$x + 23}] $bottom
        } else {
            set y [expr {$top + [dict get $array_slot $net]}]
            via1 $x $y
            dict lappend spans $net $x
        }
    }

    # Run the drain tracks to the spines
    dict for {net xs} $spans {
        set y [expr {$top + [dict get $array_slot $net]}]
        set spine [dict get $spine_x $net]
        track $y [concat $xs $spine]
        via2 $spine $y
        if {![dict exists $spine_top $net]} {
            dict set spine_top $net $y
        }
        dict set spine_bottom $net $y
    }

    # Group the gates into runs on one net
    set runs {}
    for {set finger 0} {$finger < $array_fingers} {incr finger} {
        set net [lindex $gates $finger]
        if {[llength $runs] > 0 && [lindex $runs end 0] eq $net} {
            lset runs end 2 $finger
        } else {
            lappend runs [list $net $finger $finger]
        }
    }

    # Strap each run's pads with a metal1 bar and tie the bar to its net.
    # A vdd bar that reaches a row end takes vdd from the end strip only,
    # as in the dummy rows, and a bar on a drain net joins its drain strips.
    set pad_bottom [lindex [pad $array_device top 0 $top 0] 1]
    set pad_top [lindex [pad $array_device top 0 $top 0] 3]
    set via_y [expr {$pad_bottom + 23}]
    set left_stripe [contact_x $array_device 0 0]
    set right_stripe [contact_x $array_device 0 $array_fingers]
    set vbp_vias {}
    foreach run $runs {
        lassign $run net first last
        set x1 [lindex [pad $array_device top 0 $top $first] 0]
        set x2 [lindex [pad $array_device top 0 $top $last] 2]
        if {$first == 0} {
            set x1 [expr {$left_stripe - 23}]
        }
        if {$last == $array_fingers - 1} {
            set x2 [expr {$right_stripe + 23}]
        }
        rect metal1 $x1 $pad_bottom $x2 $pad_top

        if {$net eq "vbp"} {
            set spine [dict get $spine_x vbp]
            if {$x1 < $spine && $spine < $x2} {
                set x $spine
                via2 $x $via_y
                set vbp_bottom $via_y
            } else {
                set x [gate_x $array_device 0 [expr {($first + $last) / 2}]]
            }
            rect metal1 [expr {$x - 32}] [expr {$via_y - 32}] [expr {$x + 32}] [expr {$via_y + 32}]
            via1 $x $via_y
            lappend vbp_vias $x
            continue
        }

        set ends {}
        if {$first == 0 && [lindex $nets 0] eq $net} {
            lappend ends 0
        }
        if {$last == $array_fingers - 1 && [lindex $nets end] eq $net} {
            lappend ends $array_fingers
        }
        set inner {}
        for {set j [expr {$first + 1}]} {$j <= $last} {incr j} {
            if {$j % 2 == 0 && [lindex $nets $j] eq $net} {
                lappend inner $j
            }
        }
        if {$net eq "vdd" && [llength $ends] > 0} {
            set joins $ends
        } else {
            set joins [concat $ends $inner]
        }
        if {[llength $joins] == 0} {
            error "scoria_pmos_array: gates $first to $last of row $row on $net meet no strip of their net"
        }
        foreach j $joins {
            set x [contact_x $array_device 0 $j]
            rect metal1 [expr {$x - 23}] $top [expr {$x + 23}] $pad_top
        }
    }

    # Join the vbp bars of a row on metal2 over the pads
    if {$active && [lsearch -exact $vbp_vias [dict get $spine_x vbp]] < 0} {
        error "scoria_pmos_array: the vbp spine meets no vbp bar in row $row"
    }
    if {[llength $vbp_vias] > 1} {
        track $via_y $vbp_vias
    }
}

# Run the diode's spine up to the top edge
set diode_spine [dict get $spine_x vbp_diode]
rect metal3 [expr {$diode_spine - 30}] [dict get $spine_bottom vbp_diode] [expr {$diode_spine + 30}] $cell_top
set vbp_diode_pin [list [expr {$diode_spine - 30}] [expr {$cell_top - 200}] [expr {$diode_spine + 30}] $cell_top]

# Report the element counts and the diode's centroid
set centre_y [expr {-($array_rows - 1) * $row_pitch / 2.0 - $array_height / 2.0}]
foreach net {p drain0 drain1 drain2 drain3 vbp_diode} {
    set count [llength [dict get $elements $net]]
    set sum_x 0.0
    set sum_y 0.0
    foreach element [dict get $elements $net] {
        lassign $element x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    puts [format "scoria_pmos_array: %-9s %2d elements, centroid %+.3f um in x and %+.3f um in y from the array's centre" \
        $net $count [expr {$sum_x / $count / 200.0}] [expr {($sum_y / $count - $centre_y) / 200.0}]]
}

# Switch row, steering and dump cascodes sharing diffusion in the pattern
# vss, dump, drain, steer, p, steer, drain, dump, vss
set switch_nets {p drain0 vss}
set switch_gates {steer_gate0 dump_gate0}
foreach {bit blocks} {1 1 2 2 3 4} {
    for {set block 0} {$block < $blocks} {incr block} {
        lappend switch_nets drain$bit p drain$bit vss
        lappend switch_gates dump_gate$bit steer_gate$bit steer_gate$bit dump_gate$bit
    }
}
set switch_slot [dict create p -100 drain3 -260 drain2 -420 drain1 -580 drain0 -740]
set vss_bus_bottom [expr {$switch_top + 40}]
set vss_bus_top [expr {$switch_top + 200}]

# Tie the switch diffusions to the vss bus and the tracks
set spans [dict create]
set vss_xs {}
for {set j 0} {$j <= 30} {incr j} {
    set x [contact_x $switch_device 0 $j]
    set net [lindex $switch_nets $j]
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 23}] $switch_top [expr {$x + 23}] [expr {$vss_bus_bottom + 60}]
        lappend vss_xs $x
    } else {
        via1 $x [expr {$switch_top + [dict get $switch_slot $net]}]
        dict lappend spans $net $x
    }
}

# Run the tracks to the spines, and p out to the left edge
dict for {net xs} $spans {
    set y [expr {$switch_top + [dict get $switch_slot $net]}]
    set spine [dict get $spine_x $net]
    lappend xs $spine
    if {$net eq "p"} {
        lappend xs -$ring_outer
        set p_pin [list -$ring_outer [expr {$y - 37}] [expr {-$ring_outer + 200}] [expr {$y + 37}]]
        rect metal2 {*}$p_pin
    }
    track $y $xs
    via2 $spine $y
    rect metal3 [expr {$spine - 30}] $y [expr {$spine + 30}] [dict get $spine_top $net]
}

# Take the dump current over the n-tap ring down to the p-tap ring
set vss_right [expr {[tcl::mathfunc::max {*}$vss_xs] + 23}]
rect metal1 [expr {[tcl::mathfunc::min {*}$vss_xs] - 23}] $vss_bus_bottom $vss_right $vss_bus_top
set vss_via_y [expr {($vss_bus_bottom + $vss_bus_top) / 2}]
foreach x [list [expr {$vss_right - 40}] [expr {$vss_right - 170}]] {
    via1 $x $vss_via_y
}
rect metal2 [expr {$vss_right - 202}] $vss_bus_bottom $ring_outer $vss_bus_top
set vss_land [expr {($nmos_top + $nmos_bottom) / 2}]
rect metal2 $ring_inner [expr {$vss_land - 200}] $ring_outer $vss_bus_top
foreach y [list [expr {$vss_land - 130}] [expr {$vss_land + 130}]] {
    foreach x [list [expr {$ring_inner + 50}] [expr {$ring_outer - 50}]] {
        via1 $x $y
    }
}

# Run the vbp spine up to the top edge
set vbp_x [dict get $spine_x vbp]
rect metal3 [expr {$vbp_x - 30}] $vbp_bottom [expr {$vbp_x + 30}] $cell_top
set vbp_pin [list [expr {$vbp_x - 30}] [expr {$cell_top - 200}] [expr {$vbp_x + 30}] $cell_top]

# Gate channel under the switch row, one metal2 track a gate net
set channel [dict create]
for {set bit 0} {$bit < 4} {incr bit} {
    dict set channel steer_gate$bit [expr {$switch_bottom - 200 - 220 * $bit}]
    dict set channel dump_gate$bit [expr {$switch_bottom - 310 - 220 * $bit}]
}

# Drop each switch gate to its track
set channel_xs [dict create]
for {set i 0} {$i < 30} {incr i} {
    set net [lindex $switch_gates $i]
    set x [gate_x $switch_device 0 $i]
    set pad_top [lindex [pad $switch_device bottom 0 $switch_top $i] 3]
    set y [dict get $channel $net]
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] $pad_top
    via1 $x $y
    dict lappend channel_xs $net $x
}

# Draw the gate drive supply bus
set drive_bus_bottom [expr {$pmos_top + 40}]
set drive_bus_top [expr {$pmos_top + 200}]
rect metal1 -$ring_inner $drive_bus_bottom $ring_inner $drive_bus_top
set vcas_bottom [expr {$nmos_bottom - 150}]
set vcas_top [expr {$nmos_bottom - 50}]
set inverted_y [expr {$pmos_bottom - 230}]
set trim_y [expr {$pmos_bottom - 420}]

# Gate drive, three inverters a bit (input, steer gate, dump gate), each a
# PMOS above an NMOS with metal2 lines across the two rings
set pins [dict create]
for {set column 0} {$column < $columns} {incr column} {
    set c [column_x $column]
    set bit [expr {$column / 3}]
    set role [lindex {input steer dump} [expr {$column % 3}]]
    set source [expr {$c - 44}]
    set drain [expr {$c + 44}]
    set line [expr {$c + 110}]

    # Tie the PMOS source to the bus
    rect metal1 [expr {$source - 23}] $pmos_top [expr {$source + 23}] [expr {$drive_bus_bottom + 60}]

    # Tie the NMOS source to vss or vcas
    if {$role eq "input"} {
        rect metal1 [expr {$source - 23}] [expr {$ptap_bottom + 40}] [expr {$source + 23}] $nmos_bottom
    } else {
        set y [expr {($vcas_bottom + $vcas_top) / 2}]
        rect metal1 [expr {$source - 23}] $y [expr {$source + 23}] $nmos_bottom
        via1 $source $y
    }

    # Join the gate pads
    set pmos_pad [lindex [pad $pmos_drive bottom $c $pmos_top 0] 3]
    set nmos_pad [lindex [pad $nmos_drive top $c $nmos_top 0] 1]
    set pmos_gate [expr {$pmos_pad - 32}]
    set nmos_gate [expr {$nmos_pad + 32}]
    rect metal1 [expr {$c - 32}] [expr {$pmos_gate - 32}] [expr {$c + 32}] $pmos_pad
    rect metal1 [expr {$c - 32}] $nmos_pad [expr {$c + 32}] [expr {$nmos_gate + 32}]
    via1 $c $pmos_gate
    via1 $c $nmos_gate
    rect metal2 [expr {$c - 20}] $nmos_gate [expr {$c + 20}] $pmos_gate

    # Join the drains
    set pmos_drain [expr {$pmos_top - 32}]
    set nmos_drain [expr {$nmos_bottom + 32}]
    via1 $drain $pmos_drain
    via1 $drain $nmos_drain
    rect metal2 $drain [expr {$pmos_drain - 32}] [expr {$line + 20}] [expr {$pmos_drain + 32}]
    rect metal2 $drain [expr {$nmos_drain - 32}] [expr {$line + 20}] [expr {$nmos_drain + 32}]
    rect metal2 [expr {$line - 20}] $nmos_drain [expr {$line + 20}] $pmos_drain

    # Wire trim and its complement between the rings

    switch $role {
        input {
            via2 $c $trim_y
            via2 $line $inverted_y
            rect metal3 [expr {$c - 37}] [expr {$trim_y - 37}] [expr {$c + $column_pitch + 37}] [expr {$trim_y + 37}]
            rect metal3 [expr {$line - 37}] [expr {$inverted_y - 37}] [expr {$c + 2 * $column_pitch + 37}] [expr {$inverted_y + 37}]
            rect metal3 [expr {$c - 30}] $cell_bottom [expr {$c + 30}] $trim_y
            dict set pins trim$bit [list [expr {$c - 30}] $cell_bottom [expr {$c + 30}] [expr {$cell_bottom + 200}]]
        }
        steer {
            via2 $c $trim_y
        }
        dump {
            via2 $c $inverted_y
        }
    }

    # Take the steer and dump gates up to the channel
    if {$role ne "input"} {
        set net ${role}_gate$bit
        set y [dict get $channel $net]
        via2 $line $pmos_drain
        via2 $line $y
        rect metal3 [expr {$line - 30}] $pmos_drain [expr {$line + 30}] $y
        dict lappend channel_xs $net $line
    }
}

# Draw the channel tracks
dict for {net xs} $channel_xs {
    set y [dict get $channel $net]
    track $y $xs
}

# Draw the vcas rail, with its pin on metal3 at the bottom edge
set vcas_x [expr {round(-($columns + 1) / 2.0 * $column_pitch)}]
set vcas_y [expr {($vcas_bottom + $vcas_top) / 2}]
rect metal2 [expr {$vcas_x - 37}] $vcas_bottom [expr {round(($columns - 1) / 2.0 * $column_pitch)}] $vcas_top
via2 $vcas_x $vcas_y
rect metal3 [expr {$vcas_x - 30}] $cell_bottom [expr {$vcas_x + 30}] $vcas_y
dict set pins vcas [list [expr {$vcas_x - 30}] $cell_bottom [expr {$vcas_x + 30}] [expr {$cell_bottom + 200}]]

# Paint the contacts
foreach item $contacts {
    rect {*}$item
}

# Label the pins, in the schematic's order, and the probed inner nets
proc pin {name layer area index} {
    global offset_x offset_y
    lassign $area x1 y1 x2 y2
    box values [um [expr {$x1 + $offset_x}]] [um [expr {$y1 + $offset_y}]] \
        [um [expr {$x2 + $offset_x}]] [um [expr {$y2 + $offset_y}]]
    label $name c $layer
    set kind label
    if {$index > 0} {
        port make $index
        set kind pin
    }
    puts [format "scoria_pmos_array: %-5s %-11s %-6s x %7.3f to %7.3f um, y %7.3f to %7.3f um" $kind $name $layer \
        [expr {($x1 + $offset_x) / 200.0}] [expr {($x2 + $offset_x) / 200.0}] \
        [expr {($y1 + $offset_y) / 200.0}] [expr {($y2 + $offset_y) / 200.0}]]
}

pin p metal2 $p_pin 1
pin vbp metal3 $vbp_pin 2
pin vbp_diode metal3 $vbp_diode_pin 3
pin vcas metal3 [dict get $pins vcas] 4
pin trim3 metal3 [dict get $pins trim3] 5
pin trim2 metal3 [dict get $pins trim2] 6
pin trim1 metal3 [dict get $pins trim1] 7
pin trim0 metal3 [dict get $pins trim0] 8
pin vdd metal1 [list -$ring_outer $ntap_top $ring_outer $cell_top] 9
pin vss metal1 [list -$ring_outer $cell_bottom $ring_outer [expr {$ptap_bottom + $ring_tap}]] 10

for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {$switch_top + [dict get $switch_slot drain$bit]}]
    set x [dict get $spine_x drain$bit]
    pin drain$bit metal2 [list [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]] 0
    set y [dict get $channel steer_gate$bit]
    set x [lindex [dict get $channel_xs steer_gate$bit] 0]
    pin steer_gate$bit metal2 [list [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]] 0
}

# Write the cell
select top cell
lassign [to_steps [select bbox]] left bottom width height
puts [format "scoria_pmos_array: size %.2f x %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
save [file join $out_dir scoria_pmos_array]
gds write [file join $out_dir scoria_pmos_array]
puts "scoria_pmos_array: wrote [file join $out_dir scoria_pmos_array].mag and .gds"
quit -noprompt
