# The sizing flow on the tables of make gmid, with a second simulation

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl
source gmid/report.tcl
set scratch [file join $root build tests gmid_flow]
file delete -force $scratch
file mkdir $scratch
set roles_path blocks/bandgap/roles.tcl
set tables build/gmid

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the committed sizes and tables are what the flow writes now
set state {}
if {[catch {gmid::size::run $roles_path $tables} state]} {
    harness::report flow/runs 0 $state
    harness::finish
    exit
}
harness::report flow/runs 1
gmid::report::sizes $state $roles_path $scratch/sizes.tcl
gmid::report::document $state $roles_path $scratch/sizing_tables.rst
expect_true flow/sizes_current {[read_text $scratch/sizes.tcl] eq [read_text blocks/bandgap/sizes.tcl]} \
    "blocks/bandgap/sizes.tcl differs from what the flow writes now; run make sizes"
expect_true flow/tables_current {[read_text $scratch/sizing_tables.rst] eq [read_text doc/sizing_tables.rst]} \
    "doc/sizing_tables.rst differs from what the flow writes now; run make sizes"
expect_true flow/sizes_named {[string match "# Written by gmid/size.tcl*" [read_text blocks/bandgap/sizes.tcl]]}

# second simulation

# M5 alone at the flow's W, L and VGS on its own bench bias must carry
# Id_need within 2 % and give 1.2 times its gm target within 2 %
set size [dict get $state sized M5]
set role [dict get $state roles roles M5]
set bench [dict get $state roles benches pair]
set kind [dict get $size kind]
set inner [gmid::inner xm $kind]
set source [expr {1.8 - [dict get $bench vsb]}]
set lines [list "Second simulation of the sized M5" {*}[gmid::header sky130A tt]]
lappend lines \
    "vs s 0 $source" \
    "vg g 0 [expr {$source - [dict get $size vgs]}]" \
    "vd d 0 [expr {$source - [dict get $bench vds]}]" \
    "vb b 0 1.8" \
    "xm d g s b [gmid::subckt $kind] w=[dict get $size w] l=[dict get $size l]" \
    ".control" "set num_threads=1" "op" \
    "print abs($inner\[id\]) abs($inner\[gm\])" \
    ".endc" ".end"
set output [harness::run_lines second_simulation $lines]
if {[regexp {abs\([^)]*\[id\]\)\s*=\s*(\S+)} $output -> id] && [regexp {abs\([^)]*\[gm\]\)\s*=\s*(\S+)} $output -> gm]} {
    set id_need [expr {1.2 * [dict get $role gm] / [dict get $role gmid]}]
    expect_near second/id [expr {$id / $id_need}] 1.0 0.02
    expect_near second/gm [expr {$gm / (1.2 * [dict get $role gm])}] 1.0 0.02
} else {
    harness::report second/ran 0 "no id or gm in the run: [string range $output end-400 end]"
}

# refusals

proc variant {name map} {
    global scratch roles_path
    set path $scratch/$name.tcl
    write_text $path [string map $map [read_text $roles_path]]
    return $path
}

# M3 with 0.45 V of degeneration has no room under VREF at 125 C
set path [variant m3_room {"current {i} gmid 15 degeneration 0.05\n        mode current gain {vt + i * r2}" "current {i} gmid 15 degeneration 0.45\n        mode current gain {vt + i * r2}"}]
expect_error refuse/m3 {*M3 is refused: it breaks the m3 headroom rule at * C, 1.8 V*} {gmid::size::run $path $tables}

# a load at gm/ID 5 sits too high under the pair
set path [variant load_low {"current {id(M5)} gmid 12" "current {id(M5)} gmid 5"}]
expect_error refuse/pair {*M5 is refused: it breaks the pair headroom rule at *} {gmid::size::run $path $tables}

set path [variant nokit {"kit sky130A" "kit nokit"}]
expect_error refuse/nokit {*kit 'nokit'*} {gmid::size::run $path $tables}
set path [variant unknown_device {"kind pfet_01v8_lvt bench pair group pair" "kind pfet_05v0 bench pair group pair"}]
expect_error refuse/unknown_device {*unknown device 'pfet_05v0'*} {gmid::size::run $path $tables}
set path [variant wrong_bench {"kind nfet_01v8 bench second" "kind nfet_01v8 bench mirror"}]
expect_error refuse/wrong_bench {*M7 is a nfet_01v8 on a bench of pfet_01v8*} {gmid::size::run $path $tables}
set path $scratch/garbled.tcl
write_text $path "kit sky130A\nroles \{ \{\n"
expect_error refuse/garbled {*is not a Tcl dict*} {gmid::size::run $path $tables}
expect_error refuse/missing {*role table * is missing*} {gmid::size::run $scratch/none.tcl $tables}
expect_error refuse/no_tables {*is missing; build it with make gmid*} {gmid::size::run $roles_path $scratch/empty}

harness::finish
