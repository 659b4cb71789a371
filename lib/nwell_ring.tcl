# N-well guard ring: a closed n-tap ring in its own n-well ring around a box

namespace eval nwell_ring {
    variable table {
        {kit   kit}
        {inner list 4 4}
        {width real 0.48 10.0}
    }
    # n-well enclosure of the tap, on both sides of the ring
    variable margin 0.18
}

proc nwell_ring::defaults {} {
    return {kit sky130 inner {0 0 10 10} width 0.5}
}

proc nwell_ring::check {params} {
    variable table
    pohaku::check_params nwell_ring $table $params
    return [pohaku::check_ring nwell_ring $params 1.27]
}

# The n-well's inner edge is the box. The tap sits margin inside the well on
# both sides, which with the narrowest tap keeps the well 0.84 um wide.
proc nwell_ring::draw {params} {
    variable margin
    lassign [dict get $params inner] x0 y0 x1 y1
    set width [dict get $params width]
    set well [expr {$width + 2 * $margin}]
    pohaku::ring nwell [expr {$x0 - $well}] [expr {$y0 - $well}] \
        [expr {$x1 + $well}] [expr {$y1 + $well}] $well

    set tx0 [expr {$x0 - $margin - $width}]
    set ty0 [expr {$y0 - $margin - $width}]
    set tx1 [expr {$x1 + $margin + $width}]
    set ty1 [expr {$y1 + $margin + $width}]
    pohaku::tap_ring nsubdiff nsubdiffcont $tx0 $ty0 $tx1 $ty1 $width

    set middle [expr {($x0 + $x1) / 2.0}]
    pohaku::pin WELL metal1 1 [expr {$middle - 0.2}] $ty0 [expr {$middle + 0.2}] [expr {$ty0 + $width}]
}

proc nwell_ring::netlist {cell params} {
    return "[pohaku::netlist_header nwell_ring $cell $params].subckt $cell WELL\n.ends $cell\n"
}
