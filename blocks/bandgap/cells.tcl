# Parameter sets of the bandgap's primitive cells, derived from sizes.tcl and support.tcl

namespace eval bandgap::cells {
    variable here [file dirname [file normalize [info script]]]
    variable lib [file join [file dirname [file dirname $here]] lib]

    # devices of each mirror cell, A first
    variable mirrors {
        mirror_pair_pmos5 {devices {M1 M2 M3 M8 M9} pattern EACBDDBCAE gate shared source separate}
        mirror_pair_input {devices {M5 M6} pattern ABBA gate split source common}
        mirror_pair_load  {devices {M10 M11} pattern ABBA gate shared source separate}
        mirror_pair_m7    {devices {M7} pattern AA gate shared source common}
    }
    variable device_keys {kind l stack unit w fingers finger_w}

    # the schematic's PNPs and their emitters in pnp_array
    variable pnps {Q1 E1 Q8 E8 Q3 E3}
    variable pnp_cell pnp_array

    # generator of each device type of topology.tcl
    variable generators {mos mirror_pair res res_array cap mim_cap pnp pnp_array}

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
foreach bandgap::cells::file {common res_array mirror_pair mim_cap pnp_array} {
    source [file join $bandgap::cells::lib $bandgap::cells::file.tcl]
}

# reading sizes.tcl

# A Tcl dict file read after its comment lines
proc bandgap::cells::read_dict {path} {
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
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "bandgap cells: $path is not a Tcl dict after its comment lines"
    }
    return $text
}

# The dict of a sizes file, sizes.tcl or support.tcl
proc bandgap::cells::sizes {path} {
    set sizes [bandgap::cells::read_dict $path]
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

# One device as {kind l stack unit w fingers finger_w}, checked for W and l
# that agree with its fingers and stack, and unless split is false for an
# even finger count
proc bandgap::cells::device {sizes name {split true}} {
    variable device_keys
    set device {}
    foreach key $device_keys {
        if {[catch {dict get {kind name stack int fingers int} $key} kind]} {
            set kind real
        }
        dict set device $key [bandgap::cells::value $sizes devices $name $key $kind]
    }
    dict with device {
        if {$split && $fingers % 2} {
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

proc bandgap::cells::capacitor {sizes name} {
    if {![dict exists $sizes capacitors $name]} {
        error "bandgap cells: capacitors has no $name"
    }
    set value [dict get $sizes capacitors $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "bandgap cells: capacitor $name must be a number of farads above 0, not '$value'"
    }
    return [bandgap::cells::mim_array $name $value]
}

# A capacitor of support.tcl, given as count units of w x l, at the kit's value
proc bandgap::cells::support_capacitor {support name} {
    variable mim_density
    variable mim_edge
    set w [bandgap::cells::value $support capacitors $name w]
    set l [bandgap::cells::value $support capacitors $name l]
    set count [bandgap::cells::value $support capacitors $name count int]
    set value [expr {$count * $mim_density * ($w + $mim_edge) * ($l + $mim_edge)}]
    return [bandgap::cells::mim_array $name $value]
}

# Square units in a near-square array: the fewest units of at most the
# largest side, rounded up to fill rows x columns with columns equal to rows
# or one more
proc bandgap::cells::mim_array {name value} {
    variable largest_mim
    variable mim_density
    variable mim_edge
    variable mim_tolerance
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

# support devices and resistors

# Support devices of one size share a cell, named after the first of them in
# support.tcl, as {cell set names}. Each is one unit of all its fingers, so
# an odd finger count is drawn as it is.
proc bandgap::cells::switches {support} {
    set groups {}
    foreach name [dict keys [dict get $support devices]] {
        set device [bandgap::cells::device $support $name false]
        set found ""
        foreach {cell group} $groups {
            if {[bandgap::cells::same_size [dict get $group size] $device]} {
                set found $cell
                break
            }
        }
        if {$found eq ""} {
            dict set groups mirror_pair_[string tolower $name] [dict create size $device names [list $name]]
        } else {
            dict with groups $found {
                lappend names $name
            }
        }
    }

    set switches {}
    dict for {cell group} $groups {
        dict with group {}
        lappend switches $cell [list mirror_pair [list \
            device [dict get $size kind] w [dict get $size finger_w] l [dict get $size unit] \
            stack [dict get $size stack] fingers [dict get $size fingers] \
            devices 1 pattern A source common]] $names
    }
    return $switches
}

proc bandgap::cells::same_size {first second} {
    variable device_keys
    foreach key $device_keys {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$key eq "kind" ? $a ne $b : $a != $b} {
            return 0
        }
    }
    return 1
}

# A resistor of support.tcl as its units in series
proc bandgap::cells::support_resistor {support name} {
    set width [bandgap::cells::value $support resistors $name width]
    set length [bandgap::cells::value $support resistors $name length]
    set units [bandgap::cells::value $support resistors $name units int]
    set numbers {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend numbers $unit
    }
    return [list res_array [list width $width length $length units $units \
        resistors [list $name series [bandgap::cells::ranges $numbers]] matched {}]]
}

# every set

# Ports of each device of a mirror cell, by its terminals in topology.tcl
proc bandgap::cells::mirror_places {set names} {
    lassign $set generator params
    set params [dict merge [mirror_pair::defaults] $params]
    set letters [mirror_pair::letters [llength $names]]
    set places {}
    set index 0
    foreach name $names {
        set letter [lindex $letters $index]
        incr index
        dict set places $name [list letter $letter ports [list d D$index \
            g [mirror_pair::gate_net $params $index] s [mirror_pair::source_net $params $index] b B]]
    }
    return $places
}

proc bandgap::cells::resistor_place {name} {
    return [list ports [list p ${name}A m ${name}B b SUB]]
}

# Every derived cell as {cell generator parameters places}, places being a
# dict of each device that the cell draws to its letter and ports
proc bandgap::cells::derive {path support_path} {
    variable mirrors
    set sizes [bandgap::cells::sizes $path]
    set support [bandgap::cells::sizes $support_path]
    set derived {}

    # core and RF
    set units [lindex [bandgap::cells::core $sizes] 0]
    set places {}
    foreach name [dict keys $units] {
        dict set places $name [bandgap::cells::resistor_place $name]
    }
    lappend derived res_array_bandgap {*}[bandgap::cells::resistor_array $sizes] $places
    lappend derived res_array_rf {*}[bandgap::cells::rf_array $sizes] [dict create RF [bandgap::cells::resistor_place RF]]
    foreach name {CC CF} {
        lappend derived mim_cap_[string tolower $name] {*}[bandgap::cells::capacitor $sizes $name] \
            [dict create $name {ports {top TOP bottom BOT}}]
    }
    foreach cell [dict keys $mirrors] {
        set set [bandgap::cells::mirror $sizes $cell]
        lappend derived $cell {*}$set [bandgap::cells::mirror_places $set [dict get $mirrors $cell devices]]
    }

    # support
    foreach {cell set names} [bandgap::cells::switches $support] {
        set places {}
        foreach name $names {
            set places [dict merge $places [bandgap::cells::mirror_places $set [list $name]]]
        }
        lappend derived $cell {*}$set $places
    }
    foreach name [dict keys [dict get $support resistors]] {
        lappend derived res_array_[string tolower $name] {*}[bandgap::cells::support_resistor $support $name] \
            [dict create $name [bandgap::cells::resistor_place $name]]
    }
    foreach name [dict keys [dict get $support capacitors]] {
        lappend derived mim_cap_[string tolower $name] {*}[bandgap::cells::support_capacitor $support $name] \
            [dict create $name {ports {top TOP bottom BOT}}]
    }

    set cells {}
    foreach {cell generator params places} $derived {
        if {$cell in $cells} {
            error "bandgap cells: two sets are named $cell"
        }
        lappend cells $cell
    }
    return $derived
}

proc bandgap::cells::paths {path support_path} {
    variable here
    if {$path eq ""} {
        set path [file join $here sizes.tcl]
    }
    if {$support_path eq ""} {
        set support_path [file join $here support.tcl]
    }
    return [list $path $support_path]
}

# The bandgap's cells as {cell generator parameters} triples, with the
# parameters that differ from the generator's defaults
proc bandgap::cells::sets {{path ""} {support_path ""}} {
    set sets {}
    foreach {cell generator params places} [bandgap::cells::derive {*}[bandgap::cells::paths $path $support_path]] {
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

# placement

# PNP units of a device, single or ratio
proc bandgap::cells::pnp_units {sizes name option} {
    foreach key {units ratio} {
        if {![dict exists $sizes pnp $key]} {
            error "bandgap cells: pnp of the sizes has no '$key'"
        }
        set $key [dict get $sizes pnp $key]
        if {![string is entier -strict [set $key]] || [set $key] < 1} {
            error "bandgap cells: $key of pnp must be a whole number above 0, not '[set $key]'"
        }
    }
    switch -- $option {
        single { return $units }
        ratio { return [expr {$units * $ratio}] }
    }
    error "bandgap cells: PNP $name must be 'single' or 'ratio', not '$option'"
}

# Each device of topology.tcl, in its order, to its cell and the cell's port
# of each of its terminals, and to its letter in a mirror cell:
#   M1 {cell mirror_pair_pmos5 letter A ports {d D1 g G s S1 b B}}
# A cell shared by devices of one size is placed once for each of them.
proc bandgap::cells::placement {{path ""} {support_path ""} {topology_path ""}} {
    variable here
    variable pnps
    variable pnp_cell
    variable generators
    if {$topology_path eq ""} {
        set topology_path [file join $here topology.tcl]
    }
    lassign [bandgap::cells::paths $path $support_path] path support_path
    set sizes [bandgap::cells::sizes $path]
    set topology [bandgap::cells::read_dict $topology_path]
    if {![dict exists $topology devices]} {
        error "bandgap cells: $topology_path has no section 'devices'"
    }
    set devices [dict get $topology devices]
    if {[catch {llength $devices} count] || $count % 2} {
        error "bandgap cells: section 'devices' of $topology_path is not a Tcl dict"
    }

    # where each device is drawn
    set found {}
    foreach {cell generator params places} [bandgap::cells::derive $path $support_path] {
        dict for {name place} $places {
            dict set found $name [list $generator [dict merge [list cell $cell] $place]]
        }
    }
    set units [pnp_array::unit_nets [pnp_array::defaults]]
    foreach {name emitter} $pnps {
        set drawn [llength [lsearch -all -exact [dict values $units] $emitter]]
        dict set found $name [list pnp_array [list cell $pnp_cell ports [list c C b B e $emitter]] $drawn]
    }

    set placement {}
    foreach {name entry} $devices {
        if {[dict exists $placement $name]} {
            error "bandgap cells: $topology_path names $name twice"
        }
        if {![dict exists $found $name]} {
            error "bandgap cells: $name of $topology_path has no cell"
        }
        lassign $entry type nets option
        lassign [dict get $found $name] generator place drawn
        if {![dict exists $generators $type] || [dict get $generators $type] ne $generator} {
            error "bandgap cells: $name of $topology_path is a $type, but its cell [dict get $place cell] is a $generator"
        }
        if {[catch {lsort [dict keys $nets]} terminals] || $terminals ne [lsort [dict keys [dict get $place ports]]]} {
            error "bandgap cells: $name of $topology_path has terminals '$nets', but its cell gives [join [dict keys [dict get $place ports]] {, }]"
        }

        # pnp_array draws one ratio only
        if {$type eq "pnp"} {
            set want [bandgap::cells::pnp_units $sizes $name $option]
            if {$drawn != $want} {
                error "bandgap cells: $name needs $want PNP units, but $pnp_cell draws $drawn on [dict get $place ports e]"
            }
        }
        dict set placement $name $place
    }

    dict for {name value} $found {
        if {![dict exists $placement $name]} {
            error "bandgap cells: $name has a cell, but $topology_path does not name it"
        }
    }
    return $placement
}

# layout instances

# The layout's instances as name -> {cell CELL ports {label net}}. A cell
# that holds several devices is placed once and named after the cell, and
# a cell of one device once for each device that uses it, named after the
# device. devices is the devices dict of topology.tcl.
proc bandgap::cells::instances {devices {placement ""}} {
    if {$placement eq ""} {
        set placement [bandgap::cells::placement]
    }
    set users {}
    dict for {device entry} $placement {
        if {![dict exists $devices $device]} {
            error "bandgap cells: $device has a cell, but the topology does not name it"
        }
        dict lappend users [dict get $entry cell] $device
    }
    set instances {}
    dict for {device entry} $placement {
        set cell [dict get $entry cell]
        set shared 0
        foreach other [dict get $users $cell] {
            if {$other ne $device && [dict get $placement $other ports] ne [dict get $entry ports]} {
                set shared 1
            }
        }
        set name [expr {$shared ? $cell : $device}]
        set nets [lindex [dict get $devices $device] 1]
        if {![dict exists $instances $name]} {
            dict set instances $name [dict create cell $cell ports {}]
        }
        foreach {terminal label} [dict get $entry ports] {
            set net [dict get $nets $terminal]
            if {[dict exists $instances $name ports $label] && [dict get $instances $name ports $label] ne $net} {
                error "bandgap cells: port $label of $name is [dict get $instances $name ports $label] for one device and $net for $device"
            }
            dict set instances $name ports $label $net
        }
    }
    return $instances
}
