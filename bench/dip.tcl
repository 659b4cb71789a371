# Restart of the bandgap after a supply dip, from the dip run

set here [file dirname [file normalize [info script]]]
source [file join $here settle.tcl]

namespace eval dip {
    variable columns {time vref vdd b e8 r1_replica x g vref_dc dip_end ramp_end}
    # the testbenches' replica current
    variable replica_current 1e-6
    # in the dip the branch current must fall under 1 % of the nominal
    # 3.03 uA, or the run does not test a restart
    variable off_current 0.0303e-6
    # time over which the branch current at the end is averaged
    variable span 5e-6
}

# Branch current in A of one sample, R1's drop over its replica's
proc dip::branch {sample} {
    variable replica_current
    set replica [dict get $sample r1_replica]
    if {!($replica > 0)} {
        error [format "R1's replica is at %g V at %g s, where it must be above zero" $replica [dict get $sample time]]
    }
    return [expr {([dict get $sample b] - [dict get $sample e8]) / $replica * $replica_current}]
}

# Mean branch current over the span before time
proc dip::branch_before {samples time} {
    variable span
    set values {}
    foreach sample $samples {
        set t [dict get $sample time]
        if {$t > $time - $span && $t <= $time} {
            lappend values [dip::branch $sample]
        }
    }
    if {![llength $values]} {
        error [format "the run holds no sample from %g to %g s" [expr {$time - $span}] $time]
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# The sample nearest to time, which must lie within the run
proc dip::sample_at {samples time} {
    if {$time < [dict get [lindex $samples 0] time] || $time > [dict get [lindex $samples end] time]} {
        error [format "%g s lies outside the run" $time]
    }
    set best {}
    foreach sample $samples {
        if {$best eq "" || abs([dict get $sample time] - $time) < abs([dict get $best time] - $time)} {
            set best $sample
        }
    }
    return $best
}

# The restart check: the core must be off at the end of the dip, and the
# figures after it are the branch current at the end of the run and
# VREF's settling from the end of the return ramp
proc dip::figures {path} {
    variable columns
    variable off_current
    set samples [settle::read $path $columns]
    set final [settle::constant $samples vref_dc]
    set dip_end [settle::constant $samples dip_end]
    set ramp_end [settle::constant $samples ramp_end]
    if {!($dip_end < $ramp_end)} {
        error [format "the dip ends at %g s, not before the return ramp ends at %g s" $dip_end $ramp_end]
    }

    set off [dip::branch_before $samples $dip_end]
    if {$off >= $off_current} {
        error [format "the branch current is still %.4g uA at the end of the dip, not under %.4g uA, so the core never stopped and the run tests no restart" \
            [expr {$off * 1e6}] [expr {$off_current * 1e6}]]
    }
    set end [dict get [lindex $samples end] time]
    set on [dip::branch_before $samples $end]
    set held [dip::sample_at $samples $dip_end]
    return [list \
        ibranch_dip_ua [format %.5f [expr {$off * 1e6}]] \
        x_dip_v [format %.4f [dict get $held x]] \
        g_dip_v [format %.4f [dict get $held g]] \
        vref_dip_v [format %.4f [dict get $held vref]] \
        ibranch_after_ua [format %.4f [expr {$on * 1e6}]] \
        settle_us [format %.4f [expr {1e6 * [settle::time $samples vref $ramp_end $final]}]]]
}

# tclsh bench/dip.tcl [FILE]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh bench/dip.tcl \[FILE\]"
        exit 2
    }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            puts stderr "dip: no file given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) dip.txt]
    }
    if {[catch {dip::figures $path} figures]} {
        puts stderr "dip: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
