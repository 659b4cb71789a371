# Netlists written from parameters alone

source tests/harness.tcl
source lib/common.tcl
foreach generator {pnp_array sub_ring nwell_ring} {
    source lib/$generator.tcl
}

proc device_count {netlist net} {
    return [regexp -all -line "^X\\S+ C B $net sky130_fd_pr__pnp_05v5_W3p40L3p40$" $netlist]
}

foreach {case changes ports q1 q8 q3 dummies} {
    default {}                {E1 E8 E3 B C} 1 8 1 15
    noq3    {q3 false}        {E1 E8 B C}    1 8 0 16
    core    {ring 0 q3 false} {E1 E8 B C}    1 8 0 0
    ring2   {ring 2}          {E1 E8 E3 B C} 1 8 1 39
    ring3   {ring 3}          {E1 E8 E3 B C} 1 8 1 71
} {
    set params [dict merge [pnp_array::defaults] $changes]
    set text [pnp_array::netlist cell $params]
    expect_true pnp_array/$case/ports {[regexp -line "^\\.subckt cell $ports\$" $text]} "ports are not $ports"
    expect_true pnp_array/$case/q1 {[device_count $text E1] == $q1}
    expect_true pnp_array/$case/q8 {[device_count $text E8] == $q8}
    expect_true pnp_array/$case/q3 {[device_count $text E3] == $q3}
    expect_true pnp_array/$case/dummies {[device_count $text B] == $dummies}
    expect_true pnp_array/$case/no_m {![regexp {m\s*=} $text]}
}

# Q1 sits in the centre with the Q8 units around it, Q3 in the top row
set nets [pnp_array::unit_nets [pnp_array::defaults]]
expect_true pnp_array/centre_is_q1 {[dict get $nets {2 2}] eq "E1"}
set around {}
foreach place {{1 1} {1 2} {1 3} {2 1} {2 3} {3 1} {3 2} {3 3}} {
    lappend around [dict get $nets $place]
}
expect_true pnp_array/eight_around_q1 {[lsort -unique $around] eq "E8"}
expect_true pnp_array/q3_top_middle {[dict get $nets {2 4}] eq "E3"}
expect_true pnp_array/corner_is_dummy {[dict get $nets {0 0}] eq "B"}

# rings hold no device and one port
set text [sub_ring::netlist ring [sub_ring::defaults]]
expect_true sub_ring/port {[regexp -line {^\.subckt ring SUB$} $text]}
expect_true sub_ring/no_device {![regexp -line {^[XMRCQD]} $text]}
set text [nwell_ring::netlist ring [nwell_ring::defaults]]
expect_true nwell_ring/port {[regexp -line {^\.subckt ring WELL$} $text]}
expect_true nwell_ring/no_device {![regexp -line {^[XMRCQD]} $text]}

harness::finish
