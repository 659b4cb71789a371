# Noise tables of the gm/ID flow: input-referred noise per unit gate area

namespace eval gmid::noise {
    variable corner tt
    # bias points in VGS, from the weak-inversion plateau of every kind up to
    # the supply, which reaches gm/ID below 5 at every bench length
    variable start 0.1
    variable step 0.025
    variable top 1.8
    # .noise grid: ten points a decade, so that each stored frequency is a point
    variable points_per_decade 10
    variable low 10
    variable high 1e5
    # .noise clamps its squared gain at 1e-20 and its densities at 1e-38
    # V^2/Hz, so the drain current is sensed through 1 MOhm to keep a 10 um
    # gate in deep weak inversion (gm near 1e-14 S) far above both
    variable transresistance 1e6
    variable columns {l stack vgs gmid id sv_10 sv_100 sv_1k sv_10k sv_100k vn2}
    variable keys {kind bench corner temp vds vsb w_tb}
}

# The name of a bench at one temperature, with a minus written as m
proc gmid::noise::name {bench temp} {
    return [gmid::name $bench $temp]
}

proc gmid::noise::path {out bench temp} {
    return [file join $out noise [gmid::noise::name $bench $temp].tbl]
}

proc gmid::noise::folder {folder bench temp index} {
    return [file join $folder [gmid::noise::name $bench $temp] gate$index]
}

proc gmid::noise::biases {} {
    variable start
    variable step
    variable top
    set biases {}
    set count [expr {int(round(($top - $start) / $step))}]
    for {set point 0} {$point <= $count} {incr point} {
        lappend biases [format %.3f [expr {$start + $point * $step}]]
    }
    return $biases
}

# The drain current is sensed by a zero-volt source and turned into a voltage
# by a transresistance, so the output noise is the drain noise current and the
# gain from the gate source is gm times that resistance
proc gmid::noise::deck {kit kind gate w_tb vds vsb temp title} {
    variable corner
    variable points_per_decade
    variable low
    variable high
    variable transresistance
    lassign $gate l count unit
    set polarity [gmid::polarity $kind]
    set lines [list $title {*}[gmid::header $kit $corner] ".temp $temp"]
    foreach line [gmid::dc::sources $polarity $vds $vsb] {
        if {[string match "vgate *" $line]} {
            append line " ac 1"
        }
        if {![regexp {^v(gate|drain)(up|down)} $line]} {
            lappend lines $line
        }
    }
    lappend lines "vsense d sensed dc 0" "hsense out 0 vsense $transresistance"
    lappend lines {*}[gmid::dc::stack xg $kind $count $unit $w_tb sensed g]

    # one .noise run per bias point, each appended to the gate's data files
    set drain [gmid::inner xgd$count $kind]
    set source [gmid::inner xgd1 $kind]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set first 1
    foreach vgs [gmid::noise::biases] {
        lappend lines \
            "alter vgate dc = $vgs" \
            "noise v(out) vgate dec $points_per_decade $low $high" \
            "let vgs = $vgs" \
            "let id = [gmid::dc::magnitude $polarity "$drain\[id\]"]" \
            "let source = [gmid::dc::magnitude $polarity "$source\[id\]"]" \
            "wrdata totals.txt vgs id source onoise_total" \
            "setplot previous" \
            "wrdata spectra.txt onoise_spectrum" \
            "ac lin 1 $low $low" \
            "let gain = [gmid::dc::magnitude $polarity "real(v(out))"]" \
            "wrdata gains.txt gain"
        if {$first} {
            lappend lines "set appendwrite"
            set first 0
        }
    }
    lappend lines .endc .end
    return $lines
}

proc gmid::noise::jobs {roles folder} {
    variable corner
    set kit [dict get $roles kit]
    set w_tb [dict get $roles w_tb]
    set jobs {}
    dict for {bench setting} [dict get $roles benches] {
        set kind [dict get $setting kind]
        foreach temp $gmid::temperatures {
            set index 0
            foreach gate [gmid::roles::gates $roles $bench] {
                incr index
                set run [gmid::noise::folder $folder $bench $temp $index]

                # appended files of an earlier build must not add to this one's
                file delete -force {*}[lmap file {totals spectra gains} {file join $run $file.txt}]
                lassign $gate l count unit
                set title "gm/ID noise bench $bench ($kind), $count x $unit um at $corner, $temp C"
                lappend jobs $run [gmid::noise::deck $kit $kind $gate $w_tb \
                    [dict get $setting vds] [dict get $setting vsb] $temp $title]
            }
        }
    }
    return $jobs
}

# The rows of one gate's run. ngspice writes the plot's first vector ahead of
# the totals, so the totals hold five columns with VGS second. The densities
# are the drain noise over gm squared, with gm the real part of the gain at
# 10 Hz. The gain that .noise divides by for its input noise also holds the
# gate to drain capacitance, which in weak inversion outgrows gm and would
# understate the noise. Stack points whose two ends carry different currents
# are dropped as in the DC tables.
proc gmid::noise::rows {run gate w_tb} {
    variable points_per_decade
    variable low
    variable high
    variable transresistance
    lassign $gate l count unit
    set name "noise run $run ($count x $unit um)"
    set biases [gmid::noise::biases]
    set area [expr {$w_tb * $l}]
    foreach file {totals spectra gains} width {5 2 2} {
        if {[catch {gmid::run::data [file join $run $file.txt] $width} $file]} {
            error "gmid: $name: [set $file]"
        }
    }
    set decades [expr {int(round(log10($high / $low)))}]
    set block [expr {$decades * $points_per_decade + 1}]
    set expected [llength $biases]
    if {[llength $totals] != $expected || [llength $gains] != $expected || [llength $spectra] != $expected * $block} {
        error "gmid: $name holds [llength $totals] totals, [llength $gains] gains and [llength $spectra] spectrum points, not $expected, $expected and [expr {$expected * $block}]"
    }

    set rows {}
    set number -1
    foreach total $totals gain $gains vgs $biases {
        incr number
        foreach value [list {*}$total {*}$gain] {
            if {![gmid::table::finite $value]} {
                error "gmid: $name holds '$value' at VGS = $vgs"
            }
        }
        lassign $total scale bias id source output_total
        if {abs($bias - $vgs) > 1e-6 || abs([lindex $gain 0] / $low - 1) > 1e-6} {
            error "gmid: $name has VGS = $bias and a gain at [lindex $gain 0] Hz where $vgs V and $low Hz were run"
        }
        set gm [expr {[lindex $gain 1] / $transresistance}]
        set densities {}
        for {set decade 0} {$decade <= $decades} {incr decade} {
            lassign [lindex $spectra [expr {$number * $block + $decade * $points_per_decade}]] frequency output
            set want [expr {$low * 10 ** $decade}]
            if {![gmid::table::finite $frequency] || ![gmid::table::finite $output] || $output < 0} {
                error "gmid: $name holds '$frequency $output' in its spectrum at VGS = $vgs"
            }
            if {abs($frequency / $want - 1) > 1e-6} {
                error "gmid: $name has a spectrum point at $frequency Hz where $want Hz belongs, at VGS = $vgs"
            }
            lappend densities [expr {($output / $transresistance / $gm) ** 2 * $area}]
        }
        if {$id <= 0 || $gm <= 0 || abs($id - $source) > $gmid::dc::agreement * $id} {
            set rows {}
            continue
        }
        lappend rows [list $l $count $vgs [expr {$gm / $id}] $id {*}$densities \
            [expr {($output_total / $transresistance / $gm) ** 2 * $area}]]
    }
    if {[llength $rows] < 2} {
        error "gmid: $name never carries one current through its devices"
    }
    return $rows
}

proc gmid::noise::collect {roles folder out} {
    variable corner
    variable columns
    set w_tb [dict get $roles w_tb]
    set tables {}
    dict for {bench setting} [dict get $roles benches] {
        foreach temp $gmid::temperatures {
            set rows {}
            set index 0
            foreach gate [gmid::roles::gates $roles $bench] {
                incr index
                lappend rows {*}[gmid::noise::rows [gmid::noise::folder $folder $bench $temp $index] $gate $w_tb]
            }
            set header [dict create kind [dict get $setting kind] bench $bench corner $corner temp $temp \
                vds [dict get $setting vds] vsb [dict get $setting vsb] w_tb $w_tb]
            lappend tables [gmid::noise::path $out $bench $temp] $header $rows
        }
    }
    foreach {path header rows} $tables {
        gmid::table::write $path gmid/noise.tcl $header $columns $rows
    }
}

# lookups

proc gmid::noise::read {path} {
    variable columns
    variable keys
    set table [gmid::table::read $path $columns]
    foreach key $keys {
        if {![dict exists $table $key]} {
            error "gmid: table $path has no '$key'"
        }
    }
    gmid::kind [dict get $table kind]
    set w_tb [dict get $table w_tb]
    if {![string is double -strict $w_tb] || $w_tb <= 0} {
        error "gmid: table $path has a bench width of '$w_tb'"
    }
    set number 0
    foreach row [dict get $table rows] {
        incr number
        foreach value $row column [dict get $table columns] {
            if {![gmid::table::finite $value] || $value < 0} {
                error "gmid: table $path, row $number holds $column = $value; a noise table holds finite values of at least 0"
            }
        }
    }
    return [gmid::table::indexed $table]
}

# The table of one bench and temperature, which must say so in its header
proc gmid::noise::table {out bench temp} {
    variable corner
    if {![string is double -strict $temp]} {
        error "gmid: the noise table's temperature '$temp' is not a number"
    }
    set path [gmid::noise::path $out $bench $temp]
    set table [gmid::noise::read $path]
    if {[dict get $table bench] ne $bench || [dict get $table corner] ne $corner
            || ![string is double -strict [dict get $table temp]] || [dict get $table temp] != $temp} {
        error "gmid: table $path holds bench [dict get $table bench] at [dict get $table corner], [dict get $table temp] C, not bench $bench at $corner, $temp C"
    }
    return $table
}

# Every column at one L and gm/ID, taken on the side of the gm/ID peak where
# gm/ID falls as VGS rises. The current and the noise figures span decades,
# so they are interpolated in their logarithms and the rest linearly.
proc gmid::noise::at {table l gmid} {
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "gmid: gm/ID '$gmid' is not a positive number"
    }
    set points [gmid::table::sweep $table $l]
    if {[llength $points] < 2} {
        error "gmid: the noise table holds a single point at L = $l um"
    }
    set values [lmap point $points {dict get $point gmid}]
    set peak 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $peak]} {
            set peak $i
        }
    }
    set highest [lindex $values $peak]
    set lowest [tcl::mathfunc::min {*}[lrange $values $peak end]]
    if {$gmid > $highest || $gmid < $lowest} {
        error "gmid: gm/ID $gmid is outside the noise table at L = $l um, which spans [format %.3g $lowest] to [format %.3g $highest]"
    }

    # first pair past the peak that brackets the value
    for {set i $peak} {$i < [llength $values] - 1} {incr i} {
        set upper [lindex $values $i]
        set lower [lindex $values [expr {$i + 1}]]
        if {$gmid <= max($upper, $lower) && $gmid >= min($upper, $lower)} {
            break
        }
    }
    set a [lindex $points $i]
    set b [lindex $points [expr {$i + 1}]]
    set t [expr {$upper == $lower ? 0.0 : double($upper - $gmid) / ($upper - $lower)}]
    set result {}
    foreach column [dict get $table columns] {
        set x [dict get $a $column]
        set y [dict get $b $column]
        if {$column eq "gmid"} {
            dict set result $column $gmid
        } elseif {$column ni {l stack vgs} && $x > 0 && $y > 0} {
            dict set result $column [expr {exp(log($x) + $t * (log($y) - log($x)))}]
        } else {
            dict set result $column [expr {$x + $t * ($y - $x)}]
        }
    }
    return $result
}
