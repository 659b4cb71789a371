# The MIM capacitance bench against the model's formula

source tests/harness.tcl
source lib/common.tcl
source lib/mim_cap.tcl
set root [pwd]
set scratch [file join $root build tests mim_bench]
file delete -force $scratch
file mkdir $scratch

# Runs the bench with the default cell replaced by the named subcircuit, and
# returns cap_pf
proc bench {case cell includes} {
    return [harness::figure [harness::run_deck $case lib/bench/mim.sp mim_cap $cell $includes] cap_pf]
}

# Writes the netlist of a parameter set and returns its include line
proc schematic {case changes} {
    set params [dict merge [mim_cap::defaults] $changes]
    set file [file join $::scratch $case.spice]
    set channel [open $file w]
    puts -nonewline $channel [mim_cap::netlist mim_cap $params]
    close $channel
    return ".include $file"
}

# The kit's tt values: 2 fF/um2, and 0.15 um added to each side of a unit
proc hand_pf {changes} {
    set params [dict merge [mim_cap::defaults] $changes]
    set units [expr {[dict get $params rows] * [dict get $params columns]}]
    set w [expr {[dict get $params w] + 0.15}]
    set l [expr {[dict get $params l] + 0.15}]
    return [expr {$units * 2e-3 * $w * $l}]
}

# ideal capacitors: only TOP's capacitance counts
set ideal ".include $root/tests/cases/mim_ideal.spice"
expect_near ideal [bench ideal mim_ideal [list $ideal]] 3.3 0.001
expect_near ideal_bottom_not_counted [bench bottom mim_ideal_bottom [list $ideal]] 3.3 0.001
expect_near ideal_swapped [bench swapped mim_ideal_swapped [list $ideal]] 3.63 0.001

# kit model on netlists from parameters, against the formula within 0.2 %
set kit ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
set default_pf [hand_pf {}]
expect_near kit_default [bench kit_default mim_cap [list $kit ".include $root/build/cells/mim_cap.spice"]] \
    $default_pf [expr {0.002 * $default_pf}]
foreach {case changes} {
    kit_single {w 2 l 2 rows 1 columns 1}
    kit_uneven {w 5 l 12 rows 2 columns 3}
} {
    set want [hand_pf $changes]
    expect_near $case [bench $case mim_cap [list $kit [schematic $case $changes]]] $want [expr {0.002 * $want}]
}

# a missing or garbled cell must give no figure
expect_error missing_cell "no cap_pf*" {bench missing mim_cap [list $ideal]}
expect_error garbled_cell "no cap_pf*" {bench garbled mim_ideal_garbled [list $ideal]}

harness::finish
