# Delta-VBE noise of the diode-connected PNP pair

namespace eval gmid::pnp {
    variable device sky130_fd_pr__pnp_05v5_W3p40L3p40
    # spectrum from 10 Hz to 100 kHz, with a point on each decade
    variable decades {10 100 1k 10k 100k}
    variable points 10
    variable columns {units current vbe dvbe sv_10 sv_100 sv_1k sv_10k sv_100k vn}
    # documented ranges: current per side in uA, units of the single side, ratio
    variable ranges {current {1 20} units {1 8} ratio {2 16}}
}

# The pnp section of a role table, checked: currents in uA, units, ratio
proc gmid::pnp::settings {roles} {
    variable ranges
    set section [gmid::roles::section $roles pnp {currents units ratio}]
    set currents [dict get $section currents]
    if {[llength $currents] < 2} {
        error "gmid: the role table's pnp section lists [llength $currents] currents; interpolation needs two or more"
    }
    lassign [dict get $ranges current] least most
    foreach current $currents {
        if {![string is double -strict $current] || $current < $least || $current > $most} {
            error "gmid: the role table's pnp current '$current' is not a number from $least to $most uA"
        }
    }
    if {[llength [lsort -unique -real $currents]] != [llength $currents]} {
        error "gmid: the role table's pnp currents '$currents' repeat a value"
    }
    set units [dict get $section units]
    if {[llength $units] == 0} {
        error "gmid: the role table's pnp section lists no units counts"
    }
    lassign [dict get $ranges units] least most
    foreach count $units {
        if {![string is entier -strict $count] || $count < $least || $count > $most} {
            error "gmid: the role table's pnp units count '$count' is not a whole number from $least to $most"
        }
    }
    set ratio [dict get $section ratio]
    lassign [dict get $ranges ratio] least most
    if {![string is entier -strict $ratio] || $ratio < $least || $ratio > $most} {
        error "gmid: the role table's pnp ratio '$ratio' is not a whole number from $least to $most"
    }
    return [dict create currents [lsort -real $currents] units [lsort -integer -unique $units] ratio $ratio]
}

# The name of a corner and temperature, with a minus written as m
proc gmid::pnp::name {corner temp} {
    return [gmid::name $corner $temp]
}

proc gmid::pnp::path {out corner temp} {
    return [file join $out pnp [gmid::pnp::name $corner $temp].tbl]
}

proc gmid::pnp::folder {folder corner temp units} {
    return [file join $folder [gmid::pnp::name $corner $temp] units_$units]
}

# One deck per units count, corner and temperature: the pair is set to each
# current in turn, with an operating point and a noise run at each
proc gmid::pnp::deck {kit units ratio currents corner temp} {
    variable device
    variable points
    set lines [list "PNP pair delta-VBE noise, $units and [expr {$ratio * $units}] units at $corner, $temp C"]
    lappend lines {*}[gmid::header $kit $corner]
    lappend lines ".temp $temp" \
        "xq1 0 0 e1 $device m=$units" \
        "xq8 0 0 e8 $device m=[expr {$ratio * $units}]" \
        "i1 0 e1 dc [lindex $currents 0]u ac 1" \
        "i8 0 e8 dc [lindex $currents 0]u" \
        .control "set num_threads=1" set\ wr_singlescale set\ wr_vecnames
    set index 0
    foreach current $currents {
        incr index
        lappend lines "" \
            "alter i1 dc = ${current}u" \
            "alter i8 dc = ${current}u" \
            op \
            "wrdata op_$index.txt v(e1) v(e8)" \
            "noise v(e1,e8) i1 dec $points 10 100k" \
            "wrdata total_$index.txt onoise_total" \
            "setplot previous" \
            "wrdata spectrum_$index.txt onoise_spectrum"
    }
    lappend lines .endc .end
    return $lines
}

proc gmid::pnp::jobs {roles folder} {
    set settings [gmid::pnp::settings $roles]
    set kit [dict get $roles kit]
    set jobs {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            foreach units [dict get $settings units] {
                lappend jobs [gmid::pnp::folder $folder $corner $temp $units] \
                    [gmid::pnp::deck $kit $units [dict get $settings ratio] [dict get $settings currents] $corner $temp]
            }
        }
    }
    return $jobs
}

# The values of one row from the three files of one current. Every file must
# hold what the deck asked for, or the run is named in the error.
proc gmid::pnp::row {run index units current} {
    variable decades
    variable points
    set name "PNP run $run at [format %g $current] uA"
    if {[catch {
        set op [gmid::run::data [file join $run op_$index.txt] 3]
        set total [gmid::run::data [file join $run total_$index.txt] 2]
        set spectrum [gmid::run::data [file join $run spectrum_$index.txt] 2]
    } message]} {
        error "gmid: $name: $message"
    }
    if {[llength $op] != 1 || [llength $total] != 1} {
        error "gmid: $name: the operating point or the total noise holds [llength $op] and [llength $total] rows, not one each"
    }
    set expected [expr {4 * $points + 1}]
    if {[llength $spectrum] != $expected} {
        error "gmid: $name: the spectrum holds [llength $spectrum] points, not $expected"
    }

    lassign [lindex $op 0] -> e1 e8
    set values [list $units [format %.6g [expr {$current * 1e-6}]] [format %.9g $e1] [format %.9g [expr {$e1 - $e8}]]]
    set index 0
    foreach decade $decades {
        set want [expr {10.0 * 10 ** $index}]
        lassign [lindex $spectrum [expr {$index * $points}]] frequency density
        if {abs($frequency / $want - 1) > 1e-3} {
            error "gmid: $name: the spectrum has $frequency Hz where $decade Hz was expected"
        }
        if {$density <= 0} {
            error "gmid: $name: the density at $decade Hz is $density"
        }
        lappend values [format %.6e [expr {$density ** 2}]]
        incr index
    }
    set vn [lindex $total 0 1]
    if {$vn <= 0} {
        error "gmid: $name: the total noise is $vn"
    }
    lappend values [format %.6e $vn]
    return $values
}

# Every run is parsed before any table is written, so that a bad run leaves
# no table of this part behind
proc gmid::pnp::collect {roles folder out} {
    variable columns
    set settings [gmid::pnp::settings $roles]
    set tables {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            set rows {}
            foreach units [dict get $settings units] {
                set run [gmid::pnp::folder $folder $corner $temp $units]
                set index 0
                foreach current [dict get $settings currents] {
                    incr index
                    lappend rows [gmid::pnp::row $run $index $units $current]
                }
            }
            set header [dict create corner $corner temp $temp ratio [dict get $settings ratio]]
            lappend tables [gmid::pnp::path $out $corner $temp] $header $rows
        }
    }
    foreach {path header rows} $tables {
        gmid::table::write $path gmid/pnp.tcl $header $columns $rows
    }
}

# lookups

proc gmid::pnp::read {path} {
    variable columns
    set table [gmid::table::read $path $columns]
    foreach key {corner temp ratio} {
        if {![dict exists $table $key]} {
            error "gmid: table $path has no '$key'"
        }
    }
    foreach record [gmid::table::records $table] {
        if {[dict get $record current] <= 0} {
            error "gmid: table $path holds a current of [dict get $record current] A"
        }
        foreach column {sv_10 sv_100 sv_1k sv_10k sv_100k vn} {
            if {[dict get $record $column] <= 0} {
                error "gmid: table $path holds $column = [dict get $record $column] at [dict get $record current] A"
            }
        }
    }
    return $table
}

# The table of one corner and temperature, which must say so in its header
proc gmid::pnp::table {out corner temp} {
    if {![dict exists $gmid::corners $corner]} {
        error "gmid: unknown corner '$corner'; the PNP tables hold [join [dict keys $gmid::corners] {, }]"
    }
    if {![string is double -strict $temp]} {
        error "gmid: the PNP table's temperature '$temp' is not a number"
    }
    set path [gmid::pnp::path $out $corner $temp]
    set table [gmid::pnp::read $path]
    if {[dict get $table corner] ne $corner || ![string is double -strict [dict get $table temp]]
            || [dict get $table temp] != $temp} {
        error "gmid: table $path holds corner [dict get $table corner] at [dict get $table temp] C, not $corner at $temp C"
    }
    return $table
}

# Every column at one units count and current. Densities and the rms are
# interpolated in log-log, vbe and dvbe linearly in log I.
proc gmid::pnp::at {table units current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "gmid: the PNP current '$current' is not a positive number of A"
    }
    set points {}
    set known {}
    foreach record [gmid::table::records $table] {
        set count [dict get $record units]
        if {$count ni $known} {
            lappend known $count
        }
        if {[string is double -strict $units] && $count == $units} {
            lappend points $record
        }
    }
    if {[llength $points] == 0} {
        error "gmid: the PNP table holds no units count '$units'; it holds [join [lsort -real $known] {, }]"
    }
    set points [lsort -real -command {apply {{a b} {
        expr {[dict get $a current] < [dict get $b current] ? -1 : [dict get $a current] > [dict get $b current]}
    }}} $points]
    set lowest [dict get [lindex $points 0] current]
    set highest [dict get [lindex $points end] current]
    if {$current < $lowest * (1 - 1e-9) || $current > $highest * (1 + 1e-9)} {
        error "gmid: $current A is outside the PNP table for $units units, which spans $lowest to $highest A"
    }
    if {[llength $points] == 1} {
        return [lindex $points 0]
    }
    for {set i 0} {$i < [llength $points] - 2} {incr i} {
        if {$current <= [dict get [lindex $points [expr {$i + 1}]] current]} {
            break
        }
    }
    set a [lindex $points $i]
    set b [lindex $points [expr {$i + 1}]]
    set t [expr {min(1.0, max(0.0, log($current / [dict get $a current]) / log([dict get $b current] / [dict get $a current])))}]
    set result [dict create units [dict get $a units] current $current]
    foreach column {vbe dvbe} {
        set x [dict get $a $column]
        dict set result $column [expr {$x + $t * ([dict get $b $column] - $x)}]
    }
    foreach column {sv_10 sv_100 sv_1k sv_10k sv_100k vn} {
        set x [dict get $a $column]
        dict set result $column [expr {exp(log($x) + $t * (log([dict get $b $column]) - log($x)))}]
    }
    return $result
}
