# Common-centroid pnp_05v5 array, 1:8, with a ring of dummy units

source [file join [file dirname [info script]] sub_ring.tcl]

namespace eval pnp_array {
    variable table {
        {kit       kit}
        {ring      int  0 3}
        {q3        bool}
        {tap_width real 0.41 5.0}
    }
    variable device sky130_fd_pr__pnp_05v5_W3p40L3p40

    # unit geometry of W3p40L3p40, in um from the unit's corner
    variable side 5.17
    variable gap 1.4
    variable collector_width 0.5
    variable tap {0.18 0.59}
    variable emitter {0.885 4.285}
    variable track_x {E8 1.585 E1 2.585 E3 3.585}
    variable track_width 0.6
    # p-tap clearance to a base well
    variable clearance 0.45
    # diffusion contact spacing, licon.2
    variable contact_space 0.17
}

proc pnp_array::defaults {} {
    return {kit sky130 ring 1 q3 true tap_width 0.5}
}

proc pnp_array::check {params} {
    variable table
    pohaku::check_params pnp_array $table $params
    if {[dict get $params q3] && [dict get $params ring] < 1} {
        error "pnp_array: q3 is drawn in the dummy ring, so it needs ring of 1 or more"
    }
    if {![pohaku::on_grid [dict get $params tap_width]]} {
        error "pnp_array: tap_width [dict get $params tap_width] is off the [set pohaku::grid] um grid"
    }
    return $params
}

# Net of every unit as a dict keyed by {column row}
proc pnp_array::unit_nets {params} {
    set ring [dict get $params ring]
    set count [expr {3 + 2 * $ring}]
    set centre [expr {$ring + 1}]
    set nets {}
    for {set column 0} {$column < $count} {incr column} {
        for {set row 0} {$row < $count} {incr row} {
            set net B
            if {abs($column - $centre) <= 1 && abs($row - $centre) <= 1} {
                set net E8
            }
            if {$column == $centre && $row == $centre} {
                set net E1
            }
            dict set nets [list $column $row] $net
        }
    }
    if {[dict get $params q3]} {
        dict set nets [list $centre [expr {$count - 1}]] E3
    }
    return $nets
}

proc pnp_array::ports {params} {
    if {[dict get $params q3]} {
        return {E1 E8 E3 B C}
    }
    return {E1 E8 B C}
}

# One unit: base in its own pnp square, n-tap ring inside it, emitter in the
# middle. Dummies tie the emitter to the base on metal 1.
proc pnp_array::draw_unit {x y net} {
    variable side
    variable tap
    variable emitter
    lassign $tap t0 t1
    lassign $emitter e0 e1
    set tap_width [expr {$t1 - $t0}]

    pohaku::rect pnp $x $y [expr {$x + $side}] [expr {$y + $side}]

    set rx0 [expr {$x + $t0}]
    set ry0 [expr {$y + $t0}]
    set rx1 [expr {$x + $side - $t0}]
    set ry1 [expr {$y + $side - $t0}]
    pohaku::tap_ring nsubdiff nsubdiffcont $rx0 $ry0 $rx1 $ry1 $tap_width

    pohaku::rect pdiff [expr {$x + $e0}] [expr {$y + $e0}] [expr {$x + $e1}] [expr {$y + $e1}]
    pohaku::rect pdiffc [expr {$x + $e0 + 0.12}] [expr {$y + $e0 + 0.12}] \
        [expr {$x + $e1 - 0.12}] [expr {$y + $e1 - 0.12}]
    pohaku::rect locali [expr {$x + $e0 + 0.04}] [expr {$y + $e0 + 0.04}] \
        [expr {$x + $e1 - 0.04}] [expr {$y + $e1 - 0.04}]
    pohaku::rect metal1 [expr {$x + $e0 + 0.06}] [expr {$y + $e0 + 0.06}] \
        [expr {$x + $e1 - 0.06}] [expr {$y + $e1 - 0.06}]
    pohaku::rect viali [expr {$x + $e0 + 0.12}] [expr {$y + $e0 + 0.12}] \
        [expr {$x + $e1 - 0.12}] [expr {$y + $e1 - 0.12}]

    if {$net eq "B"} {
        set middle [expr {$y + $side / 2.0}]
        pohaku::rect metal1 [expr {$x + $t1 - 0.1}] [expr {$middle - 0.5}] \
            [expr {$x + $e0 + 0.2}] [expr {$middle + 0.5}]
        pohaku::rect metal1 [expr {$x + $e1 - 0.2}] [expr {$middle - 0.5}] \
            [expr {$x + $side - $t1 + 0.1}] [expr {$middle + 0.5}]
    }
}

proc pnp_array::draw {params} {
    variable side
    variable gap
    variable tap
    variable emitter
    variable track_x
    variable track_width
    variable clearance
    variable collector_width
    variable contact_space
    set pitch [expr {$side + $gap}]
    set count [expr {3 + 2 * [dict get $params ring]}]
    set extent [expr {$count * $pitch - $gap}]
    set nets [pnp_array::unit_nets $params]

    dict for {place net} $nets {
        lassign $place column row
        pnp_array::draw_unit [expr {$column * $pitch}] [expr {$row * $pitch}] $net
    }

    # Base rings joined on metal 1 only, because the collector taps between
    # the units run on local interconnect underneath.
    lassign $tap t0 t1
    set half [expr {$side / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count - 1} {incr j} {
            set a [expr {$i * $pitch + $half}]
            set b0 [expr {$j * $pitch + $side - $t1}]
            set b1 [expr {($j + 1) * $pitch + $t1}]
            pohaku::rect metal1 $b0 [expr {$a - 0.5}] $b1 [expr {$a + 0.5}]
            pohaku::rect metal1 [expr {$a - 0.5}] $b0 [expr {$a + 0.5}] $b1
        }
    }

    # collector ring, and taps between every two units
    set width [dict get $params tap_width]
    set inner [list [expr {-$clearance}] [expr {-$clearance}] \
        [expr {$extent + $clearance}] [expr {$extent + $clearance}]]
    set outer [sub_ring::paint_ring {*}$inner $width]
    set cy0 [lindex $outer 1]
    set cy1 [lindex $outer 3]
    set low [expr {-$clearance - 0.1}]
    set high [expr {$extent + $clearance + 0.1}]

    # The strips' contacts stop licon.2 short of the ring's, which sit 0.12 um
    # inside the ring. Magic cuts each contact area on its own, and a ring
    # too narrow for its cut grid puts its cuts off the strips' grid.
    set reach0 [expr {-$clearance - 0.12 + $contact_space}]
    set reach1 [expr {$extent + $clearance + 0.12 - $contact_space}]
    for {set j 0} {$j < $count - 1} {incr j} {
        set s0 [expr {$j * $pitch + $side + $clearance}]
        set s1 [expr {$s0 + $collector_width}]
        foreach layer {psubdiff locali} {
            pohaku::rect $layer $s0 $low $s1 $high
            pohaku::rect $layer $low $s0 $high $s1
        }
        pohaku::rect psubdiffcont [expr {$s0 + 0.12}] $reach0 [expr {$s1 - 0.12}] $reach1
        pohaku::rect psubdiffcont $reach0 [expr {$s0 + 0.12}] $reach1 [expr {$s1 - 0.12}]
    }

    # emitter tracks on metal 2, one for each net in a column
    lassign $emitter e0 e1
    set bus0 [expr {$cy1 + 0.6}]
    set bus1 [expr {$bus0 + 0.8}]
    set top [expr {$bus1 + 1.0}]
    set half_track [expr {$track_width / 2.0}]
    set e8_columns {}
    for {set column 0} {$column < $count} {incr column} {
        foreach net {E8 E1 E3} {
            set rows {}
            for {set row 0} {$row < $count} {incr row} {
                if {[dict get $nets [list $column $row]] eq $net} {
                    lappend rows $row
                }
            }
            if {[llength $rows] == 0} {
                continue
            }
            set x [expr {$column * $pitch + [dict get $track_x $net]}]
            set y0 [expr {[lindex $rows 0] * $pitch + $e0 + 0.3}]
            set y1 [expr {$net eq "E8" ? $bus1 : $top}]
            pohaku::rect metal2 [expr {$x - $half_track}] $y0 [expr {$x + $half_track}] $y1
            foreach row $rows {
                pohaku::rect via1 [expr {$x - 0.2}] [expr {$row * $pitch + $e0 + 0.4}] \
                    [expr {$x + 0.2}] [expr {$row * $pitch + $e1 - 0.4}]
            }
            if {$net eq "E8"} {
                lappend e8_columns $x
                pohaku::rect via2 [expr {$x - 0.2}] [expr {$bus0 + 0.2}] [expr {$x + 0.2}] [expr {$bus1 - 0.2}]
            } else {
                pohaku::pin $net metal2 [expr {$net eq "E1" ? 1 : 3}] \
                    [expr {$x - $half_track}] [expr {$top - 0.6}] [expr {$x + $half_track}] $top
            }
        }
    }
    set left [expr {[lindex $e8_columns 0] - $half_track}]
    set right [expr {[lindex $e8_columns end] + $half_track}]
    pohaku::rect metal3 $left $bus0 $right $bus1
    set middle [expr {($left + $right) / 2.0}]
    pohaku::pin E8 metal3 2 [expr {$middle - 0.3}] $bus0 [expr {$middle + 0.3}] $bus1

    pohaku::pin B metal1 4 $t0 [expr {$half - 0.3}] $t1 [expr {$half + 0.3}]
    pohaku::pin C metal1 5 [expr {$extent / 2.0 - 0.3}] $cy0 [expr {$extent / 2.0 + 0.3}] [expr {$cy0 + $width}]
}

proc pnp_array::netlist {cell params} {
    variable device
    set lines [list ".subckt $cell [join [pnp_array::ports $params]]"]
    set nets [pnp_array::unit_nets $params]
    foreach {net prefix} {E1 XQ1 E8 XQ8_ E3 XQ3 B XD} {
        set count 0
        dict for {place unit} $nets {
            if {$unit eq $net} {
                incr count
                set name [expr {$net in {E1 E3} ? $prefix : "$prefix$count"}]
                lappend lines "$name C B $net $device"
            }
        }
    }
    lappend lines ".ends $cell"
    return "[pohaku::netlist_header pnp_array $cell $params][join $lines \n]\n"
}
