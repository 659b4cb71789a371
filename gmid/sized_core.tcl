# Bandgap core with the sized mirror devices at their own drain voltages and an ideal loop

namespace eval gmid::sized_core {
    variable gain 1e6
    # With the gain above a closed loop holds VA on VB within microvolts, so
    # a larger error marks a sweep point that did not converge
    variable loop_error 1e-5
    # wrdata columns after the temperature
    variable saved {i(vm1) i(vm2) i(vm3) v(a) v(b) v(e8) v(vref) v(e3) v(g)}
    variable columns {temp current i3 vbe3 dvbe ptat share va vref gate}
    # M3's current over M1's is printed at these temperatures
    variable shown {-40 27 125}
}

# A sized device as its fingers, each one kit device or a stack of them in
# series from drain to source
proc gmid::sized_core::device {name size drain gate source bulk} {
    set kind [dict get $size kind]
    set stack [dict get $size stack]
    set length [dict get $size [expr {$stack == 1 ? "l" : "unit"}]]
    set width [format %.6g [dict get $size finger_w]]
    set lines {}
    for {set finger 1} {$finger <= [dict get $size fingers]} {incr finger} {
        set from $drain
        for {set part 1} {$part <= $stack} {incr part} {
            set to [expr {$part == $stack ? $source : "[string tolower $name]_${finger}_$part"}]
            lappend lines "x[string tolower $name]_${finger}_$part $from $gate $to $bulk [gmid::subckt $kind] w=$width l=$length"
            set from $to
        }
    }
    return $lines
}

# The deck of one corner. drawn gives the array's unit {w l}, the units of
# R1 and R2, the length of R2's short unit (empty for none), counted among
# its units, and the units of RS1, RS2 and RS3. The amplifier holds G so
# that VA = VB. Its bias puts G near the mirror's gate, and since the
# zero-current state has VA = VB = 0 it drives G there too, where the
# mirror conducts, so that state is no solution.
proc gmid::sized_core::deck {kit corner sized drawn} {
    variable gain
    variable saved
    set unit [dict get $drawn unit]
    set mirror [dict get $sized M1]
    set bias [expr {[dict get $drawn vdd] - [dict get $mirror degeneration] - [dict get $mirror vgs]}]
    set lines [list "Bandgap core with the sized mirror and an ideal loop at the $corner corner"]
    lappend lines {*}[gmid::header $kit $corner]
    lappend lines "vdd vdd 0 dc [dict get $drawn vdd]" \
        "xq1 0 0 a $gmid::core::pnp m=1" \
        "xq8 0 0 e8 $gmid::core::pnp m=[dict get $drawn ratio]" \
        "xq3 0 0 e3 $gmid::core::pnp m=1" \
        {*}[gmid::core::string_lines r1 b e8 [dict get $drawn r1] $unit]
    if {[dict get $drawn short] ne ""} {
        if {[dict get $drawn r2] < 2} {
            error "gmid: R2 of [dict get $drawn r2] units has no whole unit beside its short one"
        }
        lappend lines {*}[gmid::core::string_lines r2 vref r2s [expr {[dict get $drawn r2] - 1}] $unit] \
            "xr2s r2s e3 0 $gmid::core::resistor w=[dict get $unit w] l=[dict get $drawn short]"
    } else {
        lappend lines {*}[gmid::core::string_lines r2 vref e3 [dict get $drawn r2] $unit]
    }
    foreach {name drain} {M1 a M2 b M3 vref} {
        set index [string range $name 1 end]
        lappend lines {*}[gmid::core::string_lines rs$index vdd s$index [dict get $drawn rs $name] $unit] \
            {*}[gmid::sized_core::device $name [dict get $sized $name] d$index g s$index vdd] \
            "vm$index d$index $drain dc 0"
    }
    lappend lines "vbias bias 0 dc [format %.4f $bias]" \
        "eamp g bias b a $gain" \
        ".nodeset v(g)=[format %.4f $bias] v(a)=[format %.4f [dict get $drawn va]] v(b)=[format %.4f [dict get $drawn va]]" \
        .control "set num_threads=1" "set wr_singlescale" "option reltol = 1e-5"
    # A sweep that starts at -40 C from the nodeset can settle on a false
    # point, so each half starts at 27 C and each point from its neighbour
    lassign $gmid::core::grid first last step
    lappend lines "dc temp 27 $last $step" "wrdata hot.txt [join $saved]" \
        "dc temp 27 $first -$step" "wrdata cold.txt [join $saved]" .endc .end
    return $lines
}

# The rows of one corner's sweep: the branch current of M1, M3's current,
# VBE of Q3, delta-VBE (I2 R1), the drop that R2/R1 multiplies (I3 R1),
# M3's current over M1's, VA, VREF with R2 as drawn in the deck, and G
proc gmid::sized_core::rows {run ratio} {
    variable saved
    variable columns
    variable loop_error
    set name "sized core run $run"
    set data {}
    foreach half {cold hot} {
        if {[catch {gmid::run::data [file join $run $half.txt] [expr {[llength $saved] + 1}]} points]} {
            error "gmid: $name: $points"
        }
        # 27 C opens both halves
        if {$half eq "hot"} {
            set points [lrange $points 1 end]
        }
        lappend data {*}$points
    }
    set rows {}
    foreach point $data {
        foreach value $point {
            if {![gmid::table::finite $value]} {
                error "gmid: $name holds $value at [format %g [lindex $point 0]] C"
            }
        }
        lassign $point temp i1 i2 i3 va vb e8 vref e3 gate
        set temp [format %g $temp]
        if {abs($va - $vb) > $loop_error} {
            error "gmid: $name: v(a) - v(b) is [format %.3g [expr {$va - $vb}]] V at $temp C, so the loop is not closed"
        }
        foreach current [list $i1 $i2 $i3] {
            if {$current <= 0} {
                error "gmid: $name: a branch current at $temp C is $current A, so the core is off"
            }
        }
        set dvbe [expr {$vb - $e8}]
        lappend rows [list $temp [format %.6e $i1] [format %.6e $i3] [format %.9g $e3] \
            [format %.9g $dvbe] [format %.9g [expr {$dvbe * $i3 / $i2}]] [format %.7f [expr {$i3 / $i1}]] \
            [format %.9g $va] [format %.9g $vref] [format %.9g $gate]]
    }
    return [gmid::core::check_sweep $name $ratio $columns $rows]
}

# The sweep of every corner with the sized M1, M2 and M3, as a dict of
# corner to records in rising temperature. The runs go under the tables'
# folder, and a run whose deck is unchanged is not repeated.
proc gmid::sized_core::sweeps {state drawn} {
    set tables [dict get $state tables]
    set kit [dict get $state roles kit]
    set sized [dict get $state sized]
    set jobs {}
    foreach corner [dict keys $gmid::corners] {
        lappend jobs [file join $tables runs sized_core $corner] [gmid::sized_core::deck $kit $corner $sized $drawn]
    }
    gmid::run::all [gmid::run::stale $jobs]
    set sweeps {}
    foreach corner [dict keys $gmid::corners] {
        dict set sweeps $corner [gmid::sized_core::rows [file join $tables runs sized_core $corner] [dict get $drawn ratio]]
    }
    return $sweeps
}

# M3's current over M1's at the shown temperatures, {temp share} pairs
proc gmid::sized_core::shares {sweep} {
    variable shown
    set pairs {}
    foreach record $sweep {
        if {[lsearch -real $shown [dict get $record temp]] >= 0} {
            lappend pairs [dict get $record temp] [dict get $record share]
        }
    }
    if {[llength $pairs] != 2 * [llength $shown]} {
        error "gmid: the sized core sweep lacks one of [join $shown {, }] C"
    }
    return $pairs
}
