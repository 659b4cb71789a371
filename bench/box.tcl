# Box tempco of VREF and VCORE from the DC temperature sweep

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here branch.tcl]

namespace eval box {
    variable first -40
    variable last 125
    variable reference 27
    # in C, for the sweep values as wrdata prints them
    variable tolerance 1e-3
}

# Box tempco in ppm/C and the temperature of the maximum of one column
proc box::tempco {temperatures values} {
    variable first
    variable last
    variable reference
    set at_reference [lindex $values [expr {$reference - $first}]]
    if {!($at_reference > 0)} {
        error "the value at $reference C is $at_reference V, which is not positive"
    }
    set high [lindex $values 0]
    set low $high
    set peak [lindex $temperatures 0]
    foreach temperature $temperatures value $values {
        if {$value > $high} {
            set high $value
            set peak $temperature
        }
        set low [expr {min($low, $value)}]
    }
    set ppm [expr {($high - $low) / ($at_reference * ($last - $first)) * 1e6}]
    return [list $ppm $peak $at_reference]
}

# Figures of the sweep file as a list of names and values
proc box::figures {path floor} {
    variable first
    variable last
    variable tolerance
    lassign [wrdata::table $path 4] names rows
    wrdata::expect_names $path $names {^temp vref vcore .}

    # the sweep, -40 to 125 C in 1 C steps
    set count [expr {$last - $first + 1}]
    if {[llength $rows] != $count} {
        lassign [lindex $rows 0] start
        lassign [lindex $rows end] end
        error "'$path' holds [llength $rows] points from [format %g $start] to [format %g $end] C, where a sweep from $first to $last C in 1 C steps holds $count"
    }
    set index 0
    foreach row $rows {
        set temperature [lindex $row 0]
        if {abs($temperature - ($first + $index)) > $tolerance} {
            error "point [expr {$index + 1}] of '$path' is at $temperature C, not at [expr {$first + $index}] C"
        }
        incr index
    }

    set temperatures {}
    set vref {}
    set vcore {}
    set currents {}
    foreach row $rows {
        lassign $row temperature reference core current
        lappend temperatures [expr {round($temperature)}]
        lappend vref $reference
        lappend vcore $core
        lappend currents $current
    }

    # the off state reports nothing
    set least [lindex $currents 0]
    set coldest [lindex $temperatures 0]
    foreach temperature $temperatures current $currents {
        if {$current < $least} {
            set least $current
            set coldest $temperature
        }
    }
    branch::check $least $floor "at $coldest C"

    lassign [box::tempco $temperatures $vref] tempco peak vref27
    lassign [box::tempco $temperatures $vcore] tempco_vcore
    return [list \
        tempco_ppm [format %.4f $tempco] \
        peak_c $peak \
        vref27_v [format %.6f $vref27] \
        tempco_vcore_ppm [format %.4f $tempco_vcore] \
        ibranch_min_ua [format %.4f [expr {$least * 1e6}]]]
}

# tclsh bench/box.tcl [-min_ibranch AMPS] [FILE]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set floor $branch::floor
    set path ""
    set arguments $argv
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-min_ibranch" && [llength $arguments]} {
            set arguments [lassign $arguments floor]
        } elseif {![string match -* $word] && $path eq ""} {
            set path $word
        } else {
            puts stderr "usage: tclsh bench/box.tcl \[-min_ibranch AMPS\] \[FILE\]"
            exit 2
        }
    }
    if {![string is double -strict $floor] || !($floor > 0)} {
        puts stderr "box: -min_ibranch '$floor' is not a current in A"
        exit 2
    }
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            puts stderr "box: no file given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) tempsweep.txt]
    }
    if {[catch {box::figures $path $floor} figures]} {
        puts stderr "box: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
