# PMOS source array and trim switches

# The cell is written to build/layout as one flat cell with its lower-left
# corner at the origin, and layout/scoria_core.tcl reads its pins from there.

# Element map, one letter per pair of elements that share a drain, as seen
# from above. P is M_P2 (drain p), 0 to 3 are the DAC bits (drain0 to drain3).
# The map is point-symmetric about its centre, so every group has its
# centroid there. A dummy row lies above and below it, and a dummy element
# at each end of every row.
set element_map {
    {P 3 P 2 P 3 P}
    {P P 1 3 2 P P}
    {3 P P 0 P P 3}
    {P P 2 3 1 P P}
    {P 3 P 2 P 3 P}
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

set array_device [make_device pfet 4 1 16 1 0]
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
set ring_inner 2460
set ring_tap 82
set ring_outer 2600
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
puts "scoria_pmos_array: [expr {$array_rows * 16 + 30 + 2 * $columns}] device fingers placed"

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
# spine lies beside vbp only, away from the quiet DAC drains.
set spine_x [dict create p -350 vbp -210 drain0 -70 drain3 70 drain2 210 drain1 350]
set array_slot [dict create p -100 drain3 -300 drain2 -500 drain1 -700 drain0 -700]
set letters [dict create P p 0 drain0 1 drain1 2 drain2 3 drain3]
set spine_top [dict create]
set vbp_bottom 0

for {set row 0} {$row < $array_rows} {incr row} {
    set top [expr {-$row * $row_pitch}]
    set bottom [expr {$top - $array_height}]

    # net of each contact column
    set nets [lrepeat 17 vdd]
    set active [expr {$row > 0 && $row < $array_rows - 1}]
    if {$active} {
        set pairs [lindex $element_map [expr {$row - 1}]]
        for {set pair 0} {$pair < 7} {incr pair} {
            lset nets [expr {2 * $pair + 2}] [dict get $letters [lindex $pairs $pair]]
        }
    }

    # Draw the source bus under the row
    rect metal1 -$ring_inner [expr {$bottom - 120}] $ring_inner [expr {$bottom - 40}]

    # Tie sources to the bus and drains to their tracks
    set spans [dict create]
    for {set j 0} {$j <= 16} {incr j} {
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
    }

    # Strap the gates, vbp on the active fingers and vdd on the dummies
    set pad_bottom [lindex [pad $array_device top 0 $top 0] 1]
    set pad_top [lindex [pad $array_device top 0 $top 0] 3]
    set left_stripe [contact_x $array_device 0 0]
    set right_stripe [contact_x $array_device 0 16]
    if {$active} {
        set first_active [lindex [pad $array_device top 0 $top 1] 0]
        set last_active [lindex [pad $array_device top 0 $top 14] 2]
        rect metal1 $first_active $pad_bottom $last_active $pad_top
        set left_dummy [lindex [pad $array_device top 0 $top 0] 2]
        set right_dummy [lindex [pad $array_device top 0 $top 15] 0]
        rect metal1 [expr {$left_stripe - 23}] $pad_bottom $left_dummy $pad_top
        rect metal1 $right_dummy $pad_bottom [expr {$right_stripe + 23}] $pad_top
        set spine [dict get $spine_x vbp]
        set via_y [expr {$pad_bottom + 23}]
        rect metal1 [expr {$spine - 32}] [expr {$via_y - 32}] [expr {$spine + 32}] [expr {$via_y + 32}]
        via1 $spine $via_y
        via2 $spine $via_y
        set vbp_bottom $via_y
    } else {
        rect metal1 [expr {$left_stripe - 23}] $pad_bottom [expr {$right_stripe + 23}] $pad_top
    }
    rect metal1 [expr {$left_stripe - 23}] $top [expr {$left_stripe + 23}] $pad_top
    rect metal1 [expr {$right_stripe - 23}] $top [expr {$right_stripe + 23}] $pad_top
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
pin vcas metal3 [dict get $pins vcas] 3
pin trim3 metal3 [dict get $pins trim3] 4
pin trim2 metal3 [dict get $pins trim2] 5
pin trim1 metal3 [dict get $pins trim1] 6
pin trim0 metal3 [dict get $pins trim0] 7
pin vdd metal1 [list -$ring_outer $ntap_top $ring_outer $cell_top] 8
pin vss metal1 [list -$ring_outer $cell_bottom $ring_outer [expr {$ptap_bottom + $ring_tap}]] 9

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
