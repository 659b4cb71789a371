# Box tempco of VREF = VBE3 + (R2/R1) delta-VBE over the core's temperature sweep

namespace eval gmid::size {
    # the ratio is searched from half to one and a half times the ratio
    # that gives equal ends, on a grid and then by golden section
    variable box_span {0.5 1.5}
    variable box_points 200
}

# The box of one ratio: (VREF max - VREF min) / (VREF at 27 C x the span of
# the sweep), in ppm/C, with the temperature of the peak
proc gmid::size::box {sweep ratio} {
    if {[llength $sweep] < 2} {
        error "gmid: the temperature sweep holds [llength $sweep] points; a box needs two or more"
    }
    set low {}
    set high {}
    set nominal {}
    foreach record $sweep {
        set temp [dict get $record temp]
        set vref [expr {[dict get $record vbe3] + $ratio * [dict get $record dvbe]}]
        if {$low eq {} || $vref < $low} {
            set low $vref
        }
        if {$high eq {} || $vref > $high} {
            set high $vref
            set peak $temp
        }
        if {abs($temp - 27) < 1e-9} {
            set nominal $vref
        }
    }
    if {$nominal eq {}} {
        error "gmid: the temperature sweep has no point at 27 C"
    }
    set span [expr {[dict get [lindex $sweep end] temp] - [dict get [lindex $sweep 0] temp]}]
    if {$span <= 0} {
        error "gmid: the temperature sweep does not rise from its first point to its last"
    }
    return [dict create ratio $ratio box [expr {($high - $low) / ($nominal * $span) * 1e6}] \
        peak $peak vref $nominal low $low high $high]
}

# The ratio of least box. The box is the spread of a family of curves
# linear in the ratio, so it has one minimum; the grid finds its bracket.
proc gmid::size::least_box {sweep} {
    variable box_span
    variable box_points
    set first [lindex $sweep 0]
    set last [lindex $sweep end]
    set rise [expr {[dict get $last dvbe] - [dict get $first dvbe]}]
    if {$rise <= 0} {
        error "gmid: delta-VBE of the temperature sweep does not rise with temperature"
    }
    set equal [expr {([dict get $first vbe3] - [dict get $last vbe3]) / $rise}]
    if {$equal <= 0} {
        error "gmid: VBE of the temperature sweep does not fall with temperature"
    }
    lassign $box_span from to
    set step [expr {($to - $from) * $equal / $box_points}]
    set best {}
    for {set n 0} {$n <= $box_points} {incr n} {
        set ratio [expr {$from * $equal + $n * $step}]
        set box [dict get [gmid::size::box $sweep $ratio] box]
        if {$best eq {} || $box < [lindex $best 1]} {
            set best [list $ratio $box]
        }
    }

    # golden section inside the bracket of the grid's best point
    set a [expr {[lindex $best 0] - $step}]
    set b [expr {[lindex $best 0] + $step}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set n 0} {$n < 60} {incr n} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[dict get [gmid::size::box $sweep $c] box] < [dict get [gmid::size::box $sweep $d] box]} {
            set b $d
        } else {
            set a $c
        }
    }
    set result [gmid::size::box $sweep [expr {($a + $b) / 2}]]
    dict set result equal_ends $equal
    return $result
}
