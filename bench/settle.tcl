# Settling of VREF after a VDD ramp, and the moment SF opens, from the start-up run

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]

namespace eval settle {
    # VREF's band about its DC operating point
    variable band 0.01
    # SF counts as open once its gate is above this share of VDD
    variable gate_share 0.5
    variable columns {time vref vcore vdd sfg s3 p b e8 vref_dc drop_dc ramp_end}
}

# The table that the start-up testbench writes with one time column, as a
# list of dicts by column name
proc settle::read {path columns} {
    lassign [wrdata::table $path [llength $columns]] names rows
    set patterns [list "^[lindex $columns 0]\$"]
    foreach name [lrange $columns 1 end] {
        lappend patterns "^(v\\((\[^.)\]*\\.)?)?$name\\)?\$"
    }
    wrdata::expect_names $path $names $patterns

    set samples {}
    set previous {}
    foreach row $rows {
        set sample {}
        foreach name $columns value $row {
            dict set sample $name $value
        }
        if {$previous ne "" && !([dict get $sample time] > $previous)} {
            error [format "'%s' has the time %g s after %g s, where time must rise" $path [dict get $sample time] $previous]
        }
        set previous [dict get $sample time]
        lappend samples $sample
    }
    return $samples
}

# One value of a column that must be constant
proc settle::constant {samples name} {
    set value [dict get [lindex $samples 0] $name]
    foreach sample $samples {
        if {[dict get $sample $name] != $value} {
            error "the column $name should hold one value, but holds $value and [dict get $sample $name]"
        }
    }
    return $value
}

# Time from start until the signal last enters the band of final, and
# stays in it to the end of the samples. Zero when it is in the band from
# start on. The entry is interpolated on the edge of the band it crossed.
proc settle::time {samples name start final} {
    variable band
    if {!($final > 0)} {
        error "VREF's DC operating point is $final V, where it must be above zero"
    }
    set half [expr {$band * $final}]
    set last_out -1
    set index -1
    foreach sample $samples {
        incr index
        if {abs([dict get $sample $name] - $final) > $half} {
            set last_out $index
        }
    }
    set end [dict get [lindex $samples end] time]
    if {$end <= $start} {
        error [format "the run ends at %g s, before the ramp ends at %g s" $end $start]
    }
    if {$last_out == [llength $samples] - 1} {
        error [format "%s is outside %g %% of %.6g V at the end of the run, %g s" \
            $name [expr {100 * $band}] $final $end]
    }
    if {$last_out < 0} {
        return 0.0
    }

    set before [lindex $samples $last_out]
    set after [lindex $samples [expr {$last_out + 1}]]
    set v0 [dict get $before $name]
    set v1 [dict get $after $name]
    set edge [expr {$v0 > $final ? $final + $half : $final - $half}]
    set t0 [dict get $before time]
    set t1 [dict get $after time]
    set entry [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
    return [expr {max(0.0, $entry - $start)}]
}

# The last time SF's gate rises through its share of VDD, with VREF's
# error in percent of final, M3's source-drain voltage and VDD there. SF's
# gate must end high.
proc settle::opening {samples final} {
    variable gate_share
    set last [lindex $samples end]
    if {[dict get $last sfg] <= $gate_share * [dict get $last vdd]} {
        error [format "SF is still closed at the end of the run, %g s: its gate is at %.3f V with VDD at %.3f V" \
            [dict get $last time] [dict get $last sfg] [dict get $last vdd]]
    }
    set found {}
    set previous {}
    foreach sample $samples {
        if {$previous ne ""} {
            set level0 [expr {[dict get $previous sfg] - $gate_share * [dict get $previous vdd]}]
            set level1 [expr {[dict get $sample sfg] - $gate_share * [dict get $sample vdd]}]
            if {$level0 <= 0 && $level1 > 0} {
                set found [list $previous $sample [expr {-$level0 / ($level1 - $level0)}]]
            }
        }
        set previous $sample
    }
    if {![llength $found]} {
        error "SF's gate is high from the first sample on, so SF never closed for the start-up"
    }
    lassign $found previous sample fraction
    set values {}
    foreach name {time vref vdd s3 vcore} {
        set v0 [dict get $previous $name]
        dict set values $name [expr {$v0 + $fraction * ([dict get $sample $name] - $v0)}]
    }
    return [dict create \
        time [dict get $values time] \
        error_pct [expr {100 * ([dict get $values vref] / $final - 1)}] \
        m3_vsd [expr {[dict get $values s3] - [dict get $values vcore]}] \
        vdd [dict get $values vdd]]
}

# R1's drop where the start-up last lets go, when P falls through half of
# VDD, over its drop at the DC operating point
proc settle::trip {samples} {
    set drop_dc [settle::constant $samples drop_dc]
    if {!($drop_dc > 0)} {
        error [format "R1's drop at the DC operating point is %g V, where it must be above zero" $drop_dc]
    }
    set last [lindex $samples end]
    if {[dict get $last p] >= 0.5 * [dict get $last vdd]} {
        error [format "the start-up still pulls G at the end of the run: P is at %.3f V with VDD at %.3f V" \
            [dict get $last p] [dict get $last vdd]]
    }
    set found {}
    set previous {}
    foreach sample $samples {
        if {$previous ne ""} {
            set level0 [expr {[dict get $previous p] - 0.5 * [dict get $previous vdd]}]
            set level1 [expr {[dict get $sample p] - 0.5 * [dict get $sample vdd]}]
            if {$level0 > 0 && $level1 <= 0} {
                set found [list $previous $sample [expr {$level0 / ($level0 - $level1)}]]
            }
        }
        set previous $sample
    }
    if {![llength $found]} {
        error "P never rises above half of VDD, so the start-up never ran"
    }
    lassign $found previous sample fraction
    set drops {}
    foreach one [list $previous $sample] {
        lappend drops [expr {[dict get $one b] - [dict get $one e8]}]
    }
    lassign $drops drop0 drop1
    return [expr {($drop0 + $fraction * ($drop1 - $drop0)) / $drop_dc}]
}

proc settle::figures {path} {
    variable columns
    set samples [settle::read $path $columns]
    set final [settle::constant $samples vref_dc]
    set ramp_end [settle::constant $samples ramp_end]
    set open [settle::opening $samples $final]
    return [list \
        settle_us [format %.4f [expr {1e6 * [settle::time $samples vref $ramp_end $final]}]] \
        vcore_settle_us [format %.4f [expr {1e6 * [settle::time $samples vcore $ramp_end $final]}]] \
        sf_open_us [format %.4f [expr {1e6 * [dict get $open time]}]] \
        vref_error_open_pct [format %.5f [dict get $open error_pct]] \
        m3_vsd_open_v [format %.4f [dict get $open m3_vsd]] \
        vdd_open_v [format %.4f [dict get $open vdd]] \
        startup_ratio [format %.4f [settle::trip $samples]]]
}

# tclsh bench/settle.tcl [FILE]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh bench/settle.tcl \[FILE\]"
        exit 2
    }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            puts stderr "settle: no file given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $env(SIGNOFF_DIR) startup.txt]
    }
    if {[catch {settle::figures $path} figures]} {
        puts stderr "settle: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
