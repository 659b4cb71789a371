# Writers of the sizes and of the sizing tables

namespace eval gmid::report {}

proc gmid::report::number {value} {
    return [format %.4g $value]
}

proc gmid::report::sizes {state roles_path path} {
    set lines [list "# Written by gmid/size.tcl from $roles_path and the tables of make gmid; do not edit" ""]
    lappend lines "devices \{"
    dict for {name size} [dict get $state sized] {
        set fields {}
        foreach key {kind l stack unit w fingers finger_w id gmid degeneration} {
            set value [dict get $size $key]
            switch -- $key {
                kind {}
                w - finger_w {set value [format %g $value]}
                default {set value [gmid::report::number $value]}
            }
            lappend fields $key $value
        }
        if {[dict exists $size resistance]} {
            lappend fields rs [format %.6g [dict get $size resistance]]
        }
        lappend lines "    $name [list $fields]"
    }
    lappend lines "\}" ""

    # values to six digits, so that every unit of the array reads alike
    set resistors [dict get $state resistors]
    lappend lines "resistors \{"
    dict for {name value} [dict get $resistors values] {
        set fields [list value [format %.6g [dict get $value value]] width [dict get $value width]]
        foreach key {units short} {
            if {[dict exists $value $key]} {
                lappend fields $key [dict get $value $key]
            }
        }
        lappend lines "    $name [list $fields]"
    }
    lappend lines "\}" ""

    set filter [dict get $state filter]
    set loop [dict get $state loop]
    lappend lines "capacitors [list [list CF [format %g [dict get $filter cf]] CC [gmid::report::number [dict get $loop cc]]]]"
    set core [dict get $state core]
    set design [dict get $state roles design]
    lappend lines "pnp [list [list units [dict get $design units] ratio [dict get $state roles core ratio] current [gmid::report::number [dict get $core i]]]]"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# reStructuredText tables

proc gmid::report::table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc gmid::report::micro {value} {
    return [format %.2f [expr {$value * 1e6}]]
}

proc gmid::report::milli {value} {
    return [format %.2f [expr {$value * 1e3}]]
}

proc gmid::report::length {size} {
    if {[dict get $size stack] > 1} {
        return "[dict get $size stack] x [gmid::report::number [dict get $size unit]]"
    }
    return [gmid::report::number [dict get $size l]]
}

proc gmid::report::budget {value} {
    if {$value eq "none"} {
        return "none"
    }
    return $value
}

proc gmid::report::pico {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc gmid::report::kilo {value} {
    return [format %.1f [expr {$value / 1e3}]]
}

proc gmid::report::document {state roles_path path} {
    set roles [dict get $state roles]
    set design [dict get $roles design]
    set lines [list ".. Written by gmid/size.tcl from $roles_path and the tables of make gmid; do not edit." ""]

    # devices
    set rows {}
    dict for {name size} [dict get $state sized] {
        set role [dict get $roles roles $name]
        set noise [dict get $role noise]
        set offset [dict get $role mismatch]
        set headroom "none"
        if {[dict exists $size headroom]} {
            lassign [dict get $size headroom] rule margin corner temp
            set headroom "$rule, [gmid::report::milli $margin] mV at $corner, $temp C"
        }
        set drawn "none"
        if {[dict exists $size drawn_degeneration]} {
            set drawn "[gmid::report::milli [dict get $size drawn_degeneration]] mV"
        }
        set flag [expr {[dict exists $size unmet] ? " (unmet)" : ""}]
        lappend rows [list $name [dict get $size kind] [dict get $role what] \
            [gmid::report::micro [dict get $size id]] [dict get $size gmid] \
            [gmid::report::length $size] "[format %g [dict get $size w]], [dict get $size fingers] x [format %g [dict get $size finger_w]]" [format %.0f [dict get $size area]] \
            $drawn \
            "[gmid::report::micro [dict get $size vn_ref]] ([expr {$noise eq "none" ? "none" : [gmid::report::micro $noise]}])" \
            "[format %.3f [expr {[dict get $size offset] * 1e3}]] ([expr {$offset eq "none" ? "none" : [gmid::report::milli $offset]}])$flag" \
            $headroom]
    }
    lappend lines {*}[gmid::report::table "Device sizes at tt and 27 C" \
        {Device Kind Role "ID (uA)" gm/ID "L (um)" "W (um), fingers x width" "W L (um2)" "I RS as drawn" "Noise at VREF, uVrms (budget)" "Sigma at VREF, mV (budget)" "Worst headroom"} $rows]

    # resistors
    set resistors [dict get $state resistors]
    set rows {}
    dict for {name value} [dict get $resistors values] {
        set units [expr {[dict exists $value units] ? [dict get $value units] : "apart"}]
        if {[dict exists $value short]} {
            set units "$units, one of [dict get $value short] um"
        }
        lappend rows [list $name [format %.4g [expr {[dict get $value value] / 1e3}]] $units [dict get $value width] \
            [format %.0f [dict get $value area]] [format %.3f [expr {[dict get $value sigma] * 100}]]]
    }
    lappend lines {*}[gmid::report::table "Resistors, res_xhigh_po bodies, units of [gmid::report::kilo [dict get $resistors unit]] kOhm" \
        {Resistor "Value (kOhm)" Units "Width (um)" "Body area (um2)" "Sigma (%)"} $rows]

    # capacitors and loop
    set loop [dict get $state loop]
    set filter [dict get $state filter]
    set nominal [dict get $loop nominal]
    set rows [list \
        [list "CC" "[gmid::report::pico [dict get $loop cc]] pF, set at [join [dict get $loop set_at] {, }] C"] \
        [list "CX at tt, 27 C" "[gmid::report::pico [dict get $nominal cx]] pF: CC, [gmid::report::pico [dict get $nominal x_gates]] pF of gates ([join [dict get $design node_x gates] {, }]) and [gmid::report::pico [dict get $nominal x_drains]] pF of drains ([join [dict get $design node_x drains] {, }])"]]
    foreach {label key} {"tt, 27 C" nominal "least phase margin" worst "highest crossover" fastest} {
        set row [dict get $loop $key]
        lappend rows [list "crossover and phase margin, $label" \
            "[format %.1f [expr {[dict get $row crossover] / 1e3}]] kHz, [format %.1f [dict get $row phase_margin]] degrees at [dict get $row corner], [dict get $row temp] C"]
    }
    foreach {label key} {"tt, 27 C" nominal "least phase margin" worst} {
        set row [dict get $loop $key]
        lappend rows [list "poles at G and at the load diode, $label" \
            "[format %.1f [expr {[dict get $row pole_g] / 1e3}]] kHz on [gmid::report::pico [dict get $row gate_capacitance]] pF, [format %.1f [expr {[dict get $row pole_load] / 1e3}]] kHz on [gmid::report::pico [dict get $row load_capacitance]] pF"]
    }
    lappend rows [list "gm5, A2, k at tt, 27 C" "[gmid::report::micro [dict get $nominal gm5]] uS, [format %.3f [dict get $nominal a2]], [format %.3f [dict get $nominal k]]"] \
        [list "CF" "[gmid::report::pico [dict get $filter cf]] pF, [format %.0f [dict get $filter cf_area]] um2 of MIM"] \
        [list "RF" "[format %.1f [expr {[dict get $filter rf] / 1e6}]] MOhm, [format %.0f [dict get $filter rf_area]] um2 of res_xhigh_po, pole [format %.1f [dict get $filter pole]] Hz, RF CF [format %.2f [expr {[dict get $filter rf] * [dict get $filter cf] * 1e3}]] ms"]
    lappend lines {*}[gmid::report::table "Capacitors and loop" {Item Value} $rows]

    # filter choice
    set rows {}
    foreach candidate [dict get $filter candidates] {
        set cf [dict get $candidate cf]
        set whole [expr {round($cf * 1e12)}]
        if {$whole % 5 != 0 && $cf != [dict get $filter cf]} {
            continue
        }
        set worst [dict get $candidate worst]
        lappend rows [list "[gmid::report::pico $cf][expr {$cf == [dict get $filter cf] ? " (chosen)" : ""}]" \
            [format %.1f [expr {[dict get $candidate rf] / 1e6}]] [format %.1f [dict get $candidate pole]] \
            [format %.0f [dict get $candidate rf_area]] [format %.0f [dict get $candidate cf_area]] [format %.0f [dict get $candidate area]] \
            "[gmid::report::micro [dict get $worst vref]] at [dict get $worst corner], [dict get $worst temp] C"]
    }
    set tail [dict get $design filter settling_tail]
    set r2 [dict get $state resistors values R2 value]
    lappend lines {*}[gmid::report::table "Filters that keep the worst noise at VREF within [gmid::report::micro [dict get $design filter noise_target]] uVrms, with ln(100) R2 CF within [gmid::report::micro $tail] us (CF at most [format %.2f [expr {$tail / (log(100) * $r2) * 1e12}]] pF)" \
        {"CF (pF)" "RF (MOhm)" "Pole (Hz)" "RF area (um2)" "CF area (um2)" "Area (um2)" "Worst noise (uVrms)"} $rows]

    # noise at every corner and temperature
    set totals [dict get $state totals]
    set noise [dict get $totals noise]
    set rows {}
    foreach corner [dict keys $gmid::corners] {
        set row [list $corner]
        foreach temp $gmid::temperatures {
            foreach figure [dict get $noise figures] {
                if {[dict get $figure corner] eq $corner && [dict get $figure temp] == $temp} {
                    lappend row "[gmid::report::micro [dict get $figure vref]] ([gmid::report::micro [dict get $figure vcore]])"
                }
            }
        }
        lappend rows $row
    }
    lappend lines {*}[gmid::report::table "Noise at VREF (at VCORE), uVrms from 10 Hz to 100 kHz" \
        [list Corner {*}[lmap temp $gmid::temperatures {string cat "$temp C"}]] $rows]

    lappend lines {*}[gmid::report::ratio $state]
    # totals
    set mismatch [dict get $totals mismatch]
    set current [dict get $totals current]
    lassign [dict get $current worst] worst corner temp
    set nominal [dict get $noise nominal]
    set noisiest [dict get $noise worst]
    set tempco [dict get $totals tempco]
    set core [dict get $state core]
    set best [dict get $tempco best]
    set rows [list \
        [list "mismatch, sigma of VREF" "[gmid::report::milli [dict get $mismatch total]] mV" "[gmid::report::milli [dict get $mismatch limit]] mV" [gmid::report::verdict [dict get $mismatch total] [dict get $mismatch limit]]] \
        [list "noise at VREF, tt, 27 C" "[gmid::report::micro [dict get $nominal vref]] uVrms" "[gmid::report::micro [dict get $noise target]] uVrms" [gmid::report::verdict [dict get $nominal vref] [dict get $noise target]]] \
        [list "noise at VREF, worst ([dict get $noisiest corner], [dict get $noisiest temp] C)" "[gmid::report::micro [dict get $noisiest vref]] uVrms" "[gmid::report::micro [dict get $noise target]] uVrms" [gmid::report::verdict [dict get $noisiest vref] [dict get $noise target]]] \
        [list "noise at VCORE, tt, 27 C" "[gmid::report::micro [dict get $nominal vcore]] uVrms" "none" "not a limit"] \
        [list "supply current, tt and 27 C" "[gmid::report::micro [dict get $current nominal]] uA" "[gmid::report::micro [dict get $current limit]] uA" [gmid::report::verdict [dict get $current nominal] [dict get $current limit]]] \
        [list "supply current, worst ($corner, $temp C)" "[gmid::report::micro $worst] uA" "[gmid::report::micro [dict get $current limit]] uA" [gmid::report::verdict $worst [dict get $current limit]]] \
        [list "box tempco of the sized core, tt, R2/R1 of least box [format %.4f [dict get $best ratio]]" "[format %.1f [dict get $best box]] ppm/C" "none" "not a limit"] \
        [list "box tempco of the sized core, worst with R2/R1 = [format %.4f [dict get $core ratio_r]] ([dict get $tempco worst corner])" "[format %.1f [dict get $tempco worst box]] ppm/C" "none" "not a limit"]]
    set ratio_budget [dict get $design ratio_budget]
    lappend rows [list "R2/R1 term of the sigma, at [dict get $resistors width] um" "[gmid::report::milli [dict get $resistors ratio_offset]] mV" "[gmid::report::milli $ratio_budget] mV" [gmid::report::verdict [dict get $resistors ratio_offset] $ratio_budget]]
    set margin [dict get $loop worst phase_margin]
    set target [dict get $design phase_margin]
    lappend rows [list "phase margin, least at [dict get $loop worst corner], [dict get $loop worst temp] C" "[format %.1f $margin] degrees" "$target degrees" [gmid::report::verdict $target $margin]]
    dict for {name size} [dict get $state sized] {
        if {[dict exists $size headroom]} {
            lassign [dict get $size headroom] rule margin corner temp text
            lappend rows [list "headroom $rule ($name), worst at $corner, $temp C" "[gmid::report::milli $margin] mV" "0 mV" [gmid::report::verdict [expr {-$margin}] 0]]
        }
        if {[dict exists $size crossing]} {
            lassign [dict get $size crossing] margin corner temp text
            lappend rows [list "headroom m3 at 1.62 V, worst at $corner, $temp C" "[gmid::report::milli $margin] mV" "0 mV" [gmid::report::verdict [expr {-$margin}] 0]]
        }
    }
    lappend lines {*}[gmid::report::table "Predicted totals against the budgets" {Figure Predicted Budget Verdict} $rows]

    # the terms of the totals
    set rows {}
    foreach {name value} [dict get $mismatch terms] {
        lappend rows [list $name [format %.3f [expr {$value * 1e3}]]]
    }
    lappend lines {*}[gmid::report::table "Terms of the sigma of VREF" {Source "Sigma at VREF (mV)"} $rows]
    set rows {}
    dict for {name pair} [dict get $noise terms] {
        lassign $pair at_core at_ref
        lassign [dict get $noise worst_terms $name] worst_core worst_ref
        lappend rows [list $name [gmid::report::micro $at_core] [gmid::report::micro $at_ref] [gmid::report::micro $worst_core] [gmid::report::micro $worst_ref]]
    }
    lappend lines {*}[gmid::report::table "Terms of the noise, 10 Hz to 100 kHz" \
        [list Source "tt, 27 C, at VCORE (uVrms)" "tt, 27 C, at VREF (uVrms)" "[dict get $noisiest corner], [dict get $noisiest temp] C, at VCORE (uVrms)" "[dict get $noisiest corner], [dict get $noisiest temp] C, at VREF (uVrms)"] $rows]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The tables of R2/R1: the choices with their box at tt and their array's
# area, then the box at every corner with M3's current over M1's
proc gmid::report::ratio {state} {
    set ratio [dict get $state ratio]
    set chosen [dict get $ratio chosen name]
    set bound [dict get $ratio bound]
    set best [dict get $ratio best]
    set rows {}
    foreach candidate [dict get $ratio candidates] {
        set name [dict get $candidate name]
        set verdict [expr {[dict get $candidate within] ? "within [format %g $bound] ppm/C" : "not within [format %g $bound] ppm/C"}]
        if {$name eq $chosen} {
            append verdict ", taken"
        }
        lappend rows [list $name [format %.4f [dict get $candidate ratio]] [format %.2f [dict get $candidate box]] \
            [format %.0f [dict get $candidate area]] $verdict]
    }
    foreach {name reason} [dict get $ratio refused] {
        lappend rows [list $name "" "" "" "not drawable: $reason"]
    }
    set lines [gmid::report::table "R2/R1 as it can be drawn, against the least box of [format %.2f [dict get $best box]] ppm/C at [format %.4f [dict get $best ratio]] on the sized core's tt sweep" \
        {Choice R2/R1 "Box at tt (ppm/C)" "Array area (um2)" Verdict} $rows]

    set tempco [dict get $state totals tempco]
    set core [dict get $state core]
    set rows {}
    dict for {corner box} [dict get $tempco corners] {
        set shares [dict get $tempco shares $corner]
        lappend rows [list $corner [format %.1f [dict get $box box]] [format %g [dict get $box peak]] [format %.4f [dict get $box vref]] \
            [join [lmap {temp share} $shares {format %.4f $share}] {, }]]
    }
    lappend lines {*}[gmid::report::table "Box tempco of the core with the sized M1, M2 and M3 and R2/R1 = [format %.4f [dict get $core ratio_r]]" \
        [list Corner "Box (ppm/C)" "Peak (C)" "VREF at 27 C (V)" "M3 over M1 at [join $gmid::sized_core::shown {, }] C"] $rows]
    return $lines
}

proc gmid::report::verdict {value limit} {
    return [expr {$value <= $limit ? "met" : "not met"}]
}
