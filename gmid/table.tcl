# Table files of the gm/ID flow, and lookups in them

# A table is a text file of key and value pairs after one comment line that
# names its writer. Every table has a columns list and a rows list, and each
# row holds one number per column.

namespace eval gmid::table {}

# A number that a table may hold: not a word, NaN, an infinity or a value
# too large to be a device quantity
proc gmid::table::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e30}]
}

proc gmid::table::write {path writer header columns rows} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel "# gm/ID flow table, written by $writer"
    dict for {key value} $header {
        puts $channel [list $key $value]
    }
    puts $channel [list columns $columns]
    puts $channel "rows \{"
    foreach row $rows {
        puts $channel "    [list $row]"
    }
    puts $channel "\}"
    close $channel
    file rename -force $path.part $path
}

proc gmid::table::read {path {required {}}} {
    if {![file exists $path]} {
        error "gmid: table $path is missing; build it with make gmid"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    regsub -all -line {^\s*#.*$} $text {} text
    if {[catch {dict size $text}] || ![dict exists $text columns] || ![dict exists $text rows]} {
        error "gmid: table $path is garbled: it is not a list of keys and values with columns and rows"
    }
    set columns [dict get $text columns]
    foreach column $required {
        if {$column ni $columns} {
            error "gmid: table $path has no column '$column'"
        }
    }
    set rows [dict get $text rows]
    if {[llength $rows] == 0} {
        error "gmid: table $path has no rows"
    }
    set count [llength $columns]
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row} length] || $length != $count} {
            error "gmid: table $path, row $number has not $count values"
        }
        foreach value $row column $columns {
            if {![gmid::table::finite $value]} {
                error "gmid: table $path, row $number: $column is '$value', not a finite number"
            }
        }
    }
    return $text
}

# The rows of a table as a list of dicts, one per row
proc gmid::table::records {table} {
    set columns [dict get $table columns]
    set records {}
    foreach row [dict get $table rows] {
        set record {}
        foreach column $columns value $row {
            dict set record $column $value
        }
        lappend records $record
    }
    return $records
}

# device tables

set gmid::table::device_columns {l stack vgs id gm gds vth vdsat cgg cdd}

proc gmid::table::read_device {path} {
    set table [gmid::table::read $path $gmid::table::device_columns]
    foreach key {kind corner temp vds vsb w_tb} {
        if {![dict exists $table $key]} {
            error "gmid: table $path has no '$key'"
        }
    }
    gmid::kind [dict get $table kind]
    set w_tb [dict get $table w_tb]
    if {![gmid::table::finite $w_tb] || $w_tb <= 0} {
        error "gmid: table $path has a bench width of '$w_tb'"
    }

    # PMOS values are stored as magnitudes, so a sign shows a wrong writer
    foreach record [gmid::table::records $table] {
        foreach column {id gm gds cgg cdd} {
            if {[dict get $record $column] < 0} {
                error "gmid: table $path holds a negative $column ([dict get $record $column]) at L = [dict get $record l], VGS = [dict get $record vgs]; a table holds abs() values"
            }
        }
    }
    return [gmid::table::indexed $table]
}

# The rows of each L in rising VGS, kept in the table under 'sweeps', so
# that the lookups of a sizing run do not rebuild them from the rows
proc gmid::table::indexed {table} {
    set sweeps {}
    foreach record [gmid::table::records $table] {
        dict lappend sweeps [dict get $record l] $record
    }
    dict for {l points} $sweeps {
        dict set sweeps $l [lsort -real -command {apply {{a b} {
            expr {[dict get $a vgs] < [dict get $b vgs] ? -1 : [dict get $a vgs] > [dict get $b vgs]}
        }}} $points]
    }
    dict set table sweeps $sweeps
    return $table
}

# The lengths of a device table, shortest first
proc gmid::table::lengths {table} {
    if {![dict exists $table sweeps]} {
        set table [gmid::table::indexed $table]
    }
    return [lsort -real [dict keys [dict get $table sweeps]]]
}

# The rows of one L, in rising VGS
proc gmid::table::sweep {table l} {
    if {![dict exists $table sweeps]} {
        set table [gmid::table::indexed $table]
    }
    dict for {length points} [dict get $table sweeps] {
        if {abs($length - $l) < 1e-9} {
            return $points
        }
    }
    error "gmid: L = $l um is outside the table; it holds L = [join [gmid::table::lengths $table] {, }] um"
}

# Every column of a device table at one L and gm/ID, taken on the side of the
# gm/ID peak where gm/ID falls as VGS rises. The current is interpolated in
# its logarithm and the rest linearly in gm/ID.
proc gmid::table::at {table l gmid} {
    if {![gmid::table::finite $gmid] || $gmid <= 0} {
        error "gmid: gm/ID '$gmid' is not a positive number"
    }
    set points [gmid::table::sweep $table $l]
    set values {}
    foreach point $points {
        if {[dict get $point id] <= 0} {
            lappend values 0.0
        } else {
            lappend values [expr {double([dict get $point gm]) / [dict get $point id]}]
        }
    }
    set peak 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $peak]} {
            set peak $i
        }
    }
    set highest [lindex $values $peak]
    set lowest [lindex $values end]
    if {$gmid > $highest || $gmid < $lowest} {
        error "gmid: gm/ID $gmid is outside the table at L = $l um, which spans [format %.3g $lowest] to [format %.3g $highest]"
    }
    # the sweep runs from the peak down to the last point, so it crosses
    # every gm/ID between them
    for {set i $peak} {$i < [llength $values] - 1} {incr i} {
        set upper [lindex $values $i]
        set lower [lindex $values [expr {$i + 1}]]
        if {$gmid <= $upper && $gmid >= $lower} {
            break
        }
    }
    set a [lindex $points $i]
    set b [lindex $points [expr {$i + 1}]]
    set upper [lindex $values $i]
    set lower [lindex $values [expr {$i + 1}]]
    set t [expr {$upper == $lower ? 0.0 : ($upper - $gmid) / ($upper - $lower)}]
    set result [dict create gmid $gmid]
    foreach column $gmid::table::device_columns {
        set x [dict get $a $column]
        set y [dict get $b $column]
        if {$column eq "id" && $x > 0 && $y > 0} {
            dict set result $column [expr {exp(log($x) + $t * (log($y) - log($x)))}]
        } else {
            dict set result $column [expr {$x + $t * ($y - $x)}]
        }
    }
    return $result
}

# id_sim at one gm/ID and L, the current of the bench width
proc gmid::table::id_sim {table l gmid} {
    return [dict get [gmid::table::at $table $l $gmid] id]
}

# The width that carries id_need at that gm/ID and L
proc gmid::table::width {table l gmid id_need} {
    if {![gmid::table::finite $id_need] || $id_need <= 0} {
        error "gmid: the current '$id_need' is not a positive number"
    }
    return [expr {$id_need / [gmid::table::id_sim $table $l $gmid] * [dict get $table w_tb]}]
}

# Every column of a device table at one L where the bench device carries id,
# interpolated in the logarithm of the current between the bracketing points
proc gmid::table::at_current {table l id} {
    if {![gmid::table::finite $id] || $id <= 0} {
        error "gmid: the current '$id' is not a positive number"
    }
    set points [gmid::table::sweep $table $l]
    set previous {}
    foreach point $points {
        set current [dict get $point id]
        if {$previous ne {} && $current >= $id && [dict get $previous id] < $id && [dict get $previous id] > 0} {
            set low [dict get $previous id]
            set t [expr {(log($id) - log($low)) / (log($current) - log($low))}]
            set result {}
            foreach column $gmid::table::device_columns {
                set x [dict get $previous $column]
                set y [dict get $point $column]
                dict set result $column [expr {$x + $t * ($y - $x)}]
            }
            dict set result id $id
            dict set result gmid [expr {double([dict get $result gm]) / $id}]
            return $result
        }
        set previous $point
    }
    error "gmid: a current of [format %.4g $id] A is outside the table at L = $l um, which spans [format %.3g [dict get [lindex $points 0] id]] to [format %.3g [dict get [lindex $points end] id]] A"
}
