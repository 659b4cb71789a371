# Ends of res_array's ranges and fixed-seed sets inside them, short units among them, outside CI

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

# short units in 'lengths': the shortest with the narrowest and the widest
# width, one grid step below 'length', several in one chain and side by side,
# at either end of the row next to the dummies, and in a matched pair
add l_narrow_shortest {kit sky130 width 0.35 length 20.0 units 5 dummies 1 resistors {R series 1-5} matched {} lengths {3 1.0}}
add l_wide_shortest   {kit sky130 width 5.73 length 20.0 units 5 dummies 1 resistors {R series 1-5} matched {} lengths {3 1.0}}
add l_narrow_below    {kit sky130 width 0.35 length 1.005 units 3 dummies 1 resistors {R series 1-3} matched {} lengths {2 1.0}}
add l_wide_below      {kit sky130 width 5.73 length 200.0 units 3 dummies 2 resistors {R series 1-3} matched {} lengths {2 199.995}}
add l_141_below       {kit sky130 width 1.41 length 10.0 units 4 dummies 1 resistors {A series 1-2 B series 3-4} matched {} lengths {1 9.995 4 1.0}}
add l_chain_several   {kit sky130 width 0.69 length 30.0 units 10 dummies 1 resistors {R series 1-10} matched {} lengths {2 1.0 4 5.5 6 15.0 8 29.995}}
add l_side_by_side    {kit sky130 width 0.35 length 50.0 units 9 dummies 2 resistors {R series 1-9} matched {} lengths {3 1.0 4 1.0 5 1.0 6 25.0}}
add l_wide_side_by_side {kit sky130 width 5.73 length 50.0 units 6 dummies 1 resistors {R series {6-1}} matched {} lengths {2 1.0 3 1.0 4 1.0 5 1.0}}
add l_ends_narrow     {kit sky130 width 0.35 length 10.0 units 6 dummies 1 resistors {A series 1-3 B series 4-6} matched {} lengths {1 1.0 6 1.0}}
add l_ends_wide       {kit sky130 width 5.73 length 10.0 units 6 dummies 4 resistors {A series 1-3 B series 4-6} matched {} lengths {1 1.0 6 9.995}}
add l_ends_285        {kit sky130 width 2.85 length 2.0 units 200 dummies 3 resistors {A series 1-200} matched {} lengths {1 1.0 200 1.0}}
set r1 {8 17 27 36}
set r2 {}
for {set unit 1} {$unit <= 43} {incr unit} {
    if {$unit ni $r1} {
        lappend r2 $unit
    }
}
add l_bandgap_like [list kit sky130 width 5.73 length 12.665 units 43 dummies 2 resistors [list R1 series $r1 R2 series $r2] matched {R1 R2} lengths {22 7.18}]

# random sets with short units, drawn with a seed of their own so that the
# sets above stay as they were
expr {srand(20261226)}
for {set n 1} {$n <= 8} {incr n} {
    set width [pick {0.35 0.69 1.41 2.85 5.73}]
    set length [format %.3f [expr {1.005 + round(exp(rand() * log(199.0)) / 0.005) * 0.005}]]
    if {$length > 200.0} {
        set length 200.000
    }
    set units [expr {1 + int(rand() * (rand() < 0.5 ? 20 : 120))}]
    set dummies [expr {1 + int(rand() * 4)}]
    set numbers {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend numbers $unit
    }
    for {set i [expr {[llength $numbers] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set swapped [lindex $numbers $i]
        lset numbers $i [lindex $numbers $j]
        lset numbers $j $swapped
    }
    # one series resistor first, which takes the short units, then others
    set count [expr {1 + int(rand() * min(6, [llength $numbers]))}]
    set resistors {}
    set lengths {}
    set steps [expr {round(($length - 1.0) / 0.005)}]
    for {set r 1} {$r <= $count} {incr r} {
        set take [expr {$r == $count ? [llength $numbers] : 1 + int(rand() * ([llength $numbers] - ($count - $r)))}]
        set mine [lrange $numbers 0 $take-1]
        set numbers [lrange $numbers $take end]
        if {$r == 1} {
            lappend resistors R$r series $mine
            foreach unit $mine {
                if {rand() < 0.3} {
                    lappend lengths $unit [format %.3f [expr {1.0 + int(rand() * $steps) * 0.005}]]
                }
            }
            if {![llength $lengths]} {
                lappend lengths [lindex $mine 0] [format %.3f [expr {1.0 + int(rand() * $steps) * 0.005}]]
            }
        } else {
            lappend resistors R$r [pick {series parallel}] $mine
        }
    }
    add p$n [list kit sky130 width $width length $length units $units dummies $dummies resistors $resistors matched {} lengths $lengths]
}

sweep::write res_array $sets
