# Drawn nets between sky130_fd_sc_hd cells

# Coordinates are Magic internal units of 5 nm. A wire is 0.14 um wide and
# runs along the centre line between the pin centres.
set half_width 14

# li1 pin squares of the cells, by their centres
array set pin_centre {
    buf_4.X {323 238}
    inv_1.A {89 238}
}

proc um {microns} {
    return [expr {round($microns * 200)}]
}

proc rectangle {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Places a cell so that its pin centre lands on (x, y)
proc place {cell pin x y} {
    global pin_centre
    lassign $pin_centre($cell.$pin) dx dy
    set left [expr {$x - $dx}]
    set bottom [expr {$y - $dy}]
    box values $left $bottom $left $bottom
    getcell sky130_fd_sc_hd__$cell
}

# Contacts from a li1 pin up to the wire layer, with pads that meet the
# enclosure and minimum area rules of met1 and met2
proc pin_stack {layer x y} {
    rectangle mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    if {$layer eq "metal1"} {
        rectangle metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
    } else {
        metal_via $x $y
    }
}

# A via1 with its met1 and met2 pads
proc metal_via {x y} {
    rectangle metal1 [expr {$x - 32}] [expr {$y - 29}] [expr {$x + 32}] [expr {$y + 29}]
    rectangle via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rectangle metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}

# A minimum-width segment between two points on one axis, squared off past
# both ends by half a width so that corners join
proc segment {layer x1 y1 x2 y2} {
    global half_width
    if {$y1 == $y2} {
        rectangle $layer [expr {min($x1, $x2) - $half_width}] [expr {$y1 - $half_width}] \
            [expr {max($x1, $x2) + $half_width}] [expr {$y1 + $half_width}]
    } else {
        rectangle $layer [expr {$x1 - $half_width}] [expr {min($y1, $y2) - $half_width}] \
            [expr {$x1 + $half_width}] [expr {max($y1, $y2) + $half_width}]
    }
}

# Notes a port label on the wire layer over a pin. The labels are placed
# after the cells are flattened (see extract.tcl).
proc port_label {name layer x y} {
    global port_labels
    lappend port_labels [list $name $layer $x $y]
}

# buf_4 drives a straight line along y = 1.19 um to one inv_1
proc draw_line {layer microns} {
    set y 238
    set start 0
    set end [um $microns]
    place buf_4 X $start $y
    place inv_1 A $end $y
    pin_stack $layer $start $y
    pin_stack $layer $end $y
    segment $layer $start $y $end $y
    port_label drv $layer $start $y
    port_label ld0 $layer $end $y
}

# buf_4 drives a 150 um met2 trunk. At its end a via1 drops to two met1
# branches, 60 um north then 40 um east to ld0, and 120 um south then 80 um
# east to ld1.
proc draw_branch {} {
    set y 238
    set fork [um 150]
    place buf_4 X 0 $y
    pin_stack metal2 0 $y
    segment metal2 0 $y $fork $y
    metal_via $fork $y
    port_label drv metal2 0 $y

    foreach {name rise run} {ld0 60 40 ld1 -120 80} {
        set corner [expr {$y + [um $rise]}]
        set end [expr {$fork + [um $run]}]
        segment metal1 $fork $y $fork $corner
        segment metal1 $fork $corner $end $corner
        place inv_1 A $end $corner
        pin_stack metal1 $end $corner
        port_label $name metal1 $end $corner
    }
}

proc draw {name} {
    global port_labels
    set port_labels {}
    switch $name {
        net_m1_100u { draw_line metal1 100 }
        net_m1_400u { draw_line metal1 400 }
        net_m2_100u { draw_line metal2 100 }
        net_m2_400u { draw_line metal2 400 }
        net_route_branch { draw_branch }
        default { error "no drawing named $name" }
    }
}
