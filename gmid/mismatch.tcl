# Threshold mismatch of each device kind from fixed-seed samples in one netlist

namespace eval gmid::mismatch {
    variable columns {w l samples sigma_vgs sigma_vth avt_single avt_pair}
    # sweep of the current per square (W/L), as log10 of A: first, last, step
    variable sweep {-11 -4 0.05}
    # documented ranges; L runs from each kind's shortest to the kit's longest
    variable ranges {samples {10 1000} gmid {8 20} w {0.42 100}}
}

# The mismatch section of a role table, checked against every kind
proc gmid::mismatch::settings {roles} {
    variable ranges
    set section [gmid::roles::section $roles mismatch {samples seed geometries gmid}]
    set samples [dict get $section samples]
    lassign [dict get $ranges samples] least most
    if {![string is entier -strict $samples] || $samples < $least || $samples > $most} {
        error "gmid: the role table's mismatch samples '$samples' is not a whole number from $least to $most"
    }
    set seed [dict get $section seed]
    if {![string is entier -strict $seed] || $seed < 1} {
        error "gmid: the role table's mismatch seed '$seed' is not a whole number of at least 1"
    }
    set gmid [dict get $section gmid]
    lassign [dict get $ranges gmid] least most
    if {![string is double -strict $gmid] || $gmid < $least || $gmid > $most} {
        error "gmid: the role table's mismatch gm/ID '$gmid' is not a number from $least to $most"
    }
    set geometries [dict get $section geometries]
    if {[llength $geometries] == 0} {
        error "gmid: the role table's mismatch section lists no geometries"
    }
    foreach geometry $geometries {
        if {[llength $geometry] != 2} {
            error "gmid: the role table's mismatch geometry '$geometry' is not a pair {W L}"
        }
        lassign $geometry w l
        lassign [dict get $ranges w] least most
        if {![string is double -strict $w] || $w < $least || $w > $most || ![string is double -strict $l]} {
            error "gmid: the role table's mismatch geometry '$geometry' does not hold a W from $least to $most um and a number for L"
        }
        dict for {kind properties} $gmid::kinds {
            if {$l < [dict get $properties lmin] || $l > $gmid::lmax} {
                error "gmid: the role table's mismatch geometry '$geometry' has L outside [dict get $properties lmin] to $gmid::lmax um for $kind"
            }
        }
    }
    return $section
}

proc gmid::mismatch::geometry_name {geometry} {
    lassign $geometry w l
    return [string map {. p} [format w%g_l%g $w $l]]
}

proc gmid::mismatch::points {} {
    variable sweep
    lassign $sweep first last step
    return [expr {round(($last - $first) / $step) + 1}]
}

# The lines that bias one diode-connected device, its bulk on its source at
# ground. A PMOS drain is pulled below ground.
proc gmid::mismatch::device {kind index geometry} {
    lassign $geometry w l
    set squares [expr {double($w) / $l}]
    set lines [list "x$index d$index d$index 0 0 [gmid::subckt $kind] w=$w l=$l"]
    if {[gmid::polarity $kind] eq "n"} {
        lappend lines "g$index 0 d$index density 0 $squares"
    } else {
        lappend lines "g$index d$index 0 density 0 $squares"
    }
    return $lines
}

proc gmid::mismatch::sweep_lines {} {
    variable sweep
    lassign $sweep first last step
    return [list "vsweep exponent 0 dc $first" "bdensity density 0 v=pow(10, v(exponent))"]
}

proc gmid::mismatch::control {files} {
    variable sweep
    set lines [list .control "set num_threads=1" set\ wr_singlescale set\ wr_vecnames "dc vsweep [join $sweep]"]
    dict for {file vectors} $files {
        lappend lines "wrdata $file [join $vectors]"
    }
    lappend lines .endc .end
    return $lines
}

# The nominal device of every geometry, for the current at the role's gm/ID
proc gmid::mismatch::nominal_deck {kit kind geometries} {
    set lines [list "Nominal $kind at each mismatch geometry"]
    lappend lines {*}[gmid::header $kit tt 0] {*}[gmid::mismatch::sweep_lines]
    set vectors {}
    set index 0
    foreach geometry $geometries {
        incr index
        lappend lines {*}[gmid::mismatch::device $kind $index $geometry]
        set inner [gmid::inner x$index $kind]
        lappend vectors v(d$index) $inner\[gm\] $inner\[id\]
    }
    lappend lines ".save [join $vectors]"
    lappend lines {*}[gmid::mismatch::control [dict create nominal.txt $vectors]]
    return $lines
}

# samples devices of one geometry with the kit's mismatch on; the kit draws
# each instance on its own
proc gmid::mismatch::samples_deck {kit kind geometry samples seed} {
    set lines [list "Mismatch samples of $kind at W/L [join $geometry /]"]
    lappend lines {*}[gmid::header $kit tt 1] ".option seed=$seed" {*}[gmid::mismatch::sweep_lines]
    set gates {}
    set thresholds {}
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines {*}[gmid::mismatch::device $kind $index $geometry]
        lappend gates v(d$index)
        lappend thresholds [gmid::inner x$index $kind]\[vth\]
    }
    lappend lines ".save [join $gates]" ".save [join $thresholds]"
    lappend lines {*}[gmid::mismatch::control [dict create vgs.txt $gates vth.txt $thresholds]]
    return $lines
}

proc gmid::mismatch::jobs {roles folder} {
    set settings [gmid::mismatch::settings $roles]
    set kit [dict get $roles kit]
    set geometries [dict get $settings geometries]
    set jobs {}
    foreach kind [dict keys $gmid::kinds] {
        lappend jobs [file join $folder $kind nominal] [gmid::mismatch::nominal_deck $kit $kind $geometries]
        foreach geometry $geometries {
            lappend jobs [file join $folder $kind [gmid::mismatch::geometry_name $geometry]] \
                [gmid::mismatch::samples_deck $kit $kind $geometry [dict get $settings samples] [dict get $settings seed]]
        }
    }
    return $jobs
}

# The rows of one sweep file, checked against the sweep's points
proc gmid::mismatch::sweep_data {run file count} {
    variable sweep
    lassign $sweep first last
    if {[catch {gmid::run::data [file join $run $file] $count} rows]} {
        error "gmid: mismatch run $run: $rows"
    }
    set points [gmid::mismatch::points]
    if {[llength $rows] != $points} {
        error "gmid: mismatch run $run: $file holds [llength $rows] sweep points, not $points"
    }
    if {abs([lindex $rows 0 0] - $first) > 1e-6 || abs([lindex $rows end 0] - $last) > 1e-6} {
        error "gmid: mismatch run $run: $file sweeps [lindex $rows 0 0] to [lindex $rows end 0], not $first to $last"
    }
    return $rows
}

# The sweep exponent at which one nominal device reaches the gm/ID target,
# on the side where gm/ID falls as the current rises
proc gmid::mismatch::target {run rows index gmid} {
    set column [expr {3 * $index - 2}]
    set values {}
    foreach row $rows {
        set gm [expr {abs([lindex $row [expr {$column + 1}]])}]
        set id [expr {abs([lindex $row [expr {$column + 2}]])}]
        lappend values [expr {$id > 0 ? double($gm) / $id : 0.0}]
    }
    for {set i [expr {[llength $values] - 2}]} {$i >= 0} {incr i -1} {
        set lower [lindex $values $i]
        set upper [lindex $values [expr {$i + 1}]]
        if {$lower >= $gmid && $upper <= $gmid} {
            set t [expr {$lower == $upper ? 0.0 : double($lower - $gmid) / ($lower - $upper)}]
            set a [lindex $rows $i 0]
            set b [lindex $rows [expr {$i + 1}] 0]
            return [expr {$a + $t * ($b - $a)}]
        }
    }
    set range [lsort -real $values]
    error "gmid: mismatch run $run: gm/ID $gmid is outside the nominal sweep of device $index, which spans [format %.3g [lindex $range 0]] to [format %.3g [lindex $range end]]"
}

# Every column of a sweep file at one exponent, by linear interpolation
proc gmid::mismatch::interpolate {rows exponent} {
    for {set i 0} {$i < [llength $rows] - 2} {incr i} {
        if {$exponent <= [lindex $rows [expr {$i + 1}] 0]} {
            break
        }
    }
    set a [lindex $rows $i]
    set b [lindex $rows [expr {$i + 1}]]
    set t [expr {double($exponent - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])}]
    set values {}
    foreach x [lrange $a 1 end] y [lrange $b 1 end] {
        lappend values [expr {$x + $t * ($y - $x)}]
    }
    return $values
}

# Sample standard deviation of the magnitudes
proc gmid::mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "gmid: a standard deviation needs two values or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + abs($value)}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + (abs($value) - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

proc gmid::mismatch::collect {roles folder out} {
    variable columns
    set settings [gmid::mismatch::settings $roles]
    set geometries [dict get $settings geometries]
    set samples [dict get $settings samples]
    set gmid [dict get $settings gmid]
    set tables {}
    foreach kind [dict keys $gmid::kinds] {
        set reference [file join $folder $kind nominal]
        set nominal [gmid::mismatch::sweep_data $reference nominal.txt [expr {1 + 3 * [llength $geometries]}]]
        set rows {}
        set index 0
        foreach geometry $geometries {
            incr index
            set exponent [gmid::mismatch::target $reference $nominal $index $gmid]
            set run [file join $folder $kind [gmid::mismatch::geometry_name $geometry]]
            set gates [gmid::mismatch::interpolate [gmid::mismatch::sweep_data $run vgs.txt [expr {$samples + 1}]] $exponent]
            set thresholds [gmid::mismatch::interpolate [gmid::mismatch::sweep_data $run vth.txt [expr {$samples + 1}]] $exponent]
            lassign $geometry w l
            set sigma_vgs [expr {1000 * [gmid::mismatch::sigma $gates]}]
            set sigma_vth [expr {1000 * [gmid::mismatch::sigma $thresholds]}]
            set avt [expr {$sigma_vgs * sqrt($w * $l)}]
            lappend rows [list $w $l $samples [format %.4f $sigma_vgs] [format %.4f $sigma_vth] \
                [format %.4f $avt] [format %.4f [expr {sqrt(2) * $avt}]]]
        }
        dict set tables $kind $rows
    }
    dict for {kind rows} $tables {
        gmid::table::write [file join $out mismatch $kind.tbl] gmid/mismatch.tcl \
            [dict create kind $kind seed [dict get $settings seed] gmid $gmid] $columns $rows
    }
}

# The largest single-device A_VT of a kind over its geometries, in mV um
proc gmid::mismatch::avt {out kind} {
    variable columns
    gmid::kind $kind
    set path [file join $out mismatch $kind.tbl]
    set table [gmid::table::read $path $columns]
    if {![dict exists $table kind] || [dict get $table kind] ne $kind} {
        error "gmid: table $path is not the mismatch table of $kind"
    }
    set largest {}
    foreach record [gmid::table::records $table] {
        set value [dict get $record avt_single]
        if {$value <= 0} {
            error "gmid: table $path holds an A_VT of $value at W/L [dict get $record w]/[dict get $record l]"
        }
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}
