# The delta-VBE bench against a hand calculation

source tests/harness.tcl
set root [pwd]
set scratch [file join $root build tests dvbe]
file delete -force $scratch

# Runs the bench with the array replaced by the named subcircuit, and
# returns dvbe_ratio
proc bench {case cell temperature includes} {
    set output [harness::run_deck $case lib/bench/pnp.sp pnp_array $cell [list ".temp $temperature" {*}$includes]]
    return [harness::figure $output dvbe_ratio]
}

set ideal ".include $root/tests/cases/pnp_ideal.spice"

# ideal units: VT ln 8 exactly, at every temperature
foreach temperature {-40 27 125} {
    expect_near ideal_ratio8_at_$temperature [bench ratio8_$temperature ideal_ratio8 $temperature [list $ideal]] 1.0 0.001
}

# ratio 4 reads ln 4 / ln 8, and swapped units read -1
expect_near ideal_ratio4 [bench ratio4 ideal_ratio4 27 [list $ideal]] [expr {log(4) / log(8)}] 0.001
expect_near ideal_swapped [bench swapped ideal_swapped 27 [list $ideal]] -1.0 0.001

# kit model, array as built: VT ln 8 is 53.8 mV at 27 C, the figure near 1
set kit ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
set built ".include $root/build/cells/pnp_array.spice"
expect_near kit_tt_27 [bench kit_tt_27 pnp_array 27 [list $kit $built]] 1.0 0.03

# a missing or garbled array must give no figure
expect_error missing_array "no dvbe_ratio*" {bench missing pnp_array 27 [list $ideal]}
expect_error garbled_array "no dvbe_ratio*" {bench garbled ideal_garbled 27 [list $ideal]}

harness::finish
