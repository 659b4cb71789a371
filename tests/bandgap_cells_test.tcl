# The bandgap's cells as built, against blocks/bandgap/sizes.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source blocks/bandgap/cells.tcl
source lib/mirror_pair.tcl
source lib/mim_cap.tcl
set scratch [file join $root build tests bandgap_cells]
file delete -force $scratch
file mkdir $scratch
set sizes_file blocks/bandgap/sizes.tcl
set cells_folder [file join $root build cells]

# D1, D2, ... of each mirror cell
set mirrors {
    mirror_pair_pmos5 {M1 M2 M3 M8 M9}
    mirror_pair_input {M5 M6}
    mirror_pair_load  {M10 M11}
}
set capacitors {mim_cap_cf CF mim_cap_cc CC}

proc netlist_of {cell} {
    set path [file join $::cells_folder $cell.spice]
    if {[catch {open $path} channel]} {
        error "$cell: no built netlist $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# comparison of the built netlists

# Each device's fingers, total W and gate length. A stacked finger is a
# chain of kit devices whose lengths add up.
proc mirror_problems {sizes cell names} {
    set text [netlist_of $cell]
    set problems {}
    set index 0
    foreach name $names {
        incr index
        set fingers {}
        foreach {line finger w l} [regexp -all -inline -line \
                "^XM${index}_(\\d+)(?:_\\d+)? \\S+ \\S+ \\S+ B sky130_fd_pr__[dict get $sizes devices $name kind] w=(\\S+) l=(\\S+)\$" $text] {
            if {[dict exists $fingers $finger]} {
                lassign [dict get $fingers $finger] w_seen l_seen
                dict set fingers $finger [list $w_seen [expr {$l_seen + $l}]]
            } else {
                dict set fingers $finger [list $w $l]
            }
        }
        set total 0.0
        foreach {finger sizes_of} $fingers {
            lassign $sizes_of w l
            set total [expr {$total + $w}]
            if {abs($l - [dict get $sizes devices $name l]) > 1e-6} {
                lappend problems "$cell: $name has a finger of l $l, not [dict get $sizes devices $name l]"
            }
        }
        if {[dict size $fingers] != [dict get $sizes devices $name fingers]} {
            lappend problems "$cell: $name has [dict size $fingers] fingers, not [dict get $sizes devices $name fingers]"
        }
        if {abs($total - [dict get $sizes devices $name w]) > 1e-3} {
            lappend problems "$cell: $name has W $total, not [dict get $sizes devices $name w]"
        }
    }
    return $problems
}

# Units of one resistor in chain order from NAMEA to NAMEB, as {w l} rows
proc chain {rows name} {
    set net ${name}A
    set used {}
    set units {}
    while {$net ne "${name}B"} {
        set next {}
        foreach row $rows {
            lassign $row instance top bottom w l
            if {$instance in $used || ![regexp "^${name}_\\d+\$" $instance]} {
                continue
            }
            if {$top eq $net} {
                set next [list $instance $bottom $w $l]
                break
            } elseif {$bottom eq $net} {
                set next [list $instance $top $w $l]
                break
            }
        }
        if {![llength $next]} {
            error "the chain of $name stops at $net"
        }
        lassign $next instance net w l
        lappend used $instance
        lappend units [list $w $l]
    }
    foreach row $rows {
        if {[regexp "^${name}_\\d+\$" [lindex $row 0]] && [lindex $row 0] ni $used} {
            error "unit [lindex $row 0] of $name is not in its chain"
        }
    }
    return $units
}

# Each resistor's value from its units' w and l by the kit's model
proc resistor_problems {sizes cell names} {
    set rows {}
    foreach {line instance top bottom whole fraction l} [regexp -all -inline -line \
            {^X(\S+) (\S+) (\S+) SUB sky130_fd_pr__res_xhigh_po_(\d+)p(\d+) l=(\S+)$} [netlist_of $cell]] {
        lappend rows [list $instance $top $bottom $whole.$fraction $l]
    }
    set problems {}
    foreach name $names {
        if {[catch {chain $rows $name} units]} {
            lappend problems "$cell: $units"
            continue
        }
        set ohms 0.0
        foreach unit $units {
            set ohms [expr {$ohms + [res_array::unit_ohms {*}$unit]}]
        }
        set want [dict get $sizes resistors $name value]
        if {abs($ohms - $want) > 0.002 * $want} {
            lappend problems [format "%s: %s is %.6g Ohm in %d units, not %s Ohm" $cell $name $ohms [llength $units] $want]
        }
    }
    return $problems
}

proc capacitor_problems {sizes cell name} {
    set farads 0.0
    foreach {line w l} [regexp -all -inline -line \
            {^XC\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} [netlist_of $cell]] {
        set farads [expr {$farads + 2e-15 * ($w + 0.15) * ($l + 0.15)}]
    }
    set want [dict get $sizes capacitors $name]
    if {abs($farads - $want) > 0.005 * $want} {
        return [list [format "%s: %s is %.6g F, not %s F" $cell $name $farads $want]]
    }
    return {}
}

# Every problem of the built cells against a sizes file
proc problems {path} {
    set sizes [bandgap::cells::sizes $path]
    set problems {}
    dict for {cell names} $::mirrors {
        lappend problems {*}[mirror_problems $sizes $cell $names]
    }
    set core {}
    dict for {name resistor} [dict get $sizes resistors] {
        if {[dict exists $resistor units]} {
            lappend core $name
        }
    }
    lappend problems {*}[resistor_problems $sizes res_array_bandgap $core]
    lappend problems {*}[resistor_problems $sizes res_array_rf RF]
    dict for {cell name} $::capacitors {
        lappend problems {*}[capacitor_problems $sizes $cell $name]
    }
    return $problems
}

# sizes files

set original [bandgap::cells::sizes $sizes_file]

proc write_sizes {case sizes {text ""}} {
    set path [file join $::scratch $case.tcl]
    set channel [open $path w]
    if {$text eq ""} {
        puts $channel "# $case, written by tests/bandgap_cells_test.tcl from $::sizes_file\n"
        foreach {section value} $sizes {
            puts $channel [list $section $value]
        }
    } else {
        puts -nonewline $channel $text
    }
    close $channel
    return $path
}

# The original with one key of one part changed, or dropped when value is empty
proc changed {case section part key value} {
    set sizes $::original
    if {$value eq ""} {
        dict unset sizes $section $part $key
    } else {
        dict set sizes $section $part $key $value
    }
    return [write_sizes $case $sizes]
}

# A derived set with the generator's defaults filled in
proc derived {path cell} {
    foreach {name generator params} [bandgap::cells::sets $path] {
        if {$name eq $cell} {
            return [dict merge [${generator}::defaults] $params]
        }
    }
    error "no set $cell"
}

# the built cells follow the sizes
set found [problems $sizes_file]
expect_true built/follow_sizes {[llength $found] == 0} [join $found "; "]
foreach {cell generator overrides} [bandgap::cells::sets $sizes_file] {
    set params [dict merge [${generator}::defaults] $overrides]
    set code [catch {${generator}::check $params} message]
    expect_true built/$cell/generator_check {$code == 0} $message
}

# a copy with one value changed fails the comparison
foreach {case section part key factor} {
    device_w    devices M8 w 1.02
    input_l     devices M6 l 1.05
    core_value  resistors R2 value 1.01
    rf_value    resistors RF value 0.99
    capacitor   capacitors CF {} 1.01
} {
    if {$section eq "capacitors"} {
        set sizes $original
        dict set sizes capacitors $part [expr {[dict get $sizes capacitors $part] * $factor}]
        set path [write_sizes changed_$case $sizes]
    } else {
        set path [changed changed_$case $section $part $key [expr {[dict get $original $section $part $key] * $factor}]]
    }
    set found [problems $path]
    expect_true changed/$case {[llength $found] > 0 && [string match "*$part*" $found]} "found '$found'"
}
set sizes $original
set fingers [expr {[dict get $sizes devices M10 fingers] + 2}]
dict set sizes devices M10 fingers $fingers
dict set sizes devices M10 w [expr {$fingers * [dict get $sizes devices M10 finger_w]}]
expect_true changed/fingers {[string match "*M10 has * fingers, not $fingers*" [problems [write_sizes changed_fingers $sizes]]]}

# the comparison fails on a missing or garbled netlist
set cells_folder [file join $scratch cells_missing]
file mkdir $cells_folder
foreach path [glob -directory [file join $root build cells] *.spice] {
    if {[file tail $path] ne "mim_cap_cc.spice"} {
        file copy $path $cells_folder
    }
}
set code [catch {problems $sizes_file} message]
set cells_folder [file join $root build cells]
expect_true comparison/missing_netlist {$code == 1 && [string match "*no built netlist*" $message]} $message
set rows {{R_1 R_1 RA 0.35 2} {R_2 RB R_9 0.35 2}}
expect_error comparison/broken_chain "the chain of R stops at R_1" {chain $rows R}
set rows {{R_1 RB RA 0.35 2} {R_2 R_x R_y 0.35 2}}
expect_error comparison/stray_unit "unit R_2 of R is not in its chain" {chain $rows R}

# refusals of a sizes file
expect_error refuse/missing_file "bandgap cells: *none.tcl cannot be read" {bandgap::cells::sets [file join $scratch none.tcl]}
set path [write_sizes garbled {} "# garbled\ndevices \{M1 \{kind pfet_01v8\}\n"]
expect_error refuse/garbled "bandgap cells: *garbled.tcl is not a Tcl dict after its comment lines" {bandgap::cells::sets $path}
set path [write_sizes odd_words {} "# odd\ndevices \{\} resistors\n"]
expect_error refuse/odd_words "bandgap cells: *is not a Tcl dict after its comment lines" {bandgap::cells::sets $path}
foreach section {devices resistors capacitors} {
    set path [write_sizes no_$section [dict remove $original $section]]
    expect_error refuse/no_$section "bandgap cells: *has no section '$section'" {bandgap::cells::sets $path}
}
set path [write_sizes section_garbled [dict replace $original capacitors "CF \{1"]]
expect_error refuse/section_garbled "bandgap cells: section 'capacitors' of * is not a Tcl dict" {bandgap::cells::sets $path}

# missing parts and keys
foreach {case section part} {
    no_m9 devices M9  no_m6 devices M6  no_m11 devices M11
    no_r1 resistors R1  no_r2 resistors R2  no_rf resistors RF
} {
    set sizes $original
    dict unset sizes $section $part
    set path [write_sizes $case $sizes]
    expect_error refuse/$case "bandgap cells: *has no $part*" {bandgap::cells::sets $path}
}
foreach {case section part key} {
    no_finger_w devices M9 finger_w
    no_fingers  devices M1 fingers
    no_l        devices M10 l
    no_kind     devices M5 kind
    no_units    resistors R1 units
    no_width    resistors R2 width
    no_value    resistors RF value
} {
    set path [changed $case $section $part $key ""]
    expect_error refuse/$case "bandgap cells: $part of $section has no '$key'" {bandgap::cells::sets $path}
}
foreach {case section part key value pattern} {
    fingers_garbled devices M2 fingers twelve "*fingers of M2 must be a whole number above 0, not 'twelve'"
    fingers_real    devices M2 fingers 12.5   "*fingers of M2 must be a whole number above 0, not '12.5'"
    w_garbled       devices M3 finger_w 10um  "*finger_w of M3 must be a number above 0, not '10um'"
    l_zero          devices M3 l 0            "*l of M3 must be a number above 0, not '0'"
    units_zero      resistors R2 units 0      "*units of R2 must be a whole number above 0, not '0'"
    value_garbled   resistors RF value 150M   "*value of RF must be a number above 0, not '150M'"
} {
    set path [changed $case $section $part $key $value]
    expect_error refuse/$case $pattern {bandgap::cells::sets $path}
}
set sizes $original
dict set sizes capacitors [dict remove [dict get $sizes capacitors] CC]
set path [write_sizes no_cc $sizes]
expect_error refuse/no_cc "bandgap cells: capacitors has no CC" {bandgap::cells::sets $path}
set sizes $original
dict set sizes capacitors CF 25pF
set path [write_sizes cf_garbled $sizes]
expect_error refuse/cf_garbled "bandgap cells: capacitor CF must be a number of farads above 0, not '25pF'" {bandgap::cells::sets $path}

# odd finger counts, and W or l that disagree with the fingers and stack
foreach name {M1 M9 M5 M11} {
    set sizes $original
    set fingers [expr {[dict get $sizes devices $name fingers] + 1}]
    dict set sizes devices $name fingers $fingers
    dict set sizes devices $name w [expr {$fingers * [dict get $sizes devices $name finger_w]}]
    set path [write_sizes odd_$name $sizes]
    expect_error refuse/odd_fingers_$name "bandgap cells: $name has $fingers fingers, an odd count*" {bandgap::cells::sets $path}
}
set w [dict get $original devices M2 w]
set path [changed w_not_fingers devices M2 w [expr {$w * 1.001}]]
expect_error refuse/w_not_fingers "bandgap cells: w * of M2 is not fingers x finger_w*" {bandgap::cells::sets $path}
set path [changed w_rounded devices M2 w [expr {$w * 1.00005}]]
set code [catch {bandgap::cells::sets $path} message]
expect_true refuse/w_rounded_accepted {$code == 0} $message
set path [changed l_not_stack devices M10 stack 2]
expect_error refuse/l_not_stack "bandgap cells: l * of M10 is not stack x unit*" {bandgap::cells::sets $path}

# devices of one cell must agree, whichever differs and in both directions
foreach {case name key factor} {
    m9_wider     M9 finger_w 1.1
    m9_narrower  M9 finger_w 0.9
    m1_longer    M1 l 1.5
    m3_more      M3 fingers 2
    m6_narrower  M6 finger_w 0.9
    m5_wider     M5 finger_w 1.1
    m11_shorter  M11 l 0.5
    m10_more     M10 fingers 2
} {
    set sizes $original
    set value [expr {[dict get $sizes devices $name $key] * $factor}]
    if {$key eq "fingers"} {
        set value [expr {int($value)}]
    }
    dict set sizes devices $name $key $value
    if {$key eq "l"} {
        dict set sizes devices $name unit [expr {$value / [dict get $sizes devices $name stack]}]
    }
    dict set sizes devices $name w [expr {[dict get $sizes devices $name fingers] * [dict get $sizes devices $name finger_w]}]
    set path [write_sizes differ_$case $sizes]
    expect_error refuse/differ_$case "bandgap cells: * has $key * must share kind, finger width, length and finger count" \
        {bandgap::cells::sets $path}
}
set path [changed differ_kind devices M8 kind pfet_01v8_lvt]
expect_error refuse/differ_kind "bandgap cells: * has kind * must share*" {bandgap::cells::sets $path}

# core resistors: one width and one unit value, either way round
set width [dict get $original resistors R1 width]
foreach {case name value} [list rs_narrower RS7 2.85 rs_wider RS1 [expr {$width + 1}] r1_other R1 2.85] {
    set path [changed width_$case resistors $name width $value]
    expect_error refuse/width_$case "bandgap cells: core resistors differ in width, R1 * um and * um" {bandgap::cells::sets $path}
}
set unit [expr {double([dict get $original resistors R1 value]) / [dict get $original resistors R1 units]}]
set count [dict get $original resistors R2 units]
# R2's short unit, if it has one, comes off its value before the unit is compared
set part 0.0
if {[dict exists $original resistors R2 short]} {
    set part [res_array::unit_ohms $width [dict get $original resistors R2 short]]
    incr count -1
}
foreach {case factor} {above 1.00012 below 0.99988} {
    set path [changed unit_$case resistors R2 value [expr {$count * $unit * $factor + $part}]]
    expect_error refuse/unit_$case "bandgap cells: core resistors differ in unit value, R1 * Ohm and R2 * Ohm*" {bandgap::cells::sets $path}
}
foreach {case factor} {near_above 1.00008 near_below 0.99992} {
    set path [changed unit_$case resistors R2 value [expr {$count * $unit * $factor + $part}]]
    set code [catch {bandgap::cells::sets $path} message]
    expect_true refuse/unit_${case}_accepted {$code == 0} $message
}

# short units: R2's sits in the middle of the row at its own length, and
# R1, which sets the unit, and a resistor of one unit cannot have one
set sizes $original
dict set sizes resistors R2 [dict create value [expr {38 * $unit + [res_array::unit_ohms $width 7.23]}] width $width units 39 short 7.23]
set path [write_sizes short_r2 $sizes]
set params [derived $path res_array_bandgap]
expect_true short/middle {[dict exists $params lengths] && [dict get $params lengths] eq [list [expr {([dict get $params units] + 1) / 2}] 7.23]} $params
set r2_units [lindex [res_array::resistors [dict merge [res_array::defaults] $params]] 1 2]
expect_true short/in_r2 {[llength $r2_units] == 39 && [expr {([dict get $params units] + 1) / 2}] in $r2_units} $r2_units
dict set sizes resistors R1 short 7.23
expect_error short/on_r1 "bandgap cells: R1 has a short unit, but R1 sets the unit value" {bandgap::cells::sets [write_sizes short_r1 $sizes]}
set sizes $original
dict set sizes resistors RS7 [dict create value [res_array::unit_ohms $width 7.23] width $width units 1 short 7.23]
expect_error short/alone "bandgap cells: RS7 has a short unit among 1 units*" {bandgap::cells::sets [write_sizes short_alone $sizes]}
set sizes $original
dict set sizes resistors R2 short long
expect_error short/garbled "bandgap cells: short of R2 must be a number above 0, not 'long'" {bandgap::cells::sets [write_sizes short_garbled $sizes]}
set sizes $original
dict unset sizes resistors R2 short
dict set sizes resistors R2 value [expr {[dict get $sizes resistors R2 units] * $unit}]
expect_true short/none {![dict exists [derived [write_sizes short_none $sizes] res_array_bandgap] lengths]}

set path [changed rf_units resistors RF units 10]
expect_error refuse/rf_units "bandgap cells: RF has units, but its cell chooses them" {bandgap::cells::sets $path}

# units that cannot share the middle of the row
set sizes $original
foreach name {R1 R2} {
    set units [expr {[dict get $sizes resistors $name units] | 1}]
    dict set sizes resistors $name [dict create value [expr {$units * $unit}] width $width units $units]
}
set path [write_sizes odd_r1_r2 $sizes]
expect_error refuse/odd_r1_r2 "bandgap cells: R1 has * units and R2 *, both odd*" {bandgap::cells::sets $path}
set sizes $original
dict set sizes resistors RS7 units 3
dict set sizes resistors RS7 value [expr {3 * $unit}]
set path [write_sizes odd_rs $sizes]
expect_error refuse/odd_rs "bandgap cells: RS7 has 3 units, an odd count*" {bandgap::cells::sets $path}

# the core row

set row [bandgap::cells::row {R1 4 R2 38 RS1 4 RS10 8}]
expect_true row/mirrored {$row eq [lreverse $row]}
expect_true row/counts {[llength [lsearch -all $row R1]] == 4 && [llength [lsearch -all $row R2]] == 38
    && [llength [lsearch -all $row RS10]] == 8}
expect_true row/r1_spread {[lsearch -all $row R1] eq {10 21 32 43}} "R1 on [lsearch -all $row R1]"
expect_true row/rs_outside {[lsearch -all $row RS10] eq {0 1 2 3 50 51 52 53}
    && [lsearch -all $row RS1] eq {4 5 48 49}} $row
set row [bandgap::cells::row {R1 3 R2 38}]
expect_true row/odd_r1_middle {[lindex $row 20] eq "R1" && $row eq [lreverse $row]} $row
set row [bandgap::cells::row {R1 4 R2 37}]
expect_true row/odd_r2_middle {[lindex $row 20] eq "R2" && [llength [lsearch -all $row R1]] == 4} $row
set row [bandgap::cells::row {R1 1 R2 2}]
expect_true row/smallest {$row eq {R2 R1 R2}} $row
set row [bandgap::cells::row {R1 6 R2 6}]
expect_true row/equal_counts {$row eq {R1 R2 R1 R2 R1 R2 R2 R1 R2 R1 R2 R1}} $row

# the derived array shares one centroid and keeps two end dummies
set params [derived $sizes_file res_array_bandgap]
expect_true array/dummies {[dict get $params dummies] == 2}
expect_true array/matched {[lsort [dict get $params matched]] eq [lsort [dict keys [dict remove [dict get $original resistors] RF]]]}
set found {}
foreach row [res_array::resistors [dict merge [res_array::defaults] $params]] {
    lassign $row name mode numbers
    lappend found $name [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}
set middle [expr {([dict get $params units] + 1) / 2.0}]
expect_true array/one_centroid {[lsort -unique [lmap {name value} $found {expr {abs($value - $middle) < 1e-9}}]] eq 1} $found

# RF takes the fewest units that the longest unit allows
set longest [res_array::unit_ohms 0.35 200.0]
foreach {case value units} [list exact [expr {3 * $longest}] 3 above [expr {3 * $longest * 1.0001}] 4] {
    set params [derived [changed rf_$case resistors RF value $value] res_array_rf]
    expect_true rf/$case {[dict get $params units] == $units && [dict get $params length] <= 200.0} $params
}
# a short unit misses the value by more than half a grid step allows
set value [res_array::unit_ohms 0.35 2.0025]
expect_error rf/grid "bandgap cells: RF of * Ohm is * Ohm in 1 units of * um, more than 0.1 % off" \
    {derived [changed rf_grid resistors RF value $value] res_array_rf}
set value [res_array::unit_ohms 0.35 2.0]
expect_true rf/grid_exact {[dict get [derived [changed rf_grid_exact resistors RF value $value] res_array_rf] length] == 2.0}

# capacitors: fewest units of at most 30 um, filled to a near-square array
foreach {case factor rows columns side} {
    four_exact 4 2 2 30.0
    four_above 4.001 2 3 -
    nine 9 3 3 30.0
    thirteen 13 4 4 -
} {
    set sizes $original
    dict set sizes capacitors CC [expr {$factor * 2e-15 * 30.15 ** 2}]
    set params [derived [write_sizes cap_$case $sizes] mim_cap_cc]
    expect_true capacitor/$case {[dict get $params rows] == $rows && [dict get $params columns] == $columns
        && [dict get $params w] == [dict get $params l] && [dict get $params w] <= 30.0
        && ($side eq "-" || [dict get $params w] == $side)} $params
}
foreach {case side outcome} {grid_half 0.5025 refused grid_exact 0.5 accepted} {
    set sizes $original
    dict set sizes capacitors CF [expr {2e-15 * ($side + 0.15) ** 2}]
    set path [write_sizes cap_$case $sizes]
    if {$outcome eq "refused"} {
        expect_error capacitor/$case "bandgap cells: capacitor CF of * F is * F in 1 units of * um, more than 0.5 % off" \
            {derived $path mim_cap_cf}
    } else {
        expect_true capacitor/$case {[dict get [derived $path mim_cap_cf] w] == 0.5}
    }
}

# a set past a generator's range is refused by that generator's check
set sizes $original
foreach name {M1 M2 M3 M8 M9} {
    dict set sizes devices $name fingers 18
    dict set sizes devices $name w [expr {18 * [dict get $sizes devices $name finger_w]}]
}
set params [dict merge [mirror_pair::defaults] [derived [write_sizes fingers_18 $sizes] mirror_pair_pmos5]]
expect_error range/fingers_per_unit "mirror_pair: parameter 'fingers' = 9 is outside 1 to 8" {mirror_pair::check $params}
set params [dict merge [res_array::defaults] [derived [changed rf_long resistors RF value [expr {200.5 * $longest}]] res_array_rf]]
expect_error range/rf_units "res_array: parameter 'units' = 201 is outside 1 to 200" {res_array::check $params}

# only the parameters that differ from the defaults are given; lengths has
# no default
set same {}
foreach {cell generator params} [bandgap::cells::sets $sizes_file] {
    set defaults [${generator}::defaults]
    dict for {key value} $params {
        if {[dict exists $defaults $key] && [dict get $defaults $key] eq $value} {
            lappend same $cell $key
        }
    }
}
expect_true sets/differ_from_defaults {[llength $same] == 0} $same

# every derived cell, once
set names [lmap {cell generator params} [bandgap::cells::sets $sizes_file] {set cell}]
expect_true sets/cells {[lsort $names] eq
    {mim_cap_cc mim_cap_cf mirror_pair_input mirror_pair_load mirror_pair_pmos5 res_array_bandgap res_array_rf}} $names

harness::finish
