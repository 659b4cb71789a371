# Noise at VCORE and VREF at every corner and temperature, and the choice of RF and CF

namespace eval gmid::size {
    # poles tried for each CF, per decade from the lowest to the highest
    variable poles {0.1 1e3 20}
}

proc gmid::size::pnp_table {state corner temp} {
    set tables [dict get $state tables]
    return [gmid::size::cached [gmid::pnp::path $tables $corner $temp] [list apply {{tables corner temp path} {
        gmid::pnp::table $tables $corner $temp
    }} $tables $corner $temp]]
}

# The spectra at VCORE of one corner and temperature. The PNP pair and Q3
# are read from that corner's PNP table at its branch current, every MOS
# device from the tt noise table of that temperature at its tt bias, and
# every resistor's thermal noise at that temperature and resistor corner.
proc gmid::size::noise_point {state corner temp} {
    variable boltzmann
    set roles [dict get $state roles]
    set vdd [dict get $roles design vdd]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set here [gmid::size::core_at $state $corner $temp]
    set typical [gmid::size::core_at $state tt $temp]
    set input_gain [expr {([dict get $here r2] + [dict get $here vt] / [dict get $here i]) / [dict get $here r1]}]

    # PNP pair, and Q3 from the flicker exponent of one and two units
    set table [gmid::size::pnp_table $state $corner $temp]
    set units [dict get $roles design units]
    set pnp [gmid::pnp::at $table $units [dict get $here i]]
    set double [gmid::pnp::at $table [expr {2 * $units}] [dict get $here i]]
    set af [expr {1.0 - log([dict get $double sv_10] / [dict get $pnp sv_10]) / log(2.0)}]
    set single [expr {1.0 / (1.0 + pow([dict get $roles core ratio], 1.0 - $af))}]
    set terms [dict create \
        PNP [lmap decade $gmid::size::decades {expr {[dict get $pnp sv_$decade] * $input_gain ** 2}}] \
        Q3 [lmap decade $gmid::size::decades {expr {[dict get $pnp sv_$decade] * $single}}]]

    # MOS flicker, and each device's factor for its degeneration resistor
    set white [expr {4 * $kt * ([dict get $here r2] + [dict get $here r1] * $input_gain ** 2)}]
    set resistance [dict get $state scales $corner,$temp,$vdd resistance]
    dict for {name size} [dict get $state sized] {
        set bias [gmid::size::bias $state $name tt $temp $vdd]
        set role [dict get $roles roles $name]
        set pair_gm 0.0
        if {[dict get $role mode] eq "load"} {
            set pair [gmid::size::bias $state [dict get $role pair] tt $temp $vdd]
            set pair_gm [expr {[dict get $pair gmid] * [dict get $pair id]}]
        }
        set gains [gmid::size::sensitivity $state $name $typical [dict get $bias gmid] [dict get $bias id] [dict get $bias drop] $pair_gm]
        set sensitivity [dict get $gains sensitivity]
        dict set terms $name [gmid::size::device_spectrum [gmid::size::noise_table $state [dict get $size bench] $temp] \
            [dict get $size l] [dict get $bias gmid] [dict get $size area] $sensitivity]
        if {[dict exists $size resistance]} {
            set white [expr {$white + 4 * $kt * [dict get $size resistance] * $resistance * $sensitivity ** 2}]
        }
    }
    dict set terms resistors [lrepeat 5 $white]

    set samples [lrepeat [llength [gmid::size::frequencies]] 0.0]
    dict for {name spectrum} $terms {
        set samples [gmid::size::add_samples $samples [gmid::size::sampled $spectrum]]
    }
    return [dict create corner $corner temp $temp kt $kt af $af terms $terms samples $samples]
}

proc gmid::size::noise_points {state} {
    set points {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            dict set points $corner,$temp [gmid::size::noise_point $state $corner $temp]
        }
    }
    return $points
}

# rms noise of one point at VCORE and, through RF and CF, at VREF. RF's own
# thermal noise reaches VREF alone.
proc gmid::size::noise_at {point rf cf} {
    set pole [gmid::size::pole $rf $cf]
    set samples [dict get $point samples]
    set filter [gmid::size::integrate_white [expr {4 * [dict get $point kt] * $rf}] $pole]
    return [dict create corner [dict get $point corner] temp [dict get $point temp] \
        vcore [expr {sqrt([gmid::size::integrate_sampled $samples 0])}] \
        vref [expr {sqrt([gmid::size::integrate_sampled $samples $pole] + $filter)}] \
        filter [expr {sqrt($filter)}]]
}

# The worst of a list of noise figures at VREF, first taken on a tie
proc gmid::size::worst_noise {figures} {
    set worst {}
    foreach figure $figures {
        if {$worst eq {} || [dict get $figure vref] > [dict get $worst vref]} {
            set worst $figure
        }
    }
    if {$worst eq {}} {
        error "gmid: no corner gives a noise figure"
    }
    return $worst
}

proc gmid::size::worst_at {points rf cf} {
    return [gmid::size::worst_noise [lmap {key point} $points {gmid::size::noise_at $point $rf $cf}]]
}

# Areas of RF as res_xhigh_po bodies of the filter's width, each across
# the unit pitch, and of CF as MIM
proc gmid::size::filter_areas {state rf cf} {
    set filter [dict get $state roles design filter]
    set squares [expr {$rf / [dict get $state resistors model sheet]}]
    set rf_area [expr {$squares * [dict get $filter rf_width] * [dict get $filter rf_pitch]}]
    set cf_area [expr {$cf / [dict get $filter mim_density]}]
    return [list $rf_area $cf_area]
}

# For each CF of the role table's list, the smallest RF, in steps of
# 0.1 MOhm, whose worst noise at VREF over every corner and temperature
# meets the target; then the pair of least area. The worst noise rises
# with the pole below 1 kHz, so a grid of poles up to 1 kHz brackets the
# highest that meets the target; a filter that meets it even there takes
# the pole of 1 kHz.
proc gmid::size::filter {state} {
    variable poles
    set design [dict get $state roles design]
    set target [dict get $design filter noise_target]
    set points [dict get $state points]
    lassign [dict get $design filter capacitors] first last step
    if {!($first > 0 && $last >= $first && $step > 0)} {
        error "gmid: the filter's capacitors '[dict get $design filter capacitors]' are not a first, last and step in F"
    }
    set cf_most [gmid::size::settling_cf $state]
    if {$cf_most < $first} {
        error "gmid: the settling tail of [format %.3g [dict get $design filter settling_tail]] s allows a CF of at most [format %.3g $cf_most] F, below the first of [format %.3g $first] F"
    }

    # each point's in-band noise without RF through each pole of the grid
    lassign $poles lowest highest per_decade
    set count [expr {int(round(log10($highest / $lowest) * $per_decade))}]
    set grid {}
    for {set n 0} {$n <= $count} {incr n} {
        set pole [expr {$lowest * pow(10.0, double($n) / $per_decade)}]
        set sums {}
        dict for {key point} $points {
            lappend sums [list [gmid::size::integrate_sampled [dict get $point samples] $pole] [dict get $point kt]]
        }
        lappend grid [list $pole $sums]
    }

    set candidates {}
    for {set cf $first} {$cf <= $last * (1 + 1e-9)} {set cf [expr {$cf + $step}]} {
        set cf [format %.4g $cf]
        if {$cf > $cf_most} {
            continue
        }
        set crossing [gmid::size::highest_pole $grid $cf $target]
        if {$crossing eq {}} {
            continue
        }

        # RF rounded up, and raised further should the interpolation fall short
        set rf [expr {ceil(1.0 / (2 * acos(-1) * $crossing * $cf) / 1e5) * 1e5}]
        for {set raise 0} {$raise < 100} {incr raise} {
            set worst [gmid::size::worst_at $points $rf $cf]
            if {[dict get $worst vref] <= $target} {
                break
            }
            set rf [expr {$rf + 1e5}]
        }
        if {[dict get $worst vref] > $target} {
            error "gmid: the filter of [format %.4g $rf] Ohm and $cf F gives [format %.4g [dict get $worst vref]] V, past the target of $target V"
        }
        lassign [gmid::size::filter_areas $state $rf $cf] rf_area cf_area
        lappend candidates [dict create rf $rf cf $cf pole [gmid::size::pole $rf $cf] \
            rf_area $rf_area cf_area $cf_area area [expr {$rf_area + $cf_area}] worst $worst]
    }
    if {[llength $candidates] == 0} {
        error "gmid: no CF from [format %.3g $first] to [format %.3g [expr {min($last, $cf_most)}]] F with a pole above [format %g $lowest] Hz keeps the noise at VREF within [format %.3g $target] V"
    }
    set best {}
    foreach candidate $candidates {
        if {$best eq {} || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    dict set best candidates $candidates
    return $best
}

# Largest CF whose ln(100) R2 CF stays within the role table's settling
# tail. While SF is closed, CF hangs on VCORE, which then comes within
# 1 % of its value only after about ln(100) R2 CF.
proc gmid::size::settling_cf {state} {
    set tail [dict get $state roles design filter settling_tail]
    set r2 [dict get $state resistors values R2 value]
    if {!($tail > 0 && $r2 > 0)} {
        error "gmid: the filter's settling tail '$tail' s and R2 of '$r2' Ohm must both be above zero"
    }
    return [expr {$tail / (log(100) * $r2) * (1 + 1e-9)}]
}

# The pole where the worst square noise of the grid crosses the target's
# square, interpolated in log-log between the grid's poles; none when even
# the lowest pole misses it
proc gmid::size::highest_pole {grid cf target} {
    set previous {}
    foreach entry $grid {
        lassign $entry pole sums
        set worst 0.0
        foreach sum $sums {
            lassign $sum inband kt
            set rf [expr {1.0 / (2 * acos(-1) * $pole * $cf)}]
            set worst [expr {max($worst, $inband + [gmid::size::integrate_white [expr {4 * $kt * $rf}] $pole])}]
        }
        if {$worst > $target ** 2} {
            if {$previous eq {}} {
                return {}
            }
            lassign $previous low low_worst
            set t [expr {log($target ** 2 / $low_worst) / log($worst / $low_worst)}]
            return [expr {$low * pow($pole / $low, $t)}]
        }
        set previous [list $pole $worst]
    }
    return [lindex $previous 0]
}
