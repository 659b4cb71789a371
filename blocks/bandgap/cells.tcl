# Parameter sets of the bandgap's primitive cells, derived from sizes.tcl

namespace eval bandgap::cells {
    variable here [file dirname [file normalize [info script]]]
    variable lib [file join [file dirname [file dirname $here]] lib]

    # devices of each mirror cell, A first
    variable mirrors {
        mirror_pair_pmos5 {devices {M1 M2 M3 M8 M9} pattern EACBDDBCAE gate shared source separate}
        mirror_pair_input {devices {M5 M6} pattern ABBA gate split source common}
        mirror_pair_load  {devices {M10 M11} pattern ABBA gate shared source separate}
    }
    variable device_keys {kind l stack unit w fingers finger_w}

    # core resistors and RF
    variable dummies 2
    variable rf_width 0.35
    variable longest_unit 200.0
    variable rf_tolerance 0.001
    # Values are printed with a few digits, so a unit value may differ by
    # this share between resistors
    variable unit_tolerance 1e-4

    # the kit's MIM value: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
    variable mim_density 2e-15
    variable mim_edge 0.15
    variable largest_mim 30.0
    variable mim_tolerance 0.005
}

# The loop variable lives in the namespace, so that a caller's own global
# variables are left alone
foreach bandgap::cells::file {common res_array mirror_pair mim_cap} {
    source [file join $bandgap::cells::lib $bandgap::cells::file.tcl]
}

# reading sizes.tcl

# The dict of a sizes file, read after its comment lines
proc bandgap::cells::sizes {path} {
    if {[catch {open $path} channel]} {
        error "bandgap cells: $path cannot be read"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set sizes [join $lines \n]
    if {[catch {dict size $sizes}]} {
        error "bandgap cells: $path is not a Tcl dict after its comment lines"
    }
    foreach section {devices resistors capacitors} {
        if {![dict exists $sizes $section]} {
            error "bandgap cells: $path has no section '$section'"
        }
        if {[catch {dict size [dict get $sizes $section]}]} {
            error "bandgap cells: section '$section' of $path is not a Tcl dict"
        }
    }
    return $sizes
}

# A value of a part, which must be a number, or a whole number
proc bandgap::cells::value {sizes section part key {kind real}} {
    if {![dict exists $sizes $section $part]} {
        error "bandgap cells: $section has no $part"
    }
    set entry [dict get $sizes $section $part]
    if {[catch {dict size $entry}]} {
        error "bandgap cells: $part of $section is not a Tcl dict: '$entry'"
    }
    if {![dict exists $entry $key]} {
        error "bandgap cells: $part of $section has no '$key'"
    }
    set value [dict get $entry $key]
    switch -- $kind {
        real {
            if {![string is double -strict $value] || $value <= 0} {
                error "bandgap cells: $key of $part must be a number above 0, not '$value'"
            }
        }
        int {
            if {![string is entier -strict $value] || $value < 1} {
                error "bandgap cells: $key of $part must be a whole number above 0, not '$value'"
            }
        }
        name {
            if {![regexp {^\w+$} $value]} {
                error "bandgap cells: $key of $part must be a name, not '$value'"
            }
        }
    }
    return $value
}

# One device as {kind l stack unit w fingers finger_w}, checked for its even
# finger count and for W and l that agree with its fingers and stack
proc bandgap::cells::device {sizes name} {
    variable device_keys
    set device {}
    foreach key $device_keys {
        if {[catch {dict get {kind name stack int fingers int} $key} kind]} {
            set kind real
        }
        dict set device $key [bandgap::cells::value $sizes devices $name $key $kind]
    }
    dict with device {
        if {$fingers % 2} {
            error "bandgap cells: $name has $fingers fingers, an odd count, so they cannot be split between its two units"
        }
        if {abs($w - $fingers * $finger_w) > 1e-4 * $w} {
            error "bandgap cells: w $w of $name is not fingers x finger_w, [expr {$fingers * $finger_w}]"
        }
        if {abs($l - $stack * $unit) > 1e-6 * $l} {
            error "bandgap cells: l $l of $name is not stack x unit, [expr {$stack * $unit}]"
        }
    }
    return $device
}

# mirrors

# A mirror cell's set. Its devices must share kind, finger width, gate length
# and finger count, because one unit is drawn for all of them.
proc bandgap::cells::mirror {sizes cell} {
    variable mirrors
    set spec [dict get $mirrors $cell]
    set names [dict get $spec devices]
    set first [lindex $names 0]
    set model [bandgap::cells::device $sizes $first]
    foreach name [lrange $names 1 end] {
        set device [bandgap::cells::device $sizes $name]
        foreach key {kind finger_w l unit stack fingers} {
            if {[dict get $device $key] != [dict get $model $key]} {
                error "bandgap cells: $name has $key [dict get $device $key] and $first $key [dict get $model $key], but the devices of $cell ([join $names {, }]) must share kind, finger width, length and finger count"
            }
        }
    }
    return [list mirror_pair [list \
        device [dict get $model kind] w [dict get $model finger_w] l [dict get $model unit] \
        stack [dict get $model stack] fingers [expr {[dict get $model fingers] / 2}] \
        devices [llength $names] pattern [dict get $spec pattern] \
        gate [dict get $spec gate] source [dict get $spec source]]]
}

# resistors

# Core resistors as a dict of name to units, with their shared width and
# unit value, and a dict of name to the length of its one short unit for
# each resistor that has one. Every resistor with units but RF is one.
proc bandgap::cells::core {sizes} {
    variable unit_tolerance
    set resistors [dict get $sizes resistors]
    foreach name {R1 R2} {
        if {![dict exists $resistors $name]} {
            error "bandgap cells: resistors has no $name"
        }
        bandgap::cells::value $sizes resistors $name units int
    }
    if {[dict exists $resistors R1 short]} {
        error "bandgap cells: R1 has a short unit, but R1 sets the unit value"
    }
    set width [bandgap::cells::value $sizes resistors R1 width]
    set unit [expr {double([bandgap::cells::value $sizes resistors R1 value]) / [dict get $resistors R1 units]}]
    set units {}
    set shorts {}
    foreach name [lsort -dictionary [dict keys $resistors]] {
        if {[catch {dict exists [dict get $resistors $name] units} has_units]} {
            error "bandgap cells: $name of resistors is not a Tcl dict: '[dict get $resistors $name]'"
        }
        if {!$has_units} {
            continue
        }
        if {$name eq "RF"} {
            error "bandgap cells: RF has units, but its cell chooses them"
        }
        set count [bandgap::cells::value $sizes resistors $name units int]
        set value [bandgap::cells::value $sizes resistors $name value]
        set own_width [bandgap::cells::value $sizes resistors $name width]
        if {$own_width != $width} {
            error "bandgap cells: core resistors differ in width, R1 $width um and $name $own_width um"
        }
        # a short unit counts among the units and its value comes off first
        set whole $count
        if {[dict exists $resistors $name short]} {
            set short [bandgap::cells::value $sizes resistors $name short]
            if {$count < 2} {
                error "bandgap cells: $name has a short unit among $count units, so it has no whole unit to set its unit value"
            }
            dict set shorts $name $short
            set value [expr {$value - [res_array::unit_ohms $width $short]}]
            incr whole -1
        }
        set own_unit [expr {double($value) / $whole}]
        if {abs($own_unit - $unit) > $unit_tolerance * $unit} {
            error [format "bandgap cells: core resistors differ in unit value, R1 %.6g Ohm and %s %.6g Ohm (%s Ohm over %d whole units)" \
                $unit $name $own_unit $value $whole]
        }
        dict set units $name $count
    }
    return [list $units $width $unit $shorts]
}

# Unit numbers as a short list, runs written as ranges
proc bandgap::cells::ranges {numbers} {
    set items {}
    set start [lindex $numbers 0]
    set last $start
    foreach number [concat [lrange $numbers 1 end] {{}}] {
        if {$number ne "" && $number == $last + 1} {
            set last $number
            continue
        }
        lappend items [expr {$start == $last ? $start : "$start-$last"}]
        set start $number
        set last $number
    }
    return $items
}

# The row of the core array, one name for each unit from the left. R1's units
# are spread evenly through R2's, and each degeneration resistor has half its
# units on either side of them, the first in dictionary order innermost. The
# row reads the same backwards, so every resistor is centred on its middle.
proc bandgap::cells::row {units} {
    set r1 [dict get $units R1]
    set r2 [dict get $units R2]
    if {$r1 % 2 && $r2 % 2} {
        error "bandgap cells: R1 has $r1 units and R2 $r2, both odd, so they cannot both sit on the middle of the row"
    }
    set outer {}
    dict for {name count} $units {
        if {$name in {R1 R2}} {
            continue
        }
        if {$count % 2} {
            error "bandgap cells: $name has $count units, an odd count, so it cannot sit on both sides of R1 and R2"
        }
        set outer [concat [lrepeat [expr {$count / 2}] $name] $outer]
    }

    # left half of R1 and R2, with R1 at even steps
    set half [expr {($r1 + $r2) / 2}]
    set spread [expr {$r1 / 2}]
    set inner [lrepeat $half R2]
    for {set i 0} {$i < $spread} {incr i} {
        lset inner [expr {int(floor(($i + 0.5) * $half / $spread + 0.5)) - 1}] R1
    }
    set middle {}
    if {$r1 % 2} {
        set middle R1
    } elseif {$r2 % 2} {
        set middle R2
    }
    set left [concat $outer $inner]
    return [concat $left $middle [lreverse $left]]
}

# The core array's parameters from its units, width and unit value. A
# resistor's short unit is its unit nearest the middle of the row.
proc bandgap::cells::array {units width unit {shorts {}}} {
    variable dummies
    set row [bandgap::cells::row $units]
    set names [concat R1 R2 [lsort -dictionary [dict keys [dict remove $units R1 R2]]]]
    set list {}
    set lengths {}
    set middle [expr {([llength $row] - 1) / 2.0}]
    foreach name $names {
        set numbers {}
        foreach index [lsearch -all -exact $row $name] {
            lappend numbers [expr {$index + 1}]
        }
        lappend list $name series [bandgap::cells::ranges $numbers]
        if {[dict exists $shorts $name]} {
            set nearest [lindex $numbers 0]
            foreach number $numbers {
                if {abs($number - 1 - $middle) < abs($nearest - 1 - $middle)} {
                    set nearest $number
                }
            }
            dict set lengths $nearest [dict get $shorts $name]
        }
    }
    set params [list width $width length [res_array::unit_length $width $unit] \
        units [llength $row] dummies $dummies resistors $list matched $names]
    if {[dict size $lengths]} {
        dict set params lengths $lengths
    }
    return $params
}

proc bandgap::cells::resistor_array {sizes} {
    lassign [bandgap::cells::core $sizes] units width unit shorts
    return [list res_array [bandgap::cells::array $units $width $unit $shorts]]
}

# RF in the fewest series units that the longest unit allows
proc bandgap::cells::rf_array {sizes} {
    variable rf_width
    variable longest_unit
    variable rf_tolerance
    set value [bandgap::cells::value $sizes resistors RF value]
    set units [expr {int(ceil($value / [res_array::unit_ohms $rf_width $longest_unit] - 1e-9))}]
    set length [res_array::unit_length $rf_width [expr {$value / $units}]]
    set drawn [expr {$units * [res_array::unit_ohms $rf_width $length]}]
    if {abs($drawn - $value) > $rf_tolerance * $value} {
        error [format "bandgap cells: RF of %s Ohm is %.6g Ohm in %d units of %s um, more than %.1f %% off" \
            $value $drawn $units $length [expr {100 * $rf_tolerance}]]
    }
    return [list res_array [list width $rf_width length $length units $units \
        resistors [list RF series 1-$units] matched {}]]
}

# capacitors

proc bandgap::cells::mim_farads {side} {
    variable mim_density
    variable mim_edge
    return [expr {$mim_density * ($side + $mim_edge) ** 2}]
}

# Square units in a near-square array: the fewest units of at most the
# largest side, rounded up to fill rows x columns with columns equal to rows
# or one more
proc bandgap::cells::capacitor {sizes name} {
    variable largest_mim
    variable mim_density
    variable mim_edge
    variable mim_tolerance
    if {![dict exists $sizes capacitors $name]} {
        error "bandgap cells: capacitors has no $name"
    }
    set value [dict get $sizes capacitors $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "bandgap cells: capacitor $name must be a number of farads above 0, not '$value'"
    }
    set fewest [expr {int(ceil($value / [bandgap::cells::mim_farads $largest_mim] - 1e-9))}]
    set columns [expr {int(ceil(sqrt($fewest) - 1e-9))}]
    set rows [expr {int(ceil(double($fewest) / $columns - 1e-9))}]
    set count [expr {$rows * $columns}]
    set side [pohaku::snap [expr {sqrt($value / $count / $mim_density) - $mim_edge}]]
    set drawn [expr {$count * [bandgap::cells::mim_farads $side]}]
    if {abs($drawn - $value) > $mim_tolerance * $value} {
        error [format "bandgap cells: capacitor %s of %s F is %.6g F in %d units of %s um, more than %.1f %% off" \
            $name $value $drawn $count $side [expr {100 * $mim_tolerance}]]
    }
    return [list mim_cap [list w $side l $side rows $rows columns $columns]]
}

# every set

# The bandgap's cells as {cell generator parameters} triples, with the
# parameters that differ from the generator's defaults
proc bandgap::cells::sets {{path ""}} {
    variable here
    variable mirrors
    if {$path eq ""} {
        set path [file join $here sizes.tcl]
    }
    set sizes [bandgap::cells::sizes $path]
    set derived [list \
        res_array_bandgap [bandgap::cells::resistor_array $sizes] \
        res_array_rf [bandgap::cells::rf_array $sizes] \
        mim_cap_cc [bandgap::cells::capacitor $sizes CC] \
        mim_cap_cf [bandgap::cells::capacitor $sizes CF]]
    foreach cell [dict keys $mirrors] {
        lappend derived $cell [bandgap::cells::mirror $sizes $cell]
    }

    set sets {}
    foreach {cell set} $derived {
        lassign $set generator params
        set defaults [${generator}::defaults]
        dict for {key value} $params {
            if {[dict exists $defaults $key] && [dict get $defaults $key] eq $value} {
                dict unset params $key
            }
        }
        lappend sets $cell $generator $params
    }
    return $sets
}
