# Ends of res_array's ranges and fixed-seed sets inside them, outside CI

# Run inside Magic from the project's root, then
#   signoff run build/sweep_res_array/sweep.toml --only drc,lvs,pex
# The score is not a gate. A failing set is mended and added to lib/cells.tcl.

source lib/common.tcl
source lib/res_array.tcl
source tests/sweeps/sweep.tcl

# ends of the ranges
set sets {}
proc add {name params} {
    lappend ::sets $name $params
}

add x_narrow_short_one {kit sky130 width 0.35 length 1.0 units 1 dummies 1 resistors {R series 1} matched {}}
add x_wide_short_one   {kit sky130 width 5.73 length 1.0 units 1 dummies 4 resistors {R parallel 1} matched {}}
add x_narrow_long_series {kit sky130 width 0.35 length 200.0 units 200 dummies 4 resistors {R series 1-200} matched {}}
add x_wide_long_parallel {kit sky130 width 5.73 length 200.0 units 200 dummies 1 resistors {R parallel 1-200} matched {}}

# many resistors, and one long chain that crosses the row
set list {}
for {set i 1} {$i <= 80} {incr i} {
    lappend list R$i series [list $i [expr {201 - $i}]]
}
add x_eighty_pairs [list kit sky130 width 0.69 length 1.0 units 200 dummies 1 resistors $list matched {R1 R2 R40 R80}]
set chain {}
for {set i 1} {$i <= 100} {incr i} {
    lappend chain $i [expr {201 - $i}]
}
add x_nested_chain [list kit sky130 width 1.41 length 1.0 units 200 dummies 2 resistors [list R series $chain] matched {}]
add x_mid_widths_short {kit sky130 width 0.69 length 1.0 units 3 dummies 1 resistors {A series 1 B parallel {2 3}} matched {}}
add x_141_long {kit sky130 width 1.41 length 200.0 units 2 dummies 4 resistors {A series {2 1}} matched {}}
add x_285_edges {kit sky130 width 2.85 length 1.0 units 200 dummies 4 resistors {A series 1-100 B parallel 101-200} matched {}}
add x_069_long {kit sky130 width 0.69 length 200.0 units 3 dummies 2 resistors {A parallel {1 3} B series 2} matched {A B}}
add x_285_long {kit sky130 width 2.85 length 200.0 units 1 dummies 1 resistors {A series 1} matched {}}

# random sets
expr {srand(20261225)}
proc pick {list} {
    return [lindex $list [expr {int(rand() * [llength $list])}]]
}
for {set n 1} {$n <= 8} {incr n} {
    set width [pick {0.35 0.69 1.41 2.85 5.73}]
    set length [format %.3f [expr {round(exp(rand() * log(200.0)) / 0.005) * 0.005}]]
    set units [expr {1 + int(rand() * (rand() < 0.5 ? 40 : 200))}]
    set dummies [expr {1 + int(rand() * 4)}]
    set numbers {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        if {rand() < 0.85} {
            lappend numbers $unit
        }
    }
    if {![llength $numbers]} {
        set numbers 1
    }
    # shuffle
    for {set i [expr {[llength $numbers] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set swapped [lindex $numbers $i]
        lset numbers $i [lindex $numbers $j]
        lset numbers $j $swapped
    }
    set count [expr {1 + int(rand() * min(8, [llength $numbers]))}]
    set resistors {}
    for {set r 1} {$r <= $count} {incr r} {
        set take [expr {$r == $count ? [llength $numbers] : 1 + int(rand() * ([llength $numbers] - ($count - $r)))}]
        lappend resistors R$r [pick {series parallel}] [lrange $numbers 0 $take-1]
        set numbers [lrange $numbers $take end]
    }
    add r$n [list kit sky130 width $width length $length units $units dummies $dummies resistors $resistors matched {}]
}

sweep::write res_array $sets
