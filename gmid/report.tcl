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
            lappend fields $key [expr {$key eq "kind" ? $value : [gmid::report::number $value]}]
        }
        if {[dict exists $size resistance]} {
            lappend fields rs [gmid::report::number [dict get $size resistance]]
        }
        lappend lines "    $name [list $fields]"
    }
    lappend lines "\}" ""

    set resistors [dict get $state resistors]
    lappend lines "resistors \{"
    dict for {name value} [dict get $resistors values] {
        lappend lines "    $name [list [list value [gmid::report::number [dict get $value value]] width [dict get $value width]]]"
    }
    lappend lines "\}" ""

    set design [dict get $state roles design]
    set loop [dict get $state loop]
    lappend lines "capacitors [list [list CF [dict get $design filter cf] CC [gmid::report::number [dict get $loop cc]]]]"
    set core [dict get $state core]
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

proc gmid::report::document {state roles_path path} {
    set roles [dict get $state roles]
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
        set flag [expr {[dict exists $size unmet] ? " (unmet)" : ""}]
        lappend rows [list $name [dict get $size kind] [dict get $role what] \
            [gmid::report::micro [dict get $size id]] [dict get $size gmid] \
            [gmid::report::length $size] "[format %.2f [dict get $size w]], [dict get $size fingers] x [format %.2f [dict get $size finger_w]]" [format %.0f [dict get $size area]] \
            "[gmid::report::micro [dict get $size vn_ref]] ([expr {$noise eq "none" ? "none" : [gmid::report::micro $noise]}])" \
            "[format %.3f [expr {[dict get $size offset] * 1e3}]] ([expr {$offset eq "none" ? "none" : [gmid::report::milli $offset]}])$flag" \
            $headroom]
    }
    lappend lines {*}[gmid::report::table "Device sizes at tt and 27 C" \
        {Device Kind Role "ID (uA)" gm/ID "L (um)" "W (um), fingers x width" "W L (um2)" "Noise at VREF, uVrms (budget)" "Sigma at VREF, mV (budget)" "Worst headroom"} $rows]

    # resistors and capacitors
    set resistors [dict get $state resistors]
    set rows {}
    dict for {name value} [dict get $resistors values] {
        lappend rows [list $name [format %.4g [expr {[dict get $value value] / 1e3}]] [dict get $value width] \
            [format %.0f [dict get $value area]] [format %.3f [expr {[dict get $value sigma] * 100}]]]
    }
    lappend lines {*}[gmid::report::table "Resistors, res_xhigh_po bodies" \
        {Resistor "Value (kOhm)" "Width (um)" "Body area (um2)" "Sigma (%)"} $rows]
    set loop [dict get $state loop]
    set design [dict get $roles design]
    lappend lines {*}[gmid::report::table "Capacitors and loop" {Item Value} [list \
        [list "CC" "[format %.2f [expr {[dict get $loop cc] * 1e12}]] pF, set at [join [dict get $loop set_at] {, }] C"] \
        {*}[lmap {label key} {"tt, 27 C" nominal "least phase margin" worst} {
            set row [dict get $loop $key]
            list "crossover and phase margin, $label" \
                "[format %.1f [expr {[dict get $row crossover] / 1e3}]] kHz, [format %.1f [dict get $row phase_margin]] degrees at [dict get $row corner], [dict get $row temp] C"
        }] \
        {*}[lmap {label key} {"tt, 27 C" nominal "least phase margin" worst} {
            set row [dict get $loop $key]
            list "poles at G and at the load diode, $label" \
                "[format %.1f [expr {[dict get $row pole_g] / 1e3}]] kHz on [format %.1f [expr {[dict get $row gate_capacitance] * 1e12}]] pF, [format %.1f [expr {[dict get $row pole_load] / 1e3}]] kHz on [format %.1f [expr {[dict get $row load_capacitance] * 1e12}]] pF"
        }] \
        [list "gm5, A2, k at tt, 27 C" "[gmid::report::micro [dict get $loop nominal gm5]] uS, [format %.3f [dict get $loop nominal a2]], [format %.3f [dict get $loop nominal k]]"] \
        [list "CF" "[format %.1f [expr {[dict get $design filter cf] * 1e12}]] pF"] \
        [list "RF" "[format %.1f [expr {[dict get $design filter rf] / 1e6}]] MOhm, pole [format %.0f [dict get $state pole]] Hz"]]]

    # totals
    set totals [dict get $state totals]
    set mismatch [dict get $totals mismatch]
    set noise [dict get $totals noise]
    set current [dict get $totals current]
    set vref [dict get $state core vref]
    lassign [dict get $current worst] worst corner temp
    set rows [list \
        [list "mismatch, sigma of VREF" "[gmid::report::milli [dict get $mismatch total]] mV" "[gmid::report::milli [dict get $mismatch limit]] mV" [gmid::report::verdict [dict get $mismatch total] [dict get $mismatch limit]]] \
        [list "noise at VREF, 27 C" "[gmid::report::micro [dict get $noise total]] uVrms" "[gmid::report::micro [dict get $noise limit]] uVrms" [gmid::report::verdict [dict get $noise total] [dict get $noise limit]]] \
        [list "noise at VCORE, 27 C" "[gmid::report::micro [dict get $noise vcore]] uVrms" "none" "not a limit"] \
        [list "supply current, tt and 27 C" "[gmid::report::micro [dict get $current nominal]] uA" "[gmid::report::micro [dict get $current limit]] uA" [gmid::report::verdict [dict get $current nominal] [dict get $current limit]]] \
        [list "supply current, worst ($corner, $temp C)" "[gmid::report::micro $worst] uA" "[gmid::report::micro [dict get $current limit]] uA" [gmid::report::verdict $worst [dict get $current limit]]]]
    set resistors [dict get $state resistors]
    set ratio_budget [dict get $roles design ratio_budget]
    lappend rows [list "R2/R1 term of the sigma, at [dict get $resistors width] um" "[gmid::report::milli [dict get $resistors ratio_offset]] mV" "[gmid::report::milli $ratio_budget] mV" [gmid::report::verdict [dict get $resistors ratio_offset] $ratio_budget]]
    set loop [dict get $state loop]
    set margin [dict get $loop worst phase_margin]
    set target [dict get $roles design phase_margin]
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
        lappend rows [list $name [gmid::report::micro $at_core] [gmid::report::micro $at_ref]]
    }
    lappend lines {*}[gmid::report::table "Terms of the noise, 10 Hz to 100 kHz, 27 C" {Source "At VCORE (uVrms)" "At VREF (uVrms)"} $rows]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc gmid::report::verdict {value limit} {
    return [expr {$value <= $limit ? "met" : "not met"}]
}
