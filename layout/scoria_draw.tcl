# scoria drawing helpers

# Work in the build folder, where the generated cells are found
set root [file normalize [file join [file dirname [info script]] ..]]
set layout_dir [file join $root build layout]
file mkdir $layout_dir
cd $layout_dir
addpath $layout_dir

# Snap a length in um to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Square via of the given half side centred on (x, y)
proc via_at {x y half draw} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    $draw
}

proc via1 {x y} {via_at $x $y 0.13 sky130::via1_draw}
proc via2 {x y} {via_at $x $y 0.14 sky130::via2_draw}
proc via3 {x y} {via_at $x $y 0.16 sky130::via3_draw}
proc via4 {x y} {via_at $x $y 0.59 sky130::via4_draw}

# Labelled rectangle, a port when index is above 0, with the direction and
# use that the LEF abstract gives it
proc pin {name layer x1 y1 x2 y2 {index 0} {direction {}} {use {}}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
    if {$direction ne {}} {
        port class $direction
        port use $use
    }
    puts [format "%-5s %-20s %-6s x %8.3f to %8.3f um, y %8.3f to %8.3f um" \
        [expr {$index > 0 ? "pin" : "label"}] $name $layer $x1 $x2 $y1 $y2]
}
