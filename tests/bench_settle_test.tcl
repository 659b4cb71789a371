# The start-up and dip benches' settling search and restart check on synthetic runs with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
set scratch [file join $root build tests bench_settle]
file delete -force $scratch
file mkdir $scratch

set final 1.2
set tau 5e-6
set step 0.01e-6

# A table as ngspice's wrdata writes it with one time column. Each column
# is a command prefix called with the time.
proc write_table {case header columns from to {interval 0.01e-6}} {
    set path [file join $::scratch $case.txt]
    set channel [open $path w]
    puts $channel [join $header]
    set count [expr {int(round(($to - $from) / $interval))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$from + $n * $interval}]
        set row [list [format %.12e $t]]
        foreach column $columns {
            lappend row [format %.12e [{*}$column $t]]
        }
        puts $channel [join $row]
    }
    close $channel
    return $path
}

proc constant {value t} {
    return $value
}

# Charges from start towards final with tau, from the ramp's end at zero
proc charge {start t} {
    return [expr {$::final + ($start - $::final) * exp(-max($t, 0) / $::tau)}]
}

# Settled, but outside the band between two times
proc bump {from to t} {
    if {$t > $from && $t < $to} {
        return [expr {$::final * 1.02}]
    }
    return $::final
}

# SF's gate: low, then at VDD from the given time on
proc gate {open t} {
    return [expr {$t >= $open ? 1.8 : 0.0}]
}

# VDD ramps to 1.8 V in 1 us from -1 us
proc supply {t} {
    return [expr {min(1.8, max(0.0, 1.8 * ($t + 1e-6) / 1e-6))}]
}

# P: at VDD until the start-up lets go at the given times, back at VDD
# in between
proc startup_p {falls t} {
    set high 1
    foreach {fall rise} $falls {
        if {$t >= $fall && ($rise eq "" || $t < $rise)} {
            set high 0
        }
    }
    return [expr {$high ? [supply $t] : 0.0}]
}

# R1's drop rises to 50 mV over 10 us
proc drop_rise {t} {
    return [expr {0.05 * min(1.0, max(0.0, $t / 10e-6))}]
}

set startup_header {time v(vref) v(vcore) v(vdd) v(xdut.sfg) v(xdut.s3) v(xdut.p) v(xdut.b) v(xdut.e8) vref_dc drop_dc ramp_end}

proc startup {case vref {open 60e-6} {to 100e-6} {dc ""} {falls {5e-6}} {drop_dc 0.05}} {
    if {$dc eq ""} {
        set dc $::final
    }
    return [write_table $case $::startup_header [list $vref $vref supply [list gate $open] {constant 1.75} \
        [list startup_p $falls] drop_rise {constant 0} [list constant $dc] [list constant $drop_dc] {constant 0}] -1e-6 $to]
}

proc figures {case script path} {
    return [harness::figures $case [harness::script $script $path]]
}

# from below: tau ln(100); from above with a 50 % step: tau ln(50)
foreach {case start want} [list below 0 [expr {$tau * log(100)}] above 1.8 [expr {$tau * log(50)}]] {
    set values [figures $case bench/settle.tcl [startup $case [list charge $start]]]
    if {[llength $values]} {
        expect_near $case/settle [dict get $values settle_us] [expr {$want * 1e6}] 0.01
        expect_near $case/vcore [dict get $values vcore_settle_us] [expr {$want * 1e6}] 0.01
    }
}

# a last excursion that ends just before and just after 50 us
foreach {case from to} {inside 30e-6 49.95e-6 past 30e-6 50.05e-6} {
    set values [figures $case bench/settle.tcl [startup $case [list bump $from $to]]]
    if {[llength $values]} {
        expect_near $case/settle [dict get $values settle_us] [expr {$to * 1e6}] 0.011
        expect_true $case/side {($case eq "inside") == ([dict get $values settle_us] <= 50)} [dict get $values settle_us]
    }
}

# within the band from the ramp's end on
set values [figures settled bench/settle.tcl [startup settled {constant 1.2}]]
if {[llength $values]} {
    expect_near settled/settle [dict get $values settle_us] 0 0
}

# edges of the band, 0.99 % and 1.01 % off, from above and below
foreach {case value} {edge_high_in 1.21188 edge_low_in 1.18812 edge_high_out 1.21212 edge_low_out 1.18788} {
    set path [startup $case [list constant $value]]
    if {[string match *_in $case]} {
        set values [figures $case bench/settle.tcl $path]
        if {[llength $values]} {
            expect_near $case/settle [dict get $values settle_us] 0 0
        }
    } else {
        harness::expect_refused_run $case "*outside 1 % of 1.2 V at the end*" [harness::script bench/settle.tcl $path]
    }
}

# the band is taken about the DC operating point, not the end of the run
harness::expect_refused_run dc_point "*outside 1 % of 1.25 V at the end*" \
    [harness::script bench/settle.tcl [startup dc_point [list charge 0] 60e-6 100e-6 1.25]]

# SF opens at 60 us, where VREF charges from 0 with tau; the last opening
# counts when SF's gate pulses
set values [figures opening bench/settle.tcl [startup opening [list charge 0] 60e-6]]
if {[llength $values]} {
    expect_near opening/time [dict get $values sf_open_us] 60 0.011
    expect_near opening/error [dict get $values vref_error_open_pct] [expr {-100 * exp(-60e-6 / $tau)}] 1e-4
    expect_near opening/vsd [dict get $values m3_vsd_open_v] [expr {1.75 - 1.2}] 1e-3
    expect_near opening/vdd [dict get $values vdd_open_v] 1.8 1e-9
}
proc pulse {t} {
    return [expr {($t >= 20e-6 && $t < 25e-6) || $t >= 70e-6 ? 1.8 : 0.0}]
}
set path [write_table pulse $startup_header {{charge 0} {charge 0} supply pulse {constant 1.75} {startup_p 5e-6} drop_rise
    {constant 0} {constant 1.2} {constant 0.05} {constant 0}} -1e-6 100e-6]
set values [figures pulse bench/settle.tcl $path]
if {[llength $values]} {
    expect_near pulse/last [dict get $values sf_open_us] 70 0.011
}
harness::expect_refused_run never_opens "*SF is still closed at the end of the run*" \
    [harness::script bench/settle.tcl [startup never_opens {constant 1.2} 200e-6]]
harness::expect_refused_run always_open "*SF never closed*" \
    [harness::script bench/settle.tcl [startup always_open {constant 1.2} -2e-6]]

# the start-up lets go at 5 us with half of R1's final drop, or again at
# 30 us with all of it; a start-up that never lets go, never runs, or a
# drop of zero at the operating point fails
set values [figures trip bench/settle.tcl [startup trip {constant 1.2}]]
if {[llength $values]} {
    expect_near trip/ratio [dict get $values startup_ratio] 0.5 0.002
}
set values [figures trip_again bench/settle.tcl [startup trip_again {constant 1.2} 60e-6 100e-6 "" {5e-6 20e-6 30e-6}]]
if {[llength $values]} {
    expect_near trip_again/last [dict get $values startup_ratio] 1.0 0.002
}
harness::expect_refused_run trip_held "*the start-up still pulls G at the end*" \
    [harness::script bench/settle.tcl [startup trip_held {constant 1.2} 60e-6 100e-6 "" {5e-6 20e-6}]]
harness::expect_refused_run trip_never "*the start-up never ran*" \
    [harness::script bench/settle.tcl [startup trip_never {constant 1.2} 60e-6 100e-6 "" {-2e-6}]]
harness::expect_refused_run trip_no_drop "*R1's drop at the DC operating point is 0 V*" \
    [harness::script bench/settle.tcl [startup trip_no_drop {constant 1.2} 60e-6 100e-6 "" {5e-6} 0]]

# garbled and missing runs
harness::expect_refused_run missing "*there is no file*" [harness::script bench/settle.tcl [file join $scratch none.txt]]
set path [write_table names {time v(vref) v(vcore) v(vdd) v(xdut.sfg) v(xdut.s3) v(xdut.p) v(xdut.b) v(xdut.e8) vref_final drop_dc ramp_end} \
    {{constant 1.2} {constant 1.2} supply {gate 60e-6} {constant 1.75} {startup_p 5e-6} drop_rise {constant 0}
    {constant 1.2} {constant 0.05} {constant 0}} -1e-6 100e-6]
harness::expect_refused_run names "*should match*vref_dc*" [harness::script bench/settle.tcl $path]
set path [write_table varying $startup_header \
    {{constant 1.2} {constant 1.2} supply {gate 60e-6} {constant 1.75} {startup_p 5e-6} drop_rise {constant 0}
    {charge 0} {constant 0.05} {constant 0}} -1e-6 100e-6]
harness::expect_refused_run varying "*vref_dc should hold one value*" [harness::script bench/settle.tcl $path]
set path [startup garbled {constant 1.2}]
harness::rewrite $path [lreplace [harness::lines_of $path] 50 50 "1e-6 1.2 1.2 nan 0 1.75 0 0.005 0 1.2 0.05 0"]
harness::expect_refused_run garbled "*not a number*" [harness::script bench/settle.tcl $path]
set path [startup backwards {constant 1.2}]
set lines [harness::lines_of $path]
harness::rewrite $path [lreplace $lines 50 51 [lindex $lines 51] [lindex $lines 50]]
harness::expect_refused_run backwards "*where time must rise*" [harness::script bench/settle.tcl $path]
set run [exec sh -c "unset SIGNOFF_DIR; tclsh bench/settle.tcl 2>&1; echo exit \$?"]
expect_true no_folder {[string match "*SIGNOFF_DIR is not set*exit 1" $run]} $run

# The dip: the core runs, stops in the dip and starts again after it,
# with VREF charging with tau from the return ramp's end at 10 us
set dip_header {time v(vref) v(vdd) v(xdut.b) v(xdut.e8) v(r1_replica) v(xdut.x) v(xdut.g) vref_dc dip_end ramp_end}

# R1's drop of a 3 uA branch over a 18 mV replica, or of the given
# current in the dip
proc drop {dip after t} {
    if {$t < 0} {
        return [expr {0.018 * 3}]
    }
    if {$t < 10e-6} {
        return [expr {0.018 * $dip * 1e6}]
    }
    return [expr {0.018 * $after * 1e6}]
}

proc recharge {t} {
    if {$t < 10e-6} {
        return 0.6
    }
    return [charge 0.6 [expr {$t - 10e-6}]]
}

proc dip_run {case dip after {vref recharge} {dip_end 9e-6} {replica 0.018}} {
    return [write_table $case $::dip_header [list $vref supply [list drop $dip $after] {constant 0} \
        [list constant $replica] {constant 0.55} {constant 0.01} {constant 1.2} [list constant $dip_end] {constant 10e-6}] \
        -20e-6 100e-6]
}

set values [figures dip bench/dip.tcl [dip_run dip 0 2.5e-6]]
if {[llength $values]} {
    expect_near dip/settle [dict get $values settle_us] [expr {$tau * log(50) * 1e6}] 0.01
    expect_near dip/after [dict get $values ibranch_after_ua] 2.5 1e-6
    expect_near dip/during [dict get $values ibranch_dip_ua] 0 1e-9
    expect_near dip/x [dict get $values x_dip_v] 0.55 1e-9
    expect_near dip/vref [dict get $values vref_dip_v] 0.6 1e-9
}

# a branch current just under and just over 1 % of 3.03 uA in the dip
set values [figures dip_low bench/dip.tcl [dip_run dip_low 0.0302e-6 2.5e-6]]
if {[llength $values]} {
    expect_near dip_low/during [dict get $values ibranch_dip_ua] 0.0302 1e-6
}
harness::expect_refused_run dip_high "*still 0.0304 uA at the end of the dip*" \
    [harness::script bench/dip.tcl [dip_run dip_high 0.0304e-6 2.5e-6]]

# no restart: the branch current stays off, and so does VREF
harness::expect_refused_run no_restart "*outside 1 % of 1.2 V at the end*" \
    [harness::script bench/dip.tcl [dip_run no_restart 0 0 {constant 0.6}]]

# a restart at a low current is printed for the row to judge
set values [figures restart_low bench/dip.tcl [dip_run restart_low 0 1.0e-6]]
if {[llength $values]} {
    expect_near restart_low/after [dict get $values ibranch_after_ua] 1.0 1e-6
}

harness::expect_refused_run dip_order "*not before the return ramp ends*" \
    [harness::script bench/dip.tcl [dip_run dip_order 0 2.5e-6 recharge 11e-6]]
harness::expect_refused_run dip_replica "*R1's replica is at 0 V*" \
    [harness::script bench/dip.tcl [dip_run dip_replica 0 2.5e-6 recharge 9e-6 0]]
harness::expect_refused_run dip_missing "*there is no file*" [harness::script bench/dip.tcl [file join $scratch none.txt]]
harness::expect_refused_run dip_columns "*columns*" [harness::script bench/dip.tcl [startup dip_columns {constant 1.2}]]

harness::finish
