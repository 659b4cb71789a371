# Supply rejection at VREF and VCORE at 1 kHz from the AC run

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]

namespace eval psrr {
    variable frequency 1e3
    # relative distance at which a sweep point counts as 1 kHz itself
    variable tolerance 1e-6
}

# 20 log10 of |output| / |v(vdd)| of one row; the columns are those of the
# real part of each vector
proc psrr::gain_db {row column} {
    set supply [expr {hypot([lindex $row 1], [lindex $row 2])}]
    set output [expr {hypot([lindex $row $column], [lindex $row [expr {$column + 1}]])}]
    if {$supply == 0 || $output == 0} {
        error [format "at %g Hz |v(vdd)| is %g V and the output's magnitude %g V, where both must be above zero" \
            [lindex $row 0] $supply $output]
    }
    return [expr {20 * log10($output / $supply)}]
}

# Gain at 1 kHz, linear in log frequency between the two points around it
proc psrr::at_frequency {rows column} {
    variable frequency
    variable tolerance
    set previous {}
    foreach row $rows {
        set f [lindex $row 0]
        if {abs($f / $frequency - 1) <= $tolerance} {
            return [psrr::gain_db $row $column]
        }
        if {$previous ne "" && [lindex $previous 0] < $frequency && $f > $frequency} {
            set low [psrr::gain_db $previous $column]
            set high [psrr::gain_db $row $column]
            set fraction [expr {log($frequency / [lindex $previous 0]) / log($f / [lindex $previous 0])}]
            return [expr {$low + ($high - $low) * $fraction}]
        }
        set previous $row
    }
    error [format "the sweep runs from %g to %g Hz and does not hold %g Hz" [lindex $rows 0 0] [lindex $rows end 0] $frequency]
}

proc psrr::figures {path} {
    lassign [wrdata::table $path 7] names rows
    wrdata::expect_names $path $names {^frequency vdd vdd vref vref vcore vcore}
    set previous 0
    foreach row $rows {
        set f [lindex $row 0]
        if {!($f > $previous)} {
            error [format "'%s' has the frequency %g Hz after %g Hz, where the sweep must rise from above zero" $path $f $previous]
        }
        set previous $f
    }
    return [list \
        psrr_db [format %.4f [expr {-[psrr::at_frequency $rows 3]}]] \
        psrr_vcore_db [format %.4f [expr {-[psrr::at_frequency $rows 5]}]]]
}

# tclsh bench/psrr.tcl [FILE]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh bench/psrr.tcl \[FILE\]"
        exit 2
    }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            puts stderr "psrr: no file given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) ac.txt]
    }
    if {[catch {psrr::figures $path} figures]} {
        puts stderr "psrr: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
