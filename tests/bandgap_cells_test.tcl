# The bandgap's cells as built, against blocks/bandgap/sizes.tcl and support.tcl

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
set support_file blocks/bandgap/support.tcl
set topology_file blocks/bandgap/topology.tcl
set cells_folder [file join $root build cells]

# D1, D2, ... of each mirror cell
set mirrors {
    mirror_pair_pmos5 {M1 M2 M3 M8 M9}
    mirror_pair_input {M5 M6}
    mirror_pair_load  {M10 M11}
    mirror_pair_m7    {M7}
}
set capacitors {mim_cap_cf CF mim_cap_cc CC}

# each device's cell, ports and letter, from the files as they stand
set placed [bandgap::cells::placement]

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

# A device's fingers, total W and gate length, as device index of the cell.
# A stacked finger is a chain of kit devices whose lengths add up.
proc device_problems {sizes cell name index} {
    set text [netlist_of $cell]
    set problems {}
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
    return $problems
}

proc mirror_problems {sizes cell names} {
    set problems {}
    set index 0
    foreach name $names {
        incr index
        lappend problems {*}[device_problems $sizes $cell $name $index]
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

# Each resistor's value from its units' w and l by the kit's model, against
# a dict of name to the value wanted
proc resistor_problems {cell wants} {
    set rows {}
    foreach {line instance top bottom whole fraction l} [regexp -all -inline -line \
            {^X(\S+) (\S+) (\S+) SUB sky130_fd_pr__res_xhigh_po_(\d+)p(\d+) l=(\S+)$} [netlist_of $cell]] {
        lappend rows [list $instance $top $bottom $whole.$fraction $l]
    }
    set problems {}
    dict for {name want} $wants {
        if {[catch {chain $rows $name} units]} {
            lappend problems "$cell: $units"
            continue
        }
        set ohms 0.0
        foreach unit $units {
            set ohms [expr {$ohms + [res_array::unit_ohms {*}$unit]}]
        }
        if {abs($ohms - $want) > 0.002 * $want} {
            lappend problems [format "%s: %s is %.6g Ohm in %d units, not %s Ohm" $cell $name $ohms [llength $units] $want]
        }
    }
    return $problems
}

proc capacitor_problems {cell name want} {
    set farads 0.0
    foreach {line w l} [regexp -all -inline -line \
            {^XC\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} [netlist_of $cell]] {
        set farads [expr {$farads + 2e-15 * ($w + 0.15) * ($l + 0.15)}]
    }
    if {abs($farads - $want) > 0.005 * $want} {
        return [list [format "%s: %s is %.6g F, not %s F" $cell $name $farads $want]]
    }
    return {}
}

# Every problem of the built cells against a sizes file and a support file.
# Support devices are found in the cells that the placement of the files as
# they stand gives them.
proc problems {path {support_path ""}} {
    if {$support_path eq ""} {
        set support_path $::support_file
    }
    set sizes [bandgap::cells::sizes $path]
    set problems {}
    dict for {cell names} $::mirrors {
        lappend problems {*}[mirror_problems $sizes $cell $names]
    }
    set core {}
    dict for {name resistor} [dict get $sizes resistors] {
        if {[dict exists $resistor units]} {
            dict set core $name [dict get $resistor value]
        }
    }
    lappend problems {*}[resistor_problems res_array_bandgap $core]
    lappend problems {*}[resistor_problems res_array_rf [list RF [dict get $sizes resistors RF value]]]
    dict for {cell name} $::capacitors {
        lappend problems {*}[capacitor_problems $cell $name [dict get $sizes capacitors $name]]
    }

    set support [bandgap::cells::sizes $support_path]
    foreach name [dict keys [dict get $support devices]] {
        if {![dict exists $::placed $name]} {
            lappend problems "$name of the support has no place"
            continue
        }
        set place [dict get $::placed $name]
        set index [expr {[lsearch [mirror_pair::letters 6] [dict get $place letter]] + 1}]
        lappend problems {*}[device_problems $support [dict get $place cell] $name $index]
    }
    dict for {name resistor} [dict get $support resistors] {
        dict with resistor {
            set want [expr {$units * [res_array::unit_ohms $width $length]}]
        }
        lappend problems {*}[resistor_problems [dict get $::placed $name cell] [list $name $want]]
    }
    dict for {name capacitor} [dict get $support capacitors] {
        dict with capacitor {
            set want [expr {$count * 2e-15 * ($w + 0.15) * ($l + 0.15)}]
        }
        lappend problems {*}[capacitor_problems [dict get $::placed $name cell] $name $want]
    }
    return $problems
}

# A placement, read as a list of name and place, against the devices of
# topology.tcl and the ports of the built cells
proc placement_problems {placement devices} {
    set problems {}
    set seen {}
    foreach {name place} $placement {
        if {$name in $seen} {
            lappend problems "$name is placed twice"
            continue
        }
        lappend seen $name
        if {![dict exists $devices $name]} {
            lappend problems "$name is no device of the topology"
            continue
        }
        set cell [dict get $place cell]
        if {[catch {netlist_of $cell} text] || ![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
            lappend problems "$name: cell $cell has no built netlist with its ports"
            continue
        }
        set terminals [dict keys [lindex [dict get $devices $name] 1]]
        if {[lsort [dict keys [dict get $place ports]]] ne [lsort $terminals]} {
            lappend problems "$name: ports of [join [dict keys [dict get $place ports]]], not of [join $terminals]"
        }
        dict for {terminal port} [dict get $place ports] {
            if {$port ni $ports} {
                lappend problems "$name: $cell has no port $port for $terminal"
            }
        }
        if {[dict exists $place letter]} {
            set index [expr {[lsearch [mirror_pair::letters 6] [dict get $place letter]] + 1}]
            if {$index < 1 || [dict get $place ports d] ne "D$index"} {
                lappend problems "$name: letter [dict get $place letter] is not drain [dict get $place ports d]"
            }
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {
            lappend problems "$name is not placed"
        }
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
expect_true sets/cells {[lsort $names] eq [lsort {
    res_array_bandgap res_array_rf mim_cap_cc mim_cap_cf
    mirror_pair_pmos5 mirror_pair_input mirror_pair_load mirror_pair_m7
    mirror_pair_sf mirror_pair_mr mirror_pair_mt mirror_pair_msu mirror_pair_mxd mirror_pair_sx
    mirror_pair_mpt1 mirror_pair_mpa1 mirror_pair_mna1 mirror_pair_mnb1 mirror_pair_mhd mirror_pair_mha
    mirror_pair_mhl1 mirror_pair_mhp mirror_pair_mhn mirror_pair_md mirror_pair_mr1 mirror_pair_mbp1
    mirror_pair_mbn1 mirror_pair_mbp2
    res_array_rt res_array_rp res_array_rsu res_array_rxd res_array_rh mim_cap_cd}]} $names

# M7 alone, in two units of half its fingers
set params [derived $sizes_file mirror_pair_m7]
expect_true m7/set {[dict get $params devices] == 1 && [dict get $params pattern] eq "AA"
    && [dict get $params fingers] * 2 == [dict get $original devices M7 fingers]
    && [dict get $params w] == [dict get $original devices M7 finger_w]} $params
set sizes $original
dict set sizes devices M7 fingers 15
dict set sizes devices M7 w [expr {15 * [dict get $sizes devices M7 finger_w]}]
expect_error m7/odd_fingers "bandgap cells: M7 has 15 fingers, an odd count*" {bandgap::cells::sets [write_sizes m7_odd $sizes]}

# support files

set support_original [bandgap::cells::sizes $support_file]

proc write_support {case support {text ""}} {
    set path [file join $::scratch $case.tcl]
    set channel [open $path w]
    if {$text eq ""} {
        puts $channel "# $case, written by tests/bandgap_cells_test.tcl from $::support_file\n"
        foreach {section value} $support {
            puts $channel [list $section $value]
        }
    } else {
        puts -nonewline $channel $text
    }
    close $channel
    return $path
}

# The support original with keys of one part changed, or one dropped when
# its value is empty
proc changed_support {case section part args} {
    set support $::support_original
    foreach {key value} $args {
        if {$value eq ""} {
            dict unset support $section $part $key
        } else {
            dict set support $section $part $key $value
        }
    }
    return [write_support $case $support]
}

proc support_derived {path cell} {
    foreach {name generator params} [bandgap::cells::sets $::sizes_file $path] {
        if {$name eq $cell} {
            return [dict merge [${generator}::defaults] $params]
        }
    }
    error "no set $cell"
}

# a support copy with one value changed fails the comparison, also where the
# device shares its cell, and a value just past a tolerance fails in both
# directions
set rt [dict get $support_original resistors RT]
set rt_unit [res_array::unit_ohms [dict get $rt width] [dict get $rt length]]
set cd [dict get $support_original capacitors CD]
foreach {case section part changes} [list \
    w          devices MHN [list w 0.5 finger_w 0.5] \
    shared_l   devices MBN2 [list l 0.55 unit 0.55] \
    stack_l    devices MD [list l 57 unit 19] \
    fingers    devices MNA1 [list fingers 6 w 12] \
    kind       devices MHP [list kind nfet_01v8] \
    units      resistors RP [list units 8] \
    rt_above   resistors RT [list length [res_array::unit_length [dict get $rt width] [expr {$rt_unit * 1.0025}]]] \
    rt_below   resistors RT [list length [res_array::unit_length [dict get $rt width] [expr {$rt_unit * 0.9975}]]] \
    cd_above   capacitors CD [list w [expr {1.006 * ([dict get $cd w] + 0.15) - 0.15}]] \
    cd_below   capacitors CD [list w [expr {0.994 * ([dict get $cd w] + 0.15) - 0.15}]] \
] {
    set found [problems $sizes_file [changed_support support_$case $section $part {*}$changes]]
    expect_true support_changed/$case {[llength $found] > 0 && [string match "*$part*" $found]} "found '$found'"
}
foreach {case section part changes} [list \
    rt_near_above resistors RT [list length [res_array::unit_length [dict get $rt width] [expr {$rt_unit * 1.0015}]]] \
    rt_near_below resistors RT [list length [res_array::unit_length [dict get $rt width] [expr {$rt_unit * 0.9985}]]] \
    cd_near_above capacitors CD [list w [expr {1.004 * ([dict get $cd w] + 0.15) - 0.15}]] \
    cd_near_below capacitors CD [list w [expr {0.996 * ([dict get $cd w] + 0.15) - 0.15}]] \
] {
    set found [problems $sizes_file [changed_support support_$case $section $part {*}$changes]]
    expect_true support_changed/${case}_accepted {[llength $found] == 0} "found '$found'"
}

# support sets: one cell per size, named after its first device
set cells_of {}
foreach {name place} $placed {
    dict lappend cells_of [dict get $place cell] $name
}
expect_true support/shared {[dict get $cells_of mirror_pair_mpa1] eq {MPA1 MPB1 MPA2 MPB2}
    && [dict get $cells_of mirror_pair_mr1] eq {MR1 MR2 MR3 MBN2}
    && [dict get $cells_of mirror_pair_mpt1] eq {MPT1 MPT2 MHS}} $cells_of
set path [changed_support split_later devices MPB2 w 4.005 finger_w 4.005]
set cells [lmap {cell generator params} [bandgap::cells::sets $sizes_file $path] {set cell}]
expect_true support/split_later {"mirror_pair_mpb2" in $cells && "mirror_pair_mpa1" in $cells} $cells
set path [changed_support split_first devices MPA1 w 4.005 finger_w 4.005]
set cells [lmap {cell generator params} [bandgap::cells::sets $sizes_file $path] {set cell}]
expect_true support/split_first {"mirror_pair_mpb1" in $cells && [dict get [support_derived $path mirror_pair_mpa1] w] == 4.005} $cells
set path [changed_support written_apart devices MPB1 w 4.0 finger_w 4.00 l 4.0 unit 4.0]
expect_true support/written_apart {[dict get [bandgap::cells::placement $sizes_file $path] MPB1 cell] eq "mirror_pair_mpa1"}
set params [support_derived $support_file mirror_pair_mna1]
expect_true support/odd_fingers {[dict get $params fingers] == 5 && [dict get $params pattern] eq "A"} $params
set params [support_derived $support_file mirror_pair_md]
expect_true support/stack {[dict get $params stack] == 3 && [dict get $params l] == 20} $params
set params [support_derived $support_file res_array_rt]
expect_true support/rt {[dict get $params units] == 5 && [dict get $params resistors] eq {RT series 1-5}} $params
set params [support_derived $support_file mim_cap_cd]
expect_true support/cd_split {[dict get $params w] <= 30 && [dict get $params rows] * [dict get $params columns] == 2} $params

# refusals of a support file
expect_error support_refuse/missing_file "bandgap cells: *none.tcl cannot be read" \
    {bandgap::cells::sets $sizes_file [file join $scratch none.tcl]}
set path [write_support support_garbled {} "# garbled\ndevices \{MD \{kind pfet_01v8\}\n"]
expect_error support_refuse/garbled "bandgap cells: *support_garbled.tcl is not a Tcl dict after its comment lines" \
    {bandgap::cells::sets $sizes_file $path}
set path [write_support support_no_capacitors [dict remove $support_original capacitors]]
expect_error support_refuse/no_capacitors "bandgap cells: *has no section 'capacitors'" {bandgap::cells::sets $sizes_file $path}
foreach {case section part key} {
    no_stack    devices MD stack
    no_finger_w devices MHN finger_w
    no_length   resistors RT length
    no_width    resistors RXD width
    no_count    capacitors CD count
    no_w        capacitors CD w
} {
    set path [changed_support support_$case $section $part $key ""]
    expect_error support_refuse/$case "bandgap cells: $part of $section has no '$key'" {bandgap::cells::sets $sizes_file $path}
}
foreach {case section part key value pattern} {
    count_zero    capacitors CD count 0   "*count of CD must be a whole number above 0, not '0'"
    units_real    resistors RH units 1.5  "*units of RH must be a whole number above 0, not '1.5'"
    length_um     resistors RP length 184um "*length of RP must be a number above 0, not '184um'"
    kind_garbled  devices MT kind {n fet} "*kind of MT must be a name, not 'n fet'"
    w_garbled     capacitors CD w 34.5u   "*w of CD must be a number above 0, not '34.5u'"
} {
    set path [changed_support support_$case $section $part $key $value]
    expect_error support_refuse/$case $pattern {bandgap::cells::sets $sizes_file $path}
}
set path [changed_support support_w_not_fingers devices MNB1 w 12.5]
expect_error support_refuse/w_not_fingers "bandgap cells: w 12.5 of MNB1 is not fingers x finger_w*" {bandgap::cells::sets $sizes_file $path}
set path [changed_support support_l_not_stack devices MD l 50]
expect_error support_refuse/l_not_stack "bandgap cells: l 50 of MD is not stack x unit*" {bandgap::cells::sets $sizes_file $path}

# support sizes at and just past the generators' ranges
foreach {case part changes cell outcome} {
    fingers_8     MNB1 {fingers 8 w 16}              mirror_pair_mnb1 {}
    fingers_9     MNB1 {fingers 9 w 18}              mirror_pair_mnb1 "mirror_pair: parameter 'fingers' = 9 is outside 1 to 8"
    stack_4       MD   {l 80 stack 4}                mirror_pair_md   {}
    stack_5       MD   {l 100 stack 5}               mirror_pair_md   "mirror_pair: parameter 'stack' = 5 is outside 1 to 4"
    unit_20       MD   {l 60 unit 20}                mirror_pair_md   {}
    unit_past     MD   {l 60.015 unit 20.005}        mirror_pair_md   "mirror_pair: parameter 'l' = 20.005 is outside 0.15 to 20.0"
    w_narrowest   MHN  {w 0.42 finger_w 0.42}        mirror_pair_mhn  {}
    w_narrow      MHN  {w 0.415 finger_w 0.415}      mirror_pair_mhn  "mirror_pair: parameter 'w' = 0.415 is outside 0.42 to 25.0"
} {
    set path [changed_support range_$case devices $part {*}$changes]
    set params [support_derived $path $cell]
    if {$outcome eq ""} {
        set code [catch {mirror_pair::check $params} message]
        expect_true support_range/$case {$code == 0} $message
    } else {
        expect_error support_range/$case $outcome {mirror_pair::check $params}
    }
}
foreach {case length outcome} {length_200 200 {} length_past 200.005 "res_array: parameter 'length' = 200.005 is outside 1.0 to 200.0"} {
    set params [support_derived [changed_support range_$case resistors RT length $length] res_array_rt]
    if {$outcome eq ""} {
        set code [catch {res_array::check $params} message]
        expect_true support_range/$case {$code == 0} $message
    } else {
        expect_error support_range/$case $outcome {res_array::check $params}
    }
}

# placement

proc write_topology {case devices {text ""}} {
    set path [file join $::scratch $case.tcl]
    set channel [open $path w]
    if {$text eq ""} {
        puts $channel "# $case, written by tests/bandgap_cells_test.tcl from $::topology_file\n"
        puts $channel [list ports [dict get $::topology ports]]
        puts $channel [list devices $devices]
    } else {
        puts -nonewline $channel $text
    }
    close $channel
    return $path
}

set topology [bandgap::cells::read_dict $topology_file]
set devices [dict get $topology devices]
set found [placement_problems $placed $devices]
expect_true placement/every_device {[llength $found] == 0 && [llength $placed] == 2 * [dict size $devices]} [join $found "; "]
set found [placement_problems [dict remove $placed M7] $devices]
expect_true placement/missing {$found eq [list "M7 is not placed"]} $found
set found [placement_problems [concat $placed [list MHQ [dict get $placed MHQ]]] $devices]
expect_true placement/twice {$found eq [list "MHQ is placed twice"]} $found
set found [placement_problems [concat $placed [list M99 [dict get $placed M7]]] $devices]
expect_true placement/unknown {$found eq [list "M99 is no device of the topology"]} $found
set copy $placed
dict set copy M1 ports d D9
set found [placement_problems $copy $devices]
expect_true placement/no_port {[string match "*mirror_pair_pmos5 has no port D9 for d*" $found]} $found
set copy $placed
dict set copy M2 letter A
set found [placement_problems $copy $devices]
expect_true placement/wrong_letter {[string match "*M2: letter A is not drain D2*" $found]} $found
set copy $placed
dict set copy RT ports {p RTA m RTB}
set found [placement_problems $copy $devices]
expect_true placement/terminals {[string match "*RT: ports of p m, not of p m b*" $found]} $found
set copy $placed
dict set copy CD cell mim_cap_none
set found [placement_problems $copy $devices]
expect_true placement/no_cell {[string match "*cell mim_cap_none has no built netlist*" $found]} $found

# the core's mirrors and the PNPs where the layout expects them
set wrong {}
dict for {cell names} $mirrors {
    set index 0
    foreach name $names {
        incr index
        if {[dict get $placed $name cell] ne $cell || [dict get $placed $name ports d] ne "D$index"} {
            lappend wrong $name
        }
    }
}
expect_true placement/core_mirrors {[llength $wrong] == 0} $wrong
expect_true placement/pnps {[dict get $placed Q1] eq {cell pnp_array ports {c C b B e E1}}
    && [dict get $placed Q8 ports e] eq "E8" && [dict get $placed Q3 ports e] eq "E3"}
expect_true placement/input_gates {[dict get $placed M5 ports g] eq "G1" && [dict get $placed M6 ports g] eq "G2"
    && [dict get $placed M6 ports s] eq "S"}

# refusals of a topology file
set path [write_topology topology_twice [concat $devices [list MHQ [dict get $devices MHQ]]]]
expect_error placement_refuse/twice "bandgap cells: *topology_twice.tcl names MHQ twice" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_missing [dict remove $devices RXD]]
expect_error placement_refuse/missing "bandgap cells: RXD has a cell, but *topology_missing.tcl does not name it" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_unknown [concat $devices {M99 {mos {d x g x s VSS b VSS}}}]]
expect_error placement_refuse/unknown "bandgap cells: M99 of *topology_unknown.tcl has no cell" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_type [dict replace $devices CD {res {p dly m VSS b VSS}}]]
expect_error placement_refuse/type "bandgap cells: CD of * is a res, but its cell mim_cap_cd is a mim_cap" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_terminals [dict replace $devices M7 {mos {d g g x s s7}}]]
expect_error placement_refuse/terminals "bandgap cells: M7 of * has terminals 'd g g x s s7', but its cell gives d, g, s, b" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_option [dict replace $devices Q3 {pnp {c VSS b VSS e e3} double}]]
expect_error placement_refuse/pnp_option "bandgap cells: PNP Q3 must be 'single' or 'ratio', not 'double'" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_garbled {} "# garbled\ndevices \{M1 \{mos\}\n"]
expect_error placement_refuse/garbled "bandgap cells: *topology_garbled.tcl is not a Tcl dict after its comment lines" \
    {bandgap::cells::placement $sizes_file $support_file $path}
set path [write_topology topology_no_devices {} "ports {VDD VSS}\n"]
expect_error placement_refuse/no_devices "bandgap cells: *topology_no_devices.tcl has no section 'devices'" \
    {bandgap::cells::placement $sizes_file $support_file $path}
expect_error placement_refuse/missing_file "bandgap cells: *none.tcl cannot be read" \
    {bandgap::cells::placement $sizes_file $support_file [file join $scratch none.tcl]}

# pnp_array draws one unit against eight
foreach {case key value pattern} {
    ratio_4 ratio 4 "bandgap cells: Q8 needs 4 PNP units, but pnp_array draws 8 on E8"
    units_2 units 2 "bandgap cells: Q1 needs 2 PNP units, but pnp_array draws 1 on E1"
    ratio_garbled ratio eight "bandgap cells: ratio of pnp must be a whole number above 0, not 'eight'"
} {
    set sizes $original
    dict set sizes pnp $key $value
    set path [write_sizes pnp_$case $sizes]
    expect_error placement_refuse/pnp_$case $pattern {bandgap::cells::placement $path}
}

harness::finish
