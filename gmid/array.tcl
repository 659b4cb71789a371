# The core's resistor array: width, unit and the units of every resistor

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
    set result [dict create width $width unit $unit ratio_sigma $ratio ratio_offset $offset \
        unmet [expr {$offset > [dict get $design ratio_budget]}] model [dict get $state resistor_model]]
    foreach {name units} [list R1 [dict get $core r1_units] R2 [dict get $core r2_units]] {
        set value [expr {$units * $unit}]
        lassign [gmid::size::resistor_sigma $state $value $width] sigma area
        dict set result values $name [dict create value $value width $width units $units area $area sigma $sigma]
    }
    dict for {name size} [dict get $state sized] {
        if {![dict exists $size resistance]} {
            continue
        }
        set units [expr {max(1, round([dict get $size resistance] / $unit))}]
        set value [expr {$units * $unit}]
        lassign [gmid::size::resistor_sigma $state $value $width] sigma area
        dict set result values RS[string range $name 1 end] [dict create value $value width $width units $units \
            area $area sigma $sigma device $name \
            offset [expr {abs([dict get $size gain]) * [dict get $size resistor_factor] * $sigma}]]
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
    set core [dict get $state core]
    return [expr {[dict get $core vref] - [dict get $core ratio_r] * [dict get $core i] * [dict get $core r1]}]
}
