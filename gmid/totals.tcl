# Predicted totals of the sized bandgap against the budgets

# rms of each term of one point at VCORE and, through the filter, at VREF
proc gmid::size::noise_terms {point rf cf} {
    set pole [gmid::size::pole $rf $cf]
    set terms {}
    dict for {name spectrum} [dict get $point terms] {
        dict set terms $name [list [expr {sqrt([gmid::size::integrate $spectrum 0])}] [expr {sqrt([gmid::size::integrate $spectrum $pole])}]]
    }
    set filter [gmid::size::integrate_white [expr {4 * [dict get $point kt] * $rf}] $pole]
    dict set terms RF [list 0.0 [expr {sqrt($filter)}]]
    return $terms
}

proc gmid::size::totals {state} {
    set roles [dict get $state roles]
    set core [dict get $state core]
    set design [dict get $roles design]
    set vdd [dict get $design vdd]

    # mismatch
    set terms {}
    dict for {name size} [dict get $state sized] {
        lappend terms $name [dict get $size offset]
    }
    set resistors [dict get $state resistors]
    lappend terms R2/R1 [dict get $resistors ratio_offset]
    dict for {name value} [dict get $resistors values] {
        if {[dict exists $value offset]} {
            lappend terms $name [dict get $value offset]
        }
    }
    set sum 0.0
    foreach {name value} $terms {
        set sum [expr {$sum + $value ** 2}]
    }
    set mismatch [dict create terms $terms total [expr {sqrt($sum)}] limit [dict get $roles budgets mismatch]]

    # noise at every corner and temperature through the chosen filter
    set rf [dict get $state filter rf]
    set cf [dict get $state filter cf]
    set figures {}
    dict for {key point} [dict get $state points] {
        lappend figures [gmid::size::noise_at $point $rf $cf]
    }
    set worst [gmid::size::worst_noise $figures]
    set worst_key [dict get $worst corner],[dict get $worst temp]
    set noise [dict create figures $figures worst $worst limit [dict get $roles budgets noise] \
        target [dict get $design filter noise_target] pole [gmid::size::pole $rf $cf] \
        nominal [gmid::size::noise_at [dict get $state points tt,27] $rf $cf] \
        terms [gmid::size::noise_terms [dict get $state points tt,27] $rf $cf] \
        worst_terms [gmid::size::noise_terms [dict get $state points $worst_key] $rf $cf]]

    # supply current, worst corner
    set worst {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            set scale [dict get $state scales $corner,$temp,$vdd current]
            set total [dict get $design start_up_current]
            dict for {name size} [dict get $state sized] {
                if {[dict exists $roles roles $name supply]} {
                    set total [expr {$total + [dict get $size id] * $scale}]
                }
            }
            if {$corner eq "tt" && $temp == 27} {
                set nominal $total
            }
            if {$worst eq {} || $total > [lindex $worst 0]} {
                set worst [list $total $corner $temp]
            }
        }
    }
    set current [dict create nominal $nominal worst $worst limit [dict get $roles budgets current]]

    # box tempco of R2/R1 as drawn at every corner, on the sweeps of the
    # sized mirror, with M3's current over M1's
    set boxes {}
    set shares {}
    set worst {}
    dict for {corner sweep} [dict get $state ratio sweeps] {
        set box [gmid::size::box $sweep [dict get $core ratio_r]]
        dict set boxes $corner $box
        dict set shares $corner [gmid::sized_core::shares $sweep]
        if {$worst eq {} || [dict get $box box] > [dict get $worst box]} {
            set worst [dict merge $box [dict create corner $corner]]
        }
    }
    set tempco [dict create corners $boxes worst $worst best [dict get $state ratio best] shares $shares]
    return [dict create mismatch $mismatch noise $noise current $current tempco $tempco]
}
