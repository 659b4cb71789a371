# Box tempco of VREF = VBE3 + (R2/R1) I3 R1 over the core's temperature sweep, and the choice of R2/R1

namespace eval gmid::size {
    # the ratio is searched from half to one and a half times the ratio
    # that gives equal ends, on a grid and then by golden section
    variable box_span {0.5 1.5}
    variable box_points 200
    # whole units of R2 are kept while their box lies within this of the least, in ppm/C
    variable box_bound 1.0
}

# The box of one ratio: (VREF max - VREF min) / (VREF at 27 C x the span of
# the sweep), in ppm/C, with the temperature of the peak. Each record of the
# sweep gives VBE of Q3 and ptat, the drop I3 R1 that R2/R1 multiplies.
proc gmid::size::box {sweep ratio} {
    if {[llength $sweep] < 2} {
        error "gmid: the temperature sweep holds [llength $sweep] points; a box needs two or more"
    }
    set low {}
    set high {}
    set nominal {}
    foreach record $sweep {
        set temp [dict get $record temp]
        set vref [expr {[dict get $record vbe3] + $ratio * [dict get $record ptat]}]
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
    set rise [expr {[dict get $last ptat] - [dict get $first ptat]}]
    if {$rise <= 0} {
        error "gmid: I3 R1 of the temperature sweep does not rise with temperature"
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

# R2/R1 from a list of drawable candidates, each a dict with at least a name,
# its ratio and its area. The first is R2 in whole units at the role table's
# count of R1 units, and it is kept while its box lies within the bound of
# the least box. Otherwise the candidate of least area within the bound is
# taken, or, with none within it, the one of least box, marked unmet.
proc gmid::size::ratio_choice {sweep candidates bound} {
    if {[llength $candidates] == 0} {
        error "gmid: there is no drawable R2/R1 to choose from"
    }
    set best [gmid::size::least_box $sweep]
    set rated {}
    foreach candidate $candidates {
        foreach key {name ratio area} {
            if {![dict exists $candidate $key]} {
                error "gmid: an R2/R1 candidate has no '$key': $candidate"
            }
        }
        set box [gmid::size::box $sweep [dict get $candidate ratio]]
        dict set candidate box [dict get $box box]
        dict set candidate peak [dict get $box peak]
        dict set candidate vref [dict get $box vref]
        dict set candidate excess [expr {[dict get $box box] - [dict get $best box]}]
        dict set candidate within [expr {[dict get $candidate excess] <= $bound}]
        lappend rated $candidate
    }
    set chosen [lindex $rated 0]
    if {![dict get $chosen within]} {
        set chosen {}
        foreach candidate $rated {
            if {[dict get $candidate within] && ($chosen eq {} || [dict get $candidate area] < [dict get $chosen area])} {
                set chosen $candidate
            }
        }
    }
    set unmet 0
    if {$chosen eq {}} {
        set unmet 1
        foreach candidate $rated {
            if {$chosen eq {} || [dict get $candidate box] < [dict get $chosen box]} {
                set chosen $candidate
            }
        }
    }
    return [dict create best $best candidates $rated chosen $chosen bound $bound unmet $unmet]
}
