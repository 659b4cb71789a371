# Bandgap core node voltages with an ideal loop, at every corner, temperature and supply

namespace eval gmid::core {
    variable pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable resistor sky130_fd_pr__res_xhigh_po
    variable supplies {1.8 1.62}
    variable gain 1e6
    variable columns {temp vdd current va vb vref r1 r2}
    # box temperature sweep at the first supply: first, last and step in C
    variable grid {-40 125 1}
    variable sweep_columns {temp current vbe3 dvbe}
    # largest loop error and least share of the PTAT current that a row may show
    variable loop_error 1e-3
    variable started 0.33
    # documented ranges: start current in A, counts, unit size in um
    variable ranges {current {1e-6 2e-5} ratio {2 16} r1_units {1 8} r2_units {1 64} w {0.35 5.73} l {1 100}}
}

# The core section of a role table, checked
proc gmid::core::settings {roles} {
    variable ranges
    set section [gmid::roles::section $roles core {current ratio unit r1_units r2_units}]
    set unit [dict get $section unit]
    if {[catch {dict size $unit}]} {
        error "gmid: the role table's core unit '$unit' is not a dict of w and l"
    }
    foreach key {w l} {
        if {![dict exists $unit $key]} {
            error "gmid: the role table's core unit has no '$key'"
        }
    }
    set values [dict merge [dict remove $section unit] $unit]
    foreach key {current ratio r1_units r2_units w l} {
        set value [dict get $values $key]
        lassign [dict get $ranges $key] least most
        if {![string is double -strict $value] || $value < $least || $value > $most} {
            error "gmid: the role table's core $key '$value' is not a number from $least to $most"
        }
        if {$key in {ratio r1_units r2_units} && ![string is entier -strict $value]} {
            error "gmid: the role table's core $key '$value' is not a whole number"
        }
    }
    return $section
}

proc gmid::core::point_name {temp vdd} {
    return [gmid::name op $temp $vdd].txt
}

proc gmid::core::sweep_path {out corner} {
    return [file join $out core ${corner}_sweep.tbl]
}

# A series string of kit resistors from node first to node last
proc gmid::core::string_lines {name first last count unit} {
    variable resistor
    set lines {}
    set from $first
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? $last : "${name}_$i"}]
        lappend lines "x${name}_$i $from $to 0 $resistor w=[dict get $unit w] l=[dict get $unit l]"
        set from $to
    }
    return $lines
}

# The mirror's common current is the start current times exp of the
# amplifier output. No finite output gives zero current, so the operating
# point cannot settle in the core's zero-current state.
proc gmid::core::deck {kit corner settings} {
    variable pnp
    variable supplies
    variable gain
    variable grid
    set ratio [dict get $settings ratio]
    set unit [dict get $settings unit]
    set lines [list "Bandgap core with an ideal loop at the $corner corner"]
    lappend lines {*}[gmid::header $kit $corner]
    lappend lines "vdd vdd 0 dc [lindex $supplies 0]" \
        "xq1 0 0 a $pnp m=1" \
        "xq8 0 0 e8 $pnp m=$ratio" \
        "xq3 0 0 e3 $pnp m=1" \
        {*}[gmid::core::string_lines r1 b e8 [dict get $settings r1_units] $unit] \
        {*}[gmid::core::string_lines r2 vref e3 [dict get $settings r2_units] $unit] \
        "eamp control 0 a b $gain" \
        "bmirror mirror 0 v=[dict get $settings current]*(v(control) > 0 ? 1 + v(control) : exp(v(control)))" \
        "ga vdd a mirror 0 1" \
        "gb vdd b mirror 0 1" \
        "gref vdd vref mirror 0 1" \
        ".nodeset v(control)=0" \
        .control "set num_threads=1" set\ wr_singlescale set\ wr_vecnames
    foreach temp $gmid::temperatures {
        lappend lines "" "option temp = $temp"
        foreach vdd $supplies {
            lappend lines "alter vdd dc = $vdd" op \
                "wrdata [gmid::core::point_name $temp $vdd] v(mirror) v(a) v(b) v(vref) v(e8) v(e3) v(vdd)"
        }
    }

    # Each sweep point starts from the last one's solution, and at the
    # default reltol it stops 44 uV off the op at 125 C. The tighter reltol
    # is set after the operating points, so that they do not move.
    lappend lines "" "alter vdd dc = [lindex $supplies 0]" "option reltol = 1e-5" \
        "dc temp [join $grid]" "wrdata sweep.txt v(mirror) v(e3) v(b) v(e8)"
    lappend lines .endc .end
    return $lines
}

proc gmid::core::jobs {roles folder} {
    set settings [gmid::core::settings $roles]
    set jobs {}
    foreach corner [dict keys $gmid::corners] {
        lappend jobs [file join $folder $corner] [gmid::core::deck [dict get $roles kit] $corner $settings]
    }
    return $jobs
}

# One row from one operating point. A row off the PTAT state, with the loop
# open or the current near zero, is refused.
proc gmid::core::row {run temp vdd ratio} {
    variable loop_error
    variable started
    set name "core run $run at $temp C and $vdd V"
    if {[catch {gmid::run::data [file join $run [gmid::core::point_name $temp $vdd]] 8} data]} {
        error "gmid: $name: $data"
    }
    if {[llength $data] != 1} {
        error "gmid: $name: the operating point holds [llength $data] rows, not one"
    }
    lassign [lindex $data 0] -> current va vb vref e8 e3 supply
    if {abs($supply - $vdd) > 1e-6} {
        error "gmid: $name: the supply reads $supply V"
    }
    if {$current <= 0} {
        error "gmid: $name: the branch current is $current A, so the core is off"
    }
    if {abs($va - $vb) > $loop_error} {
        error "gmid: $name: v(a) - v(b) is [format %.3g [expr {$va - $vb}]] V, so the loop is not closed"
    }
    set r1 [expr {($vb - $e8) / $current}]
    set r2 [expr {($vref - $e3) / $current}]
    set ptat [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * log($ratio) / $r1}]
    if {$current < $started * $ptat} {
        error "gmid: $name: the branch current [format %.3g $current] A is below a third of VT ln($ratio) / R1 = [format %.3g $ptat] A, so the core is not in its PTAT state"
    }
    set values [list $temp $vdd [format %.6e $current]]
    foreach value [list $va $vb $vref $r1 $r2] {
        lappend values [format %.9g $value]
    }
    return $values
}

# The rows of one corner's temperature sweep. The sweep writes the
# temperature first, then v(mirror), v(e3), v(b) and v(e8).
proc gmid::core::sweep_rows {run ratio} {
    variable sweep_columns
    set name "core run $run, temperature sweep"
    if {[catch {gmid::run::data [file join $run sweep.txt] 5} data]} {
        error "gmid: $name: $data"
    }
    set rows {}
    foreach point $data {
        lassign $point temp current e3 b e8
        foreach value $point {
            if {![gmid::table::finite $value]} {
                error "gmid: $name holds $value at [lindex $point 0] C"
            }
        }
        lappend rows [list [format %.6g $temp] [format %.6e $current] [format %.9g $e3] [format %.9g [expr {$b - $e8}]]]
    }
    gmid::core::check_sweep $name $ratio $sweep_columns $rows
    return $rows
}

proc gmid::core::collect {roles folder out} {
    variable supplies
    variable columns
    variable sweep_columns
    set settings [gmid::core::settings $roles]
    set ratio [dict get $settings ratio]
    set tables {}
    foreach corner [dict keys $gmid::corners] {
        set run [file join $folder $corner]
        set rows {}
        foreach temp $gmid::temperatures {
            foreach vdd $supplies {
                lappend rows [gmid::core::row $run $temp $vdd $ratio]
            }
        }
        lappend tables [file join $out core $corner.tbl] [dict create corner $corner ratio $ratio] $columns $rows
        lappend tables [gmid::core::sweep_path $out $corner] \
            [dict create corner $corner ratio $ratio vdd [lindex $supplies 0]] $sweep_columns [gmid::core::sweep_rows $run $ratio]
    }
    foreach {path header names rows} $tables {
        gmid::table::write $path gmid/core.tcl $header $names $rows
    }
}

# One row of a corner's table as a dict
proc gmid::core::at {out corner temp vdd} {
    variable columns
    if {![dict exists $gmid::corners $corner]} {
        error "gmid: unknown corner '$corner'; the core table holds [join [dict keys $gmid::corners] {, }]"
    }
    foreach {name value} [list temperature $temp supply $vdd] {
        if {![string is double -strict $value]} {
            error "gmid: the core $name '$value' is not a number"
        }
    }
    set path [file join $out core $corner.tbl]
    set table [gmid::table::read $path $columns]
    if {![dict exists $table corner] || [dict get $table corner] ne $corner} {
        error "gmid: table $path is not the core table of corner $corner"
    }
    set temps {}
    set supplies {}
    foreach record [gmid::table::records $table] {
        if {abs([dict get $record temp] - $temp) < 1e-6 && abs([dict get $record vdd] - $vdd) < 1e-6} {
            return $record
        }
        lappend temps [dict get $record temp]
        lappend supplies [dict get $record vdd]
    }
    error "gmid: the core table of $corner has no row at $temp C and $vdd V; it holds [join [lsort -unique -real $temps] {, }] C at [join [lsort -unique -real $supplies] {, }] V"
}

# sweep

# The rows of a sweep as records in rising temperature, refused unless they
# hold one row at each step of gmid::core::grid, a positive delta-VBE and at
# least a third of the PTAT current VT ln(ratio) / R1 at every temperature
proc gmid::core::check_sweep {name ratio columns rows} {
    variable grid
    variable started
    lassign $grid first last step
    set records {}
    foreach row $rows {
        set record {}
        foreach column $columns value $row {
            dict set record $column $value
        }
        lappend records $record
    }
    set records [lsort -real -command {apply {{a b} {
        expr {[dict get $a temp] < [dict get $b temp] ? -1 : [dict get $a temp] > [dict get $b temp]}
    }}} $records]

    # grid
    set count [expr {int(round(($last - $first) / double($step))) + 1}]
    set seen {}
    foreach record $records {
        set temp [dict get $record temp]
        set point [expr {round(($temp - $first) / double($step))}]
        if {abs($temp - ($first + $point * $step)) > 1e-6 || $point < 0 || $point >= $count} {
            error "gmid: $name has a row at $temp C, off the sweep's grid of $step C from $first to $last C"
        }
        if {[dict exists $seen $point]} {
            error "gmid: $name has two rows at $temp C"
        }
        dict set seen $point 1
    }
    for {set point 0} {$point < $count} {incr point} {
        if {![dict exists $seen $point]} {
            error "gmid: $name has no row at [expr {$first + $point * $step}] C"
        }
    }

    # PTAT state
    foreach record $records {
        set temp [dict get $record temp]
        set current [dict get $record current]
        set dvbe [dict get $record dvbe]
        if {$current <= 0} {
            error "gmid: $name: the branch current at $temp C is $current A, so the core is off"
        }
        if {$dvbe <= 0} {
            error "gmid: $name: delta-VBE at $temp C is $dvbe V, not positive"
        }
        set r1 [expr {$dvbe / $current}]
        set ptat [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * log($ratio) / $r1}]
        if {$current < $started * $ptat} {
            error "gmid: $name: the branch current [format %.3g $current] A at $temp C is below a third of VT ln($ratio) / R1 = [format %.3g $ptat] A, so the core is not in its PTAT state"
        }
    }
    return $records
}

# A corner's sweep as records {temp current vbe3 dvbe ptat} in rising
# temperature. The loop's mirror is ideal, so I3 R1 is delta-VBE.
proc gmid::core::sweep {out corner} {
    variable sweep_columns
    variable ranges
    if {![dict exists $gmid::corners $corner]} {
        error "gmid: unknown corner '$corner'; the core sweeps hold [join [dict keys $gmid::corners] {, }]"
    }
    set path [gmid::core::sweep_path $out $corner]
    set table [gmid::table::read $path $sweep_columns]
    foreach key {corner ratio} {
        if {![dict exists $table $key]} {
            error "gmid: table $path has no '$key'"
        }
    }
    if {[dict get $table corner] ne $corner} {
        error "gmid: table $path is the sweep of corner [dict get $table corner], not $corner"
    }
    set ratio [dict get $table ratio]
    lassign [dict get $ranges ratio] least most
    if {![string is entier -strict $ratio] || $ratio < $least || $ratio > $most} {
        error "gmid: table $path has a ratio of '$ratio', not a whole number from $least to $most"
    }
    set records [gmid::core::check_sweep "table $path" $ratio [dict get $table columns] [dict get $table rows]]
    return [lmap record $records {dict set record ptat [dict get $record dvbe]}]
}
