# Substrate guard ring: a closed p-tap ring around a box, tied on metal 1

namespace eval sub_ring {
    variable table {
        {kit   kit}
        {inner list 4 4}
        {width real 0.41 10.0}
    }
}

proc sub_ring::defaults {} {
    return {kit sky130 inner {0 0 10 10} width 0.5}
}

proc sub_ring::check {params} {
    variable table
    pohaku::check_params sub_ring $table $params
    lassign [dict get $params inner] x0 y0 x1 y1
    if {$x1 - $x0 < 1.0 || $y1 - $y0 < 1.0} {
        error "sub_ring: parameter 'inner' must be a box at least 1 um on each side, not '[dict get $params inner]'"
    }
    foreach value [concat [dict get $params inner] [dict get $params width]] {
        if {![pohaku::on_grid $value]} {
            error "sub_ring: $value is off the [set pohaku::grid] um grid"
        }
    }
    return $params
}

# Tap, contacts, local interconnect and metal 1 of a ring whose inner edge
# is the box. Contacts sit 0.12 inside both edges of the tap.
proc sub_ring::paint_ring {x0 y0 x1 y1 width} {
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    pohaku::ring psubdiff $ox0 $oy0 $ox1 $oy1 $width
    pohaku::ring locali $ox0 $oy0 $ox1 $oy1 $width
    pohaku::ring metal1 $ox0 $oy0 $ox1 $oy1 $width
    set inset 0.12
    set cut [expr {$width - 2 * $inset}]
    pohaku::ring psubdiffcont [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] \
        [expr {$ox1 - $inset}] [expr {$oy1 - $inset}] $cut
    pohaku::ring viali [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] \
        [expr {$ox1 - $inset}] [expr {$oy1 - $inset}] $cut
    return [list $ox0 $oy0 $ox1 $oy1]
}

proc sub_ring::draw {params} {
    lassign [dict get $params inner] x0 y0 x1 y1
    set width [dict get $params width]
    lassign [sub_ring::paint_ring $x0 $y0 $x1 $y1 $width] ox0 oy0
    set middle [expr {($x0 + $x1) / 2.0}]
    pohaku::pin SUB metal1 1 [expr {$middle - 0.2}] $oy0 [expr {$middle + 0.2}] [expr {$oy0 + $width}]
}

proc sub_ring::netlist {cell params} {
    return "[pohaku::netlist_header sub_ring $cell $params].subckt $cell SUB\n.ends $cell\n"
}
