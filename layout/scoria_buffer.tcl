# scoria buffer macro layout

source [file join [file dirname [info script]] scoria_floorplan.tcl]

# Top cell, drawn afresh
file delete -force scoria_buffer.mag
load scoria_buffer -silent
foreach {cell instance} {scoria_core xcore scoria_bias xbias scoria_start xstart} {
    if {![file exists [file join $layout_dir $cell.mag]]} {
        puts stderr "error: $cell.mag is missing, run layout/$cell.tcl first"
        exit 1
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $instance
    select clear
    puts "scoria_buffer: placed $cell as $instance"
}

# vbn from the core's pin over the mirror to the line's first square
lassign [pin_centre vbn] x y
stack $x $y 1 4
set x_end [expr {[column_x [lindex [split [lindex $vbn_slots 0] /] 1]] + 1.0}]
rect m4 [expr {$x - 0.2}] [expr {$y - 0.3}] $x_end [expr {$y + 0.3}]
pin vbn m4 [expr {$x_end - 6.0}] [expr {$y - 0.3}] [expr {$x_end - 5.4}] [expr {$y + 0.3}]

# vbp from the core's pin up into the row U1 square of column 0
# The pin lies under the column 1 square, so the stub runs left on metal4
# below the squares before it rises.
lassign [dict get $core_pins vbp] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
set y [expr {$core_y2 - 0.35}]
via3 $x $y
set column0_right [expr {[column_x 0] + $square - 0.195}]
set rise_x [expr {$column0_right - 0.2}]
rect m4 $rise_x [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.6}]
rect m4 $rise_x [expr {$y - 0.2}] [expr {$rise_x + 0.9}] [expr {[dict get $row_y U1] + 1.0}]
pin vbp m4 $rise_x [expr {$y - 0.2}] [expr {$rise_x + 0.6}] [expr {$y + 0.4}]

# vbp_diode from the core's pin along the top of the core to the mirror
lassign [dict get $core_pins vbp_diode] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
set y [expr {$core_y2 - 0.35}]
via2 $x $y
set x_spine [island_x 2]
set y_run [expr {$core_y2 + 0.6}]
rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y_run + 0.2}]
rect m2 [expr {$x - 0.15}] [expr {$y_run - 0.2}] [expr {$x_spine + 0.15}] [expr {$y_run + 0.2}]
rect m2 [expr {$x_spine - 0.15}] [expr {$core_y2 - 0.55}] [expr {$x_spine + 0.15}] [expr {$y_run + 0.2}]
pin vbp_diode m2 [expr {$x_spine - 3.0}] [expr {$y_run - 0.2}] [expr {$x_spine - 2.6}] [expr {$y_run + 0.2}]

# vcas from the bias track up into the core's pin
lassign [dict get $core_pins vcas] layer x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
via2 $x [expr {$core_y1 + 0.3}]
pin vcas m3 $x1 $core_y1 $x2 [expr {$core_y1 + 0.6}]

# vdd straps from the core's rail up to the row U1 plates
lassign [dict get $core_pins vdd] layer x1 y1 x2 y2
foreach x {25.0 40.0 55.0} {
    rect m3 [expr {$x - 1.0}] [expr {$core_y2 - 0.5}] [expr {$x + 1.0}] [expr {[dict get $row_y U1] - $plate_margin + 0.1}]
}

# vss from the core's rail under the mirror to the column 3 plate
rect m3 [expr {$core_x2 - 1.0}] $core_y1 [expr {[column_x 3] - $plate_margin + 0.5}] -0.3

# in and out across the array to the left edge on metal4
lassign [pin_centre in] x y
stack $x $y 1 4
rect m4 $macro_left [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
pin in m4 $macro_left [expr {$y - 0.2}] [expr {$macro_left + 0.6}] [expr {$y + 0.2}] 1 input analog
lassign [pin_centre out] x y
via3 $x $y
rect m4 $macro_left [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
pin out m4 $macro_left [expr {$y - 0.2}] [expr {$macro_left + 0.6}] [expr {$y + 0.2}] 2 output analog

# iref on the bias track at the bottom edge
set x [expr {[island_x 1] + $island_pitch / 2.0 + 3.0}]
pin iref m2 $x $core_y1 [expr {$x + 0.6}] [expr {$core_y1 + 0.3}] 3 input analog

# Trim pins where the core's leave its bottom edge
foreach {name index} {trim3 4 trim2 5 trim1 6 trim0 7} {
    lassign [dict get $core_pins $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $core_y1 $x2 [expr {$core_y1 + 0.6}] $index input signal
}

# en at the top edge, where the start cell's link ends
lassign [dict get [read_labels [file join $layout_dir scoria_start.mag]] en] layer x1 y1 x2 y2
pin en m2 $x1 $y1 $x2 $y2 8 input signal

# Supply pins on the plates, vdd at the top edge and vss at the bottom
set x [column_x 0]
pin vdd m3 $x [expr {$macro_top - 0.6}] [expr {$x + 2.0}] $macro_top 9 bidirectional power
set x [expr {[column_x 4] + 10.0}]
pin vss m3 $x $core_y1 [expr {$x + 2.0}] [expr {$core_y1 + 0.6}] 10 bidirectional ground

# Write the top cell and the GDS of the whole macro
select clear
writeall force scoria_buffer
gds write scoria_buffer.gds
select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {($x2 - $x1) / 200.0}]
set height [expr {($y2 - $y1) / 200.0}]
puts [format "scoria_buffer: outline x %.2f to %.2f um, y %.2f to %.2f um, %.2f x %.2f um, %.0f um2" \
    [expr {$x1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y1 / 200.0}] [expr {$y2 / 200.0}] \
    $width $height [expr {$width * $height}]]
quit -noprompt
