# cap_mim_m3_1 array: units in rows and columns on one metal 3 bottom plate

namespace eval mim_cap {
    variable table {
        {kit     kit}
        {w       real 2.0 30.0}
        {l       real 2.0 30.0}
        {rows    int  1 16}
        {columns int  1 16}
        {shield  bool}
    }
    variable device sky130_fd_pr__cap_mim_m3_1

    # in um
    variable spacing 1.0
    variable contact_inset 0.2
    variable top_inset 0.1
    variable bottom_margin 0.5
    variable bus_width 1.5
    variable bus_gap 0.6
    variable shield_margin 1.0
}

proc mim_cap::defaults {} {
    return {kit sky130 w 20 l 20 rows 2 columns 2 shield true}
}

proc mim_cap::check {params} {
    variable table
    pohaku::check_params mim_cap $table $params
    foreach key {w l} {
        if {![pohaku::on_grid [dict get $params $key]]} {
            error "mim_cap: $key [dict get $params $key] is off the $pohaku::grid um grid"
        }
    }
    return $params
}

proc mim_cap::ports {params} {
    if {[dict get $params shield]} {
        return {TOP BOT SHIELD}
    }
    return {TOP BOT}
}

# Corner of the unit in a row and column
proc mim_cap::origin {params row column} {
    variable spacing
    set x [expr {$column * ([dict get $params w] + $spacing)}]
    set y [expr {$row * ([dict get $params l] + $spacing)}]
    return [list $x $y]
}

proc mim_cap::draw {params} {
    variable spacing
    variable contact_inset
    variable top_inset
    variable bottom_margin
    variable bus_width
    variable bus_gap
    variable shield_margin
    set w [dict get $params w]
    set l [dict get $params l]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set width [expr {$columns * ($w + $spacing) - $spacing}]
    set height [expr {$rows * ($l + $spacing) - $spacing}]

    # units, each with one contact over the whole top plate
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [mim_cap::origin $params $row $column] x y
            pohaku::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            pohaku::rect mimcc [expr {$x + $contact_inset}] [expr {$y + $contact_inset}] \
                [expr {$x + $w - $contact_inset}] [expr {$y + $l - $contact_inset}]
        }
    }

    # bottom plate, with the BOT strip below the units
    set plate_x0 [expr {-$bottom_margin}]
    set plate_x1 [expr {$width + $bottom_margin}]
    set strip_y0 [expr {-$bottom_margin - $bus_width}]
    pohaku::rect metal3 $plate_x0 $strip_y0 $plate_x1 [expr {$height + $bottom_margin}]
    set middle [expr {$width / 2.0}]
    pohaku::pin BOT metal3 2 [expr {$middle - 0.3}] $strip_y0 [expr {$middle + 0.3}] [expr {$strip_y0 + $bus_width}]

    # top plate: one metal 4 bar down each column, joined by the TOP bus
    # above the bottom plate
    set bus_y0 [expr {$height + $bottom_margin + $bus_gap}]
    set bus_y1 [expr {$bus_y0 + $bus_width}]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [mim_cap::origin $params 0 $column] x
        pohaku::rect metal4 [expr {$x + $top_inset}] $top_inset [expr {$x + $w - $top_inset}] $bus_y0
    }
    pohaku::rect metal4 $top_inset $bus_y0 [expr {$width - $top_inset}] $bus_y1
    pohaku::pin TOP metal4 1 [expr {$middle - 0.3}] $bus_y0 [expr {$middle + 0.3}] $bus_y1

    # The shield reaches shield_margin past everything above it, so that the
    # plate's fringe field ends on it rather than on the circuit below.
    if {[dict get $params shield]} {
        set shield_y0 [expr {$strip_y0 - $shield_margin}]
        pohaku::rect metal2 [expr {$plate_x0 - $shield_margin}] $shield_y0 \
            [expr {$plate_x1 + $shield_margin}] [expr {$bus_y1 + $shield_margin}]
        pohaku::pin SHIELD metal2 3 [expr {$middle - 0.3}] $shield_y0 [expr {$middle + 0.3}] \
            [expr {$shield_y0 + $shield_margin}]
    }
}

proc mim_cap::netlist {cell params} {
    variable device
    set w [dict get $params w]
    set l [dict get $params l]
    set lines [list ".subckt $cell [join [mim_cap::ports $params]]"]
    set count [expr {[dict get $params rows] * [dict get $params columns]}]
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines "XC$unit TOP BOT $device w=$w l=$l"
    }
    lappend lines ".ends $cell"
    return "[pohaku::netlist_header mim_cap $cell $params][join $lines \n]\n"
}
