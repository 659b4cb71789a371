# The supply rejection bench on synthetic AC runs with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
set scratch [file join $root build tests bench_psrr]
file delete -force $scratch
file mkdir $scratch

# Runs VDD with AC 1 into the lines, which set VREF and VCORE, and returns
# the wrdata file
proc ac_run {case lines {sweep {dec 10 10 1e6}}} {
    set path [file join $::scratch $case ac.txt]
    harness::run_lines $case [list "Supply rejection of $case" "vdd vdd 0 dc 1.8 ac 1" {*}$lines \
        .control "set num_threads=1" "ac $sweep" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v(vdd) v(vref) v(vcore)" .endc .end]
    return $path
}

# The figures that a run printed as a dict, or {} with the case failed
proc psrr {case args} {
    set figures [harness::figures $case [harness::script bench/psrr.tcl {*}$args]]
    if {[dict size $figures]} {
        harness::report $case/runs 1
    }
    return $figures
}

proc expect_refused {case pattern args} {
    harness::expect_refused_run $case $pattern [harness::script bench/psrr.tcl {*}$args]
}

# hand values

# Corner frequency of the RC low-pass whose attenuation at 1 kHz is the
# given rejection in dB
proc corner_for {rejection} {
    set gain [expr {10 ** (-$rejection / 20.0)}]
    return [expr {1e3 / sqrt(1 / $gain ** 2 - 1)}]
}

proc rc {name from to rejection} {
    set r 1e6
    set c [expr {1 / (2 * acos(-1) * $r * [corner_for $rejection])}]
    return [list "r$name $from $to $r" "c$name $to 0 $c"]
}

# dividers of 1/1000 and 1/100, with 1 kHz a point of the sweep
set divider [ac_run divider {"rtop vdd vref 999k" "rbottom vref 0 1k" "ecore vcore 0 vdd 0 0.01"}]
set figures [psrr divider $divider]
if {[llength $figures]} {
    expect_near divider/vref [dict get $figures psrr_db] 60 1e-3
    expect_near divider/vcore [dict get $figures psrr_vcore_db] 40 1e-3
}

# RC low-passes just under and just over 50 dB, swapped between VREF and
# VCORE, on a sweep whose points miss 1 kHz
foreach {case first second} {under 49.9 50.1 over 50.1 49.9} {
    set path [ac_run rc_$case [list {*}[rc ref vdd vref $first] {*}[rc core vdd vcore $second]] {dec 7 13 1e6}]
    set figures [psrr rc_$case $path]
    if {[llength $figures]} {
        set read [dict get $figures psrr_db]
        expect_near rc_$case/vref $read $first 0.01
        expect_near rc_$case/vcore [dict get $figures psrr_vcore_db] $second 0.01
        expect_true rc_$case/side {$case eq "under" ? $read < 50 : $read > 50} "$read dB"
    }
}

# VREF that gains on VDD reads negative
set figures [psrr gain [ac_run gain {"eref vref 0 vdd 0 2" "ecore vcore 0 vdd 0 0.5"}]]
if {[llength $figures]} {
    expect_near gain/vref [dict get $figures psrr_db] [expr {-20 * log10(2)}] 1e-3
    expect_near gain/vcore [dict get $figures psrr_vcore_db] [expr {20 * log10(2)}] 1e-3
}

# the default file in SIGNOFF_DIR
set env(SIGNOFF_DIR) [file dirname $divider]
set figures [psrr signoff_dir]
if {[llength $figures]} {
    expect_near signoff_dir/vref [dict get $figures psrr_db] 60 1e-3
}
unset env(SIGNOFF_DIR)
expect_refused no_signoff_dir "*SIGNOFF_DIR is not set*"

# sweeps that miss 1 kHz
expect_refused below_1k "*runs from 10 to 500 Hz and does not hold 1000 Hz*" \
    [ac_run below_1k {"rtop vdd vref 999k" "rbottom vref 0 1k" "rcore vcore 0 1k"} {dec 10 10 500}]
expect_refused above_1k "*runs from 2000 to 1e+06 Hz and does not hold 1000 Hz*" \
    [ac_run above_1k {"rtop vdd vref 999k" "rbottom vref 0 1k" "rcore vcore 0 1k"} {dec 10 2e3 1e6}]

# input that must be refused
set lines [harness::lines_of $divider]
proc variant {name lines} {
    set path [file join $::scratch $name.txt]
    harness::rewrite $path $lines
    return $path
}
set row [lindex $lines 21]
expect_refused missing "*there is no file*" [file join $scratch nothing.txt]
expect_refused garbled "*line 22 of*holds '1.0e-3x'*" [variant garbled [lreplace $lines 21 21 [lreplace $row 3 3 1.0e-3x]]]
expect_refused not_a_number "*holds '-nan'*" [variant not_a_number [lreplace $lines 21 21 [lreplace $row 3 3 -nan]]]
expect_refused real_only "*holds 4 fields, not 7*" [variant real_only [lreplace $lines 21 21 [lrange $row 0 3]]]
expect_refused no_names "*begins with numbers*" [variant no_names [lrange $lines 1 end]]
expect_refused swapped "*should match 'vref'*" \
    [variant swapped [lreplace $lines 0 0 "frequency v(vdd) v(vdd) v(vcore) v(vcore) v(vref) v(vref)"]]
expect_refused falling "*after*where the sweep must rise*" [variant falling [lreplace $lines 21 22 [lindex $lines 22] $row]]
expect_refused no_supply "*|v(vdd)| is 0 V*" [variant no_supply [lreplace $lines 21 21 [lreplace $row 1 2 0 0]]]

harness::finish
