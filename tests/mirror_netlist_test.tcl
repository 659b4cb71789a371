# Mirror netlists and rows written from parameters alone

source tests/harness.tcl
source lib/common.tcl
source lib/mirror_pair.tcl

proc params {changes} {
    return [mirror_pair::check [dict merge [mirror_pair::defaults] $changes]]
}

# device lines whose drain, gate, source and bulk are the given nets
proc devices {netlist drain gate source} {
    return [regexp -all -line "^X\\S+ $drain $gate $source B sky130_fd_pr__\\S+ w=\\S+ l=\\S+\$" $netlist]
}

proc dummies {netlist} {
    return [regexp -all -line {^XDUMMY\d+ B B B B sky130_fd_pr__\S+ w=\S+ l=\S+$} $netlist]
}

# ports, devices on each net, dummies
foreach {case changes ports each} {
    default  {}
        {D1 D2 S1 S2 G B} {D1 G S1 4 D2 G S2 4}
    common   {source common}
        {D1 D2 S G B} {D1 G S 4 D2 G S 4}
    split    {gate split source common pattern ABBAABBA fingers 3}
        {D1 D2 S G1 G2 B} {D1 G1 S 12 D2 G2 S 12 D1 G2 S 0 D2 G1 S 0}
    array    {device pfet_01v8 devices 5 pattern EACBDDBCAE fingers 1}
        {D1 D2 D3 D4 D5 S1 S2 S3 S4 S5 G B} {D1 G S1 2 D2 G S2 2 D3 G S3 2 D4 G S4 2 D5 G S5 2}
    single   {device pfet_01v8_lvt devices 1 pattern A fingers 1 source common w 1 l 0.35}
        {D1 S G B} {D1 G S 1}
    ratio    {pattern ABBBBA fingers 1}
        {D1 D2 S1 S2 G B} {D1 G S1 2 D2 G S2 4}
} {
    set text [mirror_pair::netlist cell [params $changes]]
    expect_true $case/ports {[regexp -line "^\\.subckt cell $ports\$" $text]} "ports are not $ports"
    foreach {drain gate source count} $each {
        set found [devices $text $drain $gate $source]
        expect_true $case/$drain/$gate {$found == $count} "$found devices on $drain $gate $source, not $count"
    }
    expect_true $case/dummies {[dummies $text] == 2}
    expect_true $case/no_m {![regexp {\mm\s*=} $text]}
    expect_true $case/ends {[regexp -line {^\.ends cell$} $text]}
}

# sizes are the finger's, and the model the device's
set text [mirror_pair::netlist cell [params {device pfet_01v8_lvt w 1.5 l 0.5}]]
expect_true sizes {[regexp -all -line {^X\S+ .* sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5$} $text] == 10}
set text [mirror_pair::netlist cell [params {dummies 3}]]
expect_true dummies_3 {[dummies $text] == 6}

# stack of two: each finger is two devices in series through a net of its own
set text [mirror_pair::netlist cell [params {stack 2 l 20 fingers 1 source common}]]
expect_true stack/count {[regexp -all -line {^XM} $text] == 8}
expect_true stack/to_drain {[devices $text D1 G {M1_\d+_1}] == 2 && [devices $text D2 G {M2_\d+_1}] == 2}
expect_true stack/from_source {[devices $text {M1_\d+_1} G S] == 2 && [devices $text {M2_\d+_1} G S] == 2}
set inner [regexp -all -inline {\mM\d_\d+_1\M} $text]
expect_true stack/inner_nets {[llength [lsort -unique $inner]] == 4 && [llength $inner] == 8}
expect_true stack/no_direct {[devices $text D1 G S] == 0}
set text [mirror_pair::netlist cell [params {stack 4 l 20 fingers 1}]]
expect_true stack4/chain {[devices $text {M1_1_3} G {M1_1_2}] == 1 && [devices $text D1 G {M1_1_3}] == 1
    && [devices $text {M1_1_1} G S1] == 1}

# the row: no strip between gates of different devices when sources are
# separate, one shared diffusion when they are common and fingers are even
proc neighbours {columns} {
    set pairs {}
    for {set i 1} {$i < [llength $columns] - 1} {incr i} {
        set column [lindex $columns $i]
        if {[lindex $column 0] ne "strip"} {
            continue
        }
        set left [lindex $columns [expr {$i - 1}]]
        set right [lindex $columns [expr {$i + 1}]]
        if {[lindex $left 0] eq "gate" && [lindex $right 0] eq "gate"} {
            lappend pairs [list [lindex $column 1] [lindex $left 2] [lindex $right 2]]
        }
    }
    return $pairs
}

foreach {case changes} {
    separate_even {}
    separate_odd  {fingers 3}
    separate_five {device pfet_01v8 devices 5 pattern EACBDDBCAE fingers 1}
    stacked       {stack 3 fingers 2}
} {
    set columns [mirror_pair::columns [params $changes]]
    set mixed {}
    foreach pair [neighbours $columns] {
        lassign $pair net left right
        if {$left != $right} {
            lappend mixed $pair
        }
    }
    expect_true row/$case/no_shared_source {[llength $mixed] == 0} "strips between devices: $mixed"
}

foreach {case changes breaks} {
    common_even {source common fingers 2} 2
    common_odd  {source common fingers 3} 2
    separate    {}                        4
} {
    set columns [mirror_pair::columns [params $changes]]
    set found [llength [lsearch -all -exact $columns break]]
    expect_true row/$case/breaks {$found == $breaks} "$found breaks, not $breaks"
}

# a palindrome draws a mirrored row, and dummies sit at both ends
foreach {case changes} {
    pair  {}
    odd   {fingers 3 source common}
    array {device pfet_01v8 devices 5 pattern EACBDDBCAE fingers 1}
} {
    set columns [mirror_pair::columns [params $changes]]
    expect_true row/$case/mirrored {$columns eq [lreverse $columns]}
    expect_true row/$case/dummy_ends {[lindex $columns 1] eq {gate B 0} && [lindex $columns end-1] eq {gate B 0}}
}

# gates in the row agree with the netlist
set params [params {pattern ABBBBA fingers 3 stack 2}]
set columns [mirror_pair::columns $params]
set text [mirror_pair::netlist cell $params]
expect_true row/gate_count {[llength [lsearch -all -glob $columns {gate G [12]}]] == [regexp -all -line {^XM} $text]}

harness::finish
