# The box bench on synthetic temperature sweeps with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
set scratch [file join $root build tests bench_box]
file delete -force $scratch
file mkdir $scratch

# Sweeps VREF and VCORE, given as expressions in temper, with ibranch as the
# current through a zero-volt source, and returns the wrdata file
proc sweep {case vref vcore ibranch {range {-40 125 1}} {vectors {v(vref) v(vcore) i(vsense)}}} {
    set path [file join $::scratch $case tempsweep.txt]
    harness::run_lines $case [list "Box sweep of $case" \
        "bref vref 0 v = $vref" "rref vref 0 1meg" \
        "bcore vcore 0 v = $vcore" "rcore vcore 0 1meg" \
        "bbranch 0 sense i = $ibranch" "vsense sense 0 dc 0" \
        .control "set num_threads=1" "dc temp $range" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path $vectors" .endc .end]
    return $path
}

# The figures that a run printed as a dict, or {} with the case failed
proc box {case args} {
    set figures [harness::figures $case [harness::script bench/box.tcl {*}$args]]
    if {[dict size $figures]} {
        harness::report $case/runs 1
    }
    return $figures
}

proc expect_refused {case pattern args} {
    harness::expect_refused_run $case $pattern [harness::script bench/box.tcl {*}$args]
}

# hand values

# Box of 1.2 (1 - a (T - peak)^2): the top is at the peak and the bottom
# at the end farther from it
proc parabola_box {a peak} {
    set distance [expr {max($peak + 40, 125 - $peak)}]
    set at_27 [expr {1.2 * (1 - $a * (27 - $peak) ** 2)}]
    return [expr {1.2 * $a * $distance ** 2 / ($at_27 * 165) * 1e6}]
}

set steady 3.03u

# a parabola with its top inside the range, and VCORE a straight 10 ppm/C
set path [sweep parabola "1.2*(1 - 2e-7*(temper-40)*(temper-40))" "1.0*(1 + 1e-5*(temper-27))" $steady]
set figures [box parabola $path]
if {[llength $figures]} {
    expect_near parabola/tempco [dict get $figures tempco_ppm] [parabola_box 2e-7 40] 1e-3
    expect_near parabola/peak [dict get $figures peak_c] 40 0
    expect_near parabola/vref27 [dict get $figures vref27_v] [expr {1.2 * (1 - 2e-7 * 169)}] 1e-6
    expect_near parabola/tempco_vcore [dict get $figures tempco_vcore_ppm] 10 1e-3
    expect_near parabola/ibranch [dict get $figures ibranch_min_ua] 3.03 1e-4
}
set good $path

# straight lines just past and just under 50 ppm/C, rising and falling
foreach {case slope side peak} {
    rising_over 50.5e-6 over 125
    falling_over -50.5e-6 over -40
    rising_under 49.5e-6 under 125
    falling_under -49.5e-6 under -40
} {
    set path [sweep $case "1.2*(1 + $slope*(temper-27))" "1.0" $steady]
    set figures [box $case $path]
    if {[llength $figures]} {
        set read [dict get $figures tempco_ppm]
        expect_near $case/tempco $read [expr {abs($slope) * 1e6}] 1e-3
        expect_true $case/side {$side eq "over" ? $read > 50 : $read < 50} "$read ppm/C"
        expect_near $case/peak [dict get $figures peak_c] $peak 0
    }
}

# the least ibranch, one degree wide at 100 C, on either side of the floor
foreach {case dip verdict} {floor/over 1.02u pass floor/under 1.00u fail} {
    set path [sweep $case "1.2" "1.0" "(temper > 99.5 && temper < 100.5) ? $dip : $steady"]
    if {$verdict eq "pass"} {
        set figures [box $case $path]
        if {[llength $figures]} {
            expect_near $case/least [dict get $figures ibranch_min_ua] 1.02 1e-4
        }
    } else {
        expect_refused $case "*ibranch is 1e-06 A at 100 C, under the floor*" $path
    }
}
expect_refused floor/option "*under the floor of 1.03e-06 A*" -min_ibranch 1.03e-6 [file join $scratch floor/over tempsweep.txt]
expect_refused floor/garbled_option "*not a current*" -min_ibranch 1uA $good

# the default file in SIGNOFF_DIR
set env(SIGNOFF_DIR) [file dirname $good]
set figures [box signoff_dir]
if {[llength $figures]} {
    expect_near signoff_dir/peak [dict get $figures peak_c] 40 0
}
unset env(SIGNOFF_DIR)
expect_refused no_signoff_dir "*SIGNOFF_DIR is not set*"

# input that must be refused
set lines [harness::lines_of $good]
proc variant {name lines} {
    set path [file join $::scratch $name.txt]
    harness::rewrite $path $lines
    return $path
}
expect_refused missing "*there is no file*" [file join $scratch nothing.txt]
expect_refused garbled "*line 51 of*holds '1.2x'*" [variant garbled [lreplace $lines 50 50 "[lindex $lines 50 0] 1.2x 1.0 3.03e-06"]]
expect_refused not_a_number "*holds 'nan'*" [variant not_a_number [lreplace $lines 50 50 "[lindex $lines 50 0] nan 1.0 3.03e-06"]]
expect_refused short_line "*holds 3 fields, not 4*" [variant short_line [lreplace $lines 50 50 [lrange [lindex $lines 50] 0 2]]]
expect_refused text_line "*holds 'Warning:'*" [variant text_line [linsert $lines 20 "Warning: singular matrix found"]]
expect_refused no_names "*begins with numbers*" [variant no_names [lrange $lines 1 end]]
expect_refused empty "*is empty*" [variant empty {}]
expect_refused names_only "*holds names but no rows*" [variant names_only [lrange $lines 0 0]]
expect_refused missing_point "*holds 165 points from -40 to 125 C*" [variant missing_point [lreplace $lines 68 68]]
expect_refused shifted_point "*point 68 of*is at 27.5*" [variant shifted_point [lreplace $lines 68 68 [lreplace [lindex $lines 68] 0 0 27.5]]]
expect_refused swapped "*should match 'vref'*" [variant swapped [lreplace $lines 0 0 "temp-sweep v(vcore) v(vref) i(vsense)"]]
expect_refused short_sweep "*holds 161 points from -40 to 120 C*" [sweep short_sweep "1.2" "1.0" $steady {-40 120 1}]
expect_refused three_columns "*names 3 columns, not 4*" [sweep three_columns "1.2" "1.0" $steady {-40 125 1} {v(vref) v(vcore)}]
expect_refused cold_reference "*value at 27 C is 0*" [sweep cold_reference "1.2" "temper > 26.5 && temper < 27.5 ? 0 : 1.0" $steady]

harness::finish
