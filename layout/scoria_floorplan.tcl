# scoria macro floorplan

# Both the bias and the buffer scripts source this file, so they agree on
# every position. Coordinates are um in the core's own frame.

source [file join [file dirname [info script]] scoria_draw.tcl]

# Filter capacitor squares on each bias line
set filter_squares 9

# Via stack from metal level `from` up to level `to` (1 to 5)
# Metal3 and metal4 landing pads are widened to their minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
        set upper [expr {$level + 1}]
        if {$upper in {3 4} && $upper < $to} {
            rect m$upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Labels of a .mag file in um, name -> {layer x1 y1 x2 y2 port}
proc read_labels {path} {
    set labels [dict create]
    set mag [open $path]
    set last {}
    foreach line [split [read $mag] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]
            || [regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}] 0]
            set last $name
        } elseif {[regexp {^port (\d+) } $line -> index] && $last ne {}} {
            dict set labels $last [lreplace [dict get $labels $last] 5 5 $index]
        }
    }
    close $mag
    return $labels
}

# Placed instances of a .mag file, name -> {x y x1 y1 x2 y2} in um
proc read_uses {path} {
    set uses [dict create]
    set mag [open $path]
    set name {}
    foreach line [split [read $mag] \n] {
        if {[regexp {^use \S+ +(\S+)} $line -> name]} {
            continue
        }
        if {[regexp {^transform } $line]} {
            if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> tx ty]} {
                set x [expr {$tx / 200.0}]
                set y [expr {$ty / 200.0}]
            } else {
                set name {}
            }
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $name ne {}} {
            dict set uses $name [list $x $y [expr {$x + $x1 / 200.0}] [expr {$y + $y1 / 200.0}] \
                [expr {$x + $x2 / 200.0}] [expr {$y + $y2 / 200.0}]]
            set name {}
        }
    }
    close $mag
    return $uses
}

# Core outline, pins and M_N2 rows, as the core script wrote them
set core_mag [file join $layout_dir scoria_core.mag]
if {![file exists $core_mag]} {
    puts stderr "error: $core_mag is missing, run layout/scoria_core.tcl first"
    exit 1
}
set core_pins [read_labels $core_mag]
set core_uses [read_uses $core_mag]
foreach name {in out vbp vbp_diode vbn vcas trim3 trim2 trim1 trim0 vdd vss} {
    if {![dict exists $core_pins $name]} {
        puts stderr "error: scoria_core has no pin $name"
        exit 1
    }
}
foreach name {mn2a mn2b} {
    if {![dict exists $core_uses $name]} {
        puts stderr "error: scoria_core has no device $name"
        exit 1
    }
}
load scoria_core -silent
select top cell
lassign [box values] core_x1 core_y1 core_x2 core_y2
foreach corner {core_x1 core_y1 core_x2 core_y2} {
    set $corner [expr {[set $corner] / 200.0}]
}
select clear

proc pin_centre {name} {
    lassign [dict get $::core_pins $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Mirror inputs, two rows of single-finger islands level with M_N2's rows
# Neighbouring islands sit one ring pitch apart, so that their guard rings
# merge into one p-tap ladder.
set island_pitch 2.43
set island_reach 0.265
set mirror_left [expr {$core_x2 + 0.5}]
proc island_x {index} {
    return [expr {$::mirror_left + $::island_reach + $::island_pitch / 2.0 + $index * $::island_pitch}]
}
set mirror_right [expr {[island_x 3] + $::island_pitch / 2.0 + $island_reach}]
set row_a_y [lindex [dict get $core_uses mn2a] 1]
set row_b_y [lindex [dict get $core_uses mn2b] 1]

# MIM square grid
# Squares on one bottom plate sit 0.84 um apart (capm.2a). Where the plate
# changes net, the gap grows to 1.48 um, so that each plate keeps 1.2 um
# from the other (capm.2b) and 1.34 um from the other's capacitor, which
# is Magic's rule for a capacitor against unrelated metal3.
set square 30.0
set square_pitch 30.84
set plate_margin 0.14
set net_gap 0.64
set plate_gap 1.2
set mim_clear 1.34
set column3_x [expr {$mirror_right + 0.3}]
set column0_x [expr {$column3_x - 3 * $square_pitch - $net_gap}]
proc column_x {column} {
    set x [expr {$::column0_x + $column * $::square_pitch}]
    if {$column >= 3} {
        set x [expr {$x + $::net_gap}]
    }
    return $x
}
set row_y [dict create \
    L1 [expr {$core_y1 + $plate_margin}] \
    L2 [expr {$core_y1 + $plate_margin + $square_pitch}] \
    U1 [expr {$core_y2 + $mim_clear}] \
    U2 [expr {$core_y2 + $mim_clear + $square_pitch}] \
    U3 [expr {$core_y2 + $mim_clear + 2 * $square_pitch + $net_gap}]]
set macro_left [expr {$column0_x - $plate_margin}]
set macro_top [expr {[dict get $row_y U3] + $square + $plate_margin}]

# Resistor column right of the squares, vbp's strips then vbn's
set strip_x [expr {[column_x 4] + $square + 0.5}]
set strip_bottom [expr {$core_y1 + 0.4}]
set strip_gap 1.0

# Square slots, in the order each line takes them
# A line's wires (the core's pin and the resistor's end) land on its first
# slot, and every later slot touches one taken before it, so that any count
# of squares stays one connected line. Slot S sits over the resistors,
# beside U2 of column 4.
set vbn_slots {L1/4 L1/3 L2/4 L2/3 U1/4 U1/3 U2/4 U2/3 S}
set vbp_slots {U1/0 U2/0 U3/0 U2/1 U3/1 U2/2 U3/2 U3/3 U3/4}
set vcas_slots {U1/1 U1/2}
if {$filter_squares < 3 || $filter_squares > [llength $vbn_slots]} {
    puts stderr "error: the floorplan holds 3 to [llength $vbn_slots] squares a line, and the supply pins need row U3"
    exit 1
}
