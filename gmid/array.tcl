# The core's resistor array: width, unit and the units of every resistor,
# and the drawable choices of R2/R1

# The array is drawn from the bandgap's cell script, so its area is that
# script's and the generator's
source [file join [file dirname [file dirname [file normalize [info script]]]] blocks bandgap cells.tcl]

# Relative sigma of a res_xhigh_po body of value R and width w, from the
# kit's mismatch coefficient and sheet resistance. The heads are left out,
# because at these lengths they are under 1 % of the value.
proc gmid::size::resistor_sigma {state value width} {
    set parameters [dict get $state resistor_model]
    set squares [expr {$value / [dict get $parameters sheet]}]
    set area [expr {$squares * $width * $width}]
    return [list [expr {[dict get $parameters mismatch] / sqrt($area)}] $area]
}

proc gmid::size::resistor_model {kit} {
    set folder [gmid::models $kit]
    set model {}
    foreach {file key name} [list \
            [file join $folder models_global.spice] mismatch sw_mm_sky130_fd_pr__res_xhigh_po \
            [file join $folder parameters_res_nom.spice] sheet sw_sky130_fd_pr__res_xhigh_po_rs] {
        set channel [open $file]
        set text [read $channel]
        close $channel
        # the number alone: the sheet value is written {2000.0+corner_factor*0.0}
        set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "\\m$name\\s*=\\s*\\x7b?($number)" $text -> value]} {
            error "gmid: no $name in $file"
        }
        dict set model $key $value
    }
    return $model
}

# The narrowest width of the array whose R2/R1 term at VREF meets its
# budget, or the widest with the term marked unmet. R1 is r1_units units,
# R2 and each degeneration resistor whole units of the same unit. RF is
# drawn apart at the filter's width.
proc gmid::size::resistors {state rf} {
    set roles [dict get $state roles]
    set core [dict get $state core]
    set design [dict get $roles design]
    dict set state resistor_model [gmid::size::resistor_model [dict get $roles kit]]
    set slope [expr {[dict get $core vref] - [gmid::size::vbe3 $state]}]
    set chosen {}
    foreach width [dict get $design resistor_widths] {
        set s1 [lindex [gmid::size::resistor_sigma $state [dict get $core r1] $width] 0]
        set s2 [lindex [gmid::size::resistor_sigma $state [dict get $core r2] $width] 0]
        set ratio [expr {sqrt($s1 ** 2 + $s2 ** 2)}]
        set chosen [list $width $ratio [expr {$slope * $ratio}]]
        if {[lindex $chosen 2] <= [dict get $design ratio_budget]} {
            break
        }
    }
    lassign $chosen width ratio offset
    set unit [expr {[dict get $core r1] / [dict get $core r1_units]}]
    if {abs($width - [dict get $roles core unit w]) > 1e-9} {
        error "gmid: the array is drawn $width um wide, but the core bench draws its resistors [dict get $roles core unit w] um wide; give the role table's core unit the array's width"
    }
    set result [dict create width $width unit $unit ratio_sigma $ratio ratio_offset $offset \
        unmet [expr {$offset > [dict get $design ratio_budget]}] model [dict get $state resistor_model]]
    dict for {name units} [gmid::size::array_units $state [dict get $core r1_units] [dict get $core r2_units]] {
        set short ""
        if {$name eq "R2"} {
            set short [dict get $core short]
        }
        set value [expr {$units * $unit}]
        if {$short ne ""} {
            set value [expr {$value - $unit + [res_array::unit_ohms $width $short]}]
        }
        lassign [gmid::size::resistor_sigma $state $value $width] sigma area
        set entry [dict create value $value width $width units $units area $area sigma $sigma]
        if {$short ne ""} {
            dict set entry short $short
        }
        if {$name ni {R1 R2}} {
            set device M[string range $name 2 end]
            dict set entry device $device
            set size [dict get $state sized $device]
            dict set entry offset [expr {abs([dict get $size gain]) * [dict get $size resistor_factor] * $sigma}]
        }
        dict set result values $name $entry
    }
    set rf_width [dict get $design filter rf_width]
    lassign [gmid::size::resistor_sigma $state $rf $rf_width] sigma area
    dict set result values RF [dict create value $rf width $rf_width area $area sigma $sigma]
    return $result
}

# Each degenerated device takes the value its whole units give, which must
# keep its I RS within the role table's tolerance of the role's
proc gmid::size::realise {state} {
    set tolerance [dict get $state roles design degeneration_tolerance]
    dict for {name value} [dict get $state resistors values] {
        if {![dict exists $value device]} {
            continue
        }
        set device [dict get $value device]
        set target [dict get $state sized $device degeneration]
        set drop [expr {[dict get $state sized $device id] * [dict get $value value]}]
        if {abs($drop / $target - 1) > $tolerance} {
            error [format "gmid: %s of %d units of %.4g Ohm gives %s %.4f V of degeneration, %.1f %% from its role's %.4f V, past the tolerance of %.1f %%" \
                $name [dict get $value units] [dict get $state resistors unit] $device $drop \
                [expr {100 * ($drop / $target - 1)}] $target [expr {100 * $tolerance}]]
        }
        dict set state sized $device resistance [dict get $value value]
        dict set state sized $device drawn_degeneration $drop
    }
    return $state
}

proc gmid::size::vbe3 {state} {
    return [dict get $state core vbe3]
}

# The units of every resistor of the array with R1 in r1_units units: R2 as
# given, and each RS the whole number of units nearest its value
proc gmid::size::array_units {state r1_units r2_units} {
    set unit [expr {[dict get $state core r1] / $r1_units}]
    set units [dict create R1 $r1_units R2 $r2_units]
    dict for {name size} [dict get $state sized] {
        if {[dict exists $size resistance]} {
            dict set units RS[string range $name 1 end] [expr {max(1, round([dict get $size resistance] / $unit))}]
        }
    }
    return $units
}

# The area of the array that these units draw, from the generator's own
# outline, or an error when the generator refuses the set
proc gmid::size::array_area {units width unit shorts} {
    set params [dict merge [res_array::defaults] [bandgap::cells::array $units $width $unit $shorts]]
    res_array::check $params
    return [res_array::area $params]
}

# Drawable R2/R1 near a ratio: R2 in whole units with R1 in the role table's
# count of units and in two and three times that count, and R2 in whole
# units of the first count plus one short unit. A choice that the generator
# refuses is returned among the refused with the reason.
proc gmid::size::ratio_candidates {state ratio} {
    set base [dict get $state roles design r1_units]
    set width [dict get $state resistors width]
    set r1 [dict get $state core r1]
    set wanted {}
    set candidates {}
    set refused {}
    foreach count [list $base [expr {2 * $base}] [expr {3 * $base}]] {
        set r2 [expr {max(1, round($ratio * $count))}]
        lappend wanted [dict create name "R1 $count units, R2 $r2 units" r1_units $count r2_units $r2 short "" \
            ratio [expr {double($r2) / $count}]]
    }

    # the short unit carries the part of R2 past its whole units, and must
    # lie from the generator's shortest length to below a whole unit
    set unit [expr {$r1 / $base}]
    set whole [expr {int(floor($ratio * $base))}]
    set part [expr {($ratio * $base - $whole) * $unit}]
    set length [res_array::unit_length $width $unit]
    if {$whole >= 1 && $part >= [res_array::unit_ohms $width 1.0]} {
        set short [res_array::unit_length $width $part]
        if {$short < $length} {
            set drawn [expr {$whole * $unit + [res_array::unit_ohms $width $short]}]
            lappend wanted [dict create name "R1 $base units, R2 $whole units and one of $short um" \
                r1_units $base r2_units [expr {$whole + 1}] short $short ratio [expr {$drawn / $r1}]]
        }
    }

    foreach candidate $wanted {
        set count [dict get $candidate r1_units]
        set units [gmid::size::array_units $state $count [dict get $candidate r2_units]]
        set shorts {}
        if {[dict get $candidate short] ne ""} {
            set shorts [list R2 [dict get $candidate short]]
        }
        if {[catch {gmid::size::array_area $units $width [expr {$r1 / $count}] $shorts} area]} {
            lappend refused [dict get $candidate name] $area
            continue
        }
        dict set candidate area $area
        lappend candidates $candidate
    }
    return [list $candidates $refused]
}

# The core quantities with R2/R1 as a candidate draws it
proc gmid::size::with_ratio {core candidate} {
    set ratio [dict get $candidate ratio]
    dict set core ratio_r $ratio
    dict set core r2 [expr {$ratio * [dict get $core r1]}]
    foreach key {r1_units r2_units short} {
        dict set core $key [dict get $candidate $key]
    }
    dict set core vref [expr {[dict get $core vbe3] + $ratio * [dict get $core i] * [dict get $core r1]}]
    return $core
}
