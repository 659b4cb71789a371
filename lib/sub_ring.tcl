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
    return [pohaku::check_ring sub_ring $params 1.0]
}

# The ring's inner edge is the box; returns the outer box
proc sub_ring::paint_ring {x0 y0 x1 y1 width} {
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] \
        [expr {$x1 + $width}] [expr {$y1 + $width}]]
    pohaku::tap_ring psubdiff psubdiffcont {*}$outer $width
    return $outer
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
