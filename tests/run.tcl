# Runs every test file, prints each failure and the totals

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# file, and the program that runs it; a caller may name others and another
# list of known misses
set files [list \
    tests/params_test.tcl  $magic \
    tests/netlist_test.tcl tclsh \
    tests/dvbe_test.tcl    tclsh \
    tests/ring_lvs_test.tcl $magic \
    tests/runner_test.tcl  tclsh \
    tests/build_test.tcl   tclsh \
    tests/mirror_params_test.tcl $magic \
    tests/mirror_netlist_test.tcl tclsh \
    tests/mirror_bench_test.tcl tclsh \
    tests/mim_params_test.tcl $magic \
    tests/mim_netlist_test.tcl tclsh \
    tests/mim_bench_test.tcl tclsh \
    tests/res_noise_test.tcl tclsh \
    tests/res_params_test.tcl $magic \
    tests/res_netlist_test.tcl tclsh \
    tests/res_bench_test.tcl tclsh \
    tests/bandgap_cells_test.tcl tclsh \
    tests/bandgap_schematic_test.tcl tclsh \
    tests/gmid_dc_test.tcl tclsh \
    tests/gmid_noise_test.tcl tclsh \
    tests/gmid_pnp_test.tcl tclsh \
    tests/gmid_core_test.tcl tclsh \
    tests/gmid_mismatch_test.tcl tclsh \
    tests/gmid_size_test.tcl tclsh \
    tests/gmid_flow_test.tcl tclsh \
    tests/loop_gain_test.tcl tclsh \
    tests/bench_box_test.tcl tclsh \
    tests/bench_psrr_test.tcl tclsh \
    tests/bench_noise_test.tcl tclsh \
    tests/bench_loop_test.tcl tclsh \
    tests/bench_settle_test.tcl tclsh \
    tests/bandgap_bench_test.tcl tclsh \
    tests/gmid_loop_test.tcl tclsh \
    tests/gmid_tempco_test.tcl tclsh \
    tests/gmid_sized_core_test.tcl tclsh \
    tests/bandgap_layout_test.tcl tclsh \
    tests/cace_test.tcl tclsh \
    tests/datasheet_plots_test.tcl tclsh \
]

set misses_file tests/known_misses
if {[llength $argv] >= 1} {
    set misses_file [lindex $argv 0]
    set files [lrange $argv 1 end]
}

set misses {}
set channel [open $misses_file]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $channel

set passed 0
set failed 0
set unexpected {}
set seen {}
foreach {file program} $files {
    set start [clock milliseconds]
    set code [catch {exec -ignorestderr {*}$program $file 2>@1} output]
    set closing 0
    foreach line [split $output \n] {
        if {[regexp {^pass (\S+)} $line -> name]} {
            incr passed
        } elseif {[regexp {^FAIL ([^:\s]+):?\s*(.*)$} $line -> name detail]} {
            incr failed
            if {[dict exists $misses $name]} {
                lappend seen $name
                puts "known miss $name: $detail"
            } else {
                puts "FAIL $name: $detail"
                lappend unexpected $name
            }
        } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
            set closing 1
        }
    }
    # a file that crashed or stopped early fails as a whole
    if {!$closing} {
        incr failed
        lappend unexpected $file
        puts "FAIL $file: it stopped before its closing line\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    puts "[format %-26s $file] [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

# a listed miss that no longer fails is reported, so that the list is mended
dict for {name reason} $misses {
    if {$name ni $seen} {
        puts "listed miss $name did not fail: remove it from $misses_file"
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
