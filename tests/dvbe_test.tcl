# The delta-VBE bench against a hand calculation

source tests/harness.tcl
set root [pwd]
set scratch [file join $root build tests dvbe]
file delete -force $scratch

# Runs the bench with the array replaced by the named subcircuit, and
# returns dvbe_ratio. A run that prints no figure raises an error.
proc bench {case cell temperature includes} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set channel [open lib/bench/pnp.sp]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] ".temp $temperature"]
    foreach include $includes {
        lappend deck $include
    }
    foreach line [lrange $lines 1 end] {
        lappend deck [regsub {\mpnp_array$} $line $cell]
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output
    set channel [open [file join $folder run.txt] w]
    puts $channel $output
    close $channel
    if {![regexp {dvbe_ratio\s*=\s*(\S+)} $output -> value]} {
        error "no dvbe_ratio in the run of $case"
    }
    return $value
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
