# Resistor array netlists and track assignment, written from parameters alone

source tests/harness.tcl
source lib/common.tcl
source lib/res_array.tcl

# Device lines of a netlist as {instance top bottom substrate device length}
proc devices {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+)$} $line -> instance top bottom substrate device length]} {
            lappend rows [list $instance $top $bottom $substrate $device $length]
        }
    }
    return $rows
}

proc unit_count {rows name} {
    set count 0
    foreach row $rows {
        if {[regexp "^${name}_\[0-9\]+\$" [lindex $row 0]]} {
            incr count
        }
    }
    return $count
}

proc dummy_count {rows} {
    set count 0
    foreach row $rows {
        if {[string match DUMMY_* [lindex $row 0]] && [lrange $row 1 3] eq {SUB SUB SUB}} {
            incr count
        }
    }
    return $count
}

# Walks a series chain from NAMEA and returns the units passed on the way
# to NAMEB, or an error. Each inner node must join two heads at one end.
proc walk {rows name} {
    set net ${name}A
    set passed 0
    set used {}
    while {$net ne "${name}B"} {
        set next {}
        foreach row $rows {
            lassign $row instance top bottom
            if {$instance in $used || ![regexp "^${name}_\[0-9\]+\$" $instance]} {
                continue
            }
            if {$top eq $net} {
                set next [list $instance $bottom top]
            } elseif {$bottom eq $net} {
                set next [list $instance $top bottom]
            }
            if {[llength $next]} {
                break
            }
        }
        if {![llength $next]} {
            error "chain of $name stops at $net"
        }
        lassign $next instance net end
        if {$passed > 0 && $end ne $last_end} {
            error "node before $instance joins a top head to a bottom head"
        }
        set last_end [expr {$end eq "top" ? "bottom" : "top"}]
        lappend used $instance
        incr passed
    }
    return $passed
}

# default cell
set params [res_array::check [res_array::defaults]]
set text [res_array::netlist cell $params]
set rows [devices $text]
expect_true default/ports {[regexp -line {^\.subckt cell RS1A RS1B RS2A RS2B R1A R1B R2A R2B RS3A RS3B RS4A RS4B RS5A RS5B SUB$} $text]}
expect_true default/r1_units {[unit_count $rows R1] == 2}
expect_true default/r2_units {[unit_count $rows R2] == 20}
foreach name {RS1 RS2 RS3 RS4 RS5} {
    expect_true default/[string tolower $name]_units {[unit_count $rows $name] == 1}
}
expect_true default/dummies {[dummy_count $rows] == 2}
expect_true default/segments {[llength $rows] == 29}
expect_true default/no_m {![regexp {m\s*=} $text]}
expect_true default/device {[lsort -unique [lmap row $rows {lindex $row 4}]] eq "sky130_fd_pr__res_xhigh_po_1p41"}
expect_true default/length {[lsort -unique [lmap row $rows {lindex $row 5}]] eq "10.000"}
expect_true default/substrate {[lsort -unique [lmap row $rows {lindex $row 3}]] eq "SUB"}
expect_true default/r2_chain {[walk $rows R2] == 20}
set ends {}
foreach row $rows {
    if {[string match R1_* [lindex $row 0]]} {
        lappend ends [lrange $row 1 2]
    }
}
expect_true default/r1_parallel {$ends eq {{R1B R1A} {R1B R1A}}}
expect_true default/lines_known {![regexp -line {^[^*.X]} $text]}

# a list written over several lines still gives one title line each
set params [res_array::check [dict merge [res_array::defaults] [list units 2 resistors "\n  R1 series 1\n  R2 series 2\n" matched {}]]]
expect_true multiline/lines_known {![regexp -line {^[^*.X]} [res_array::netlist cell $params]]}

# the end dummies sit at both ends, unused units become dummies
set rows [devices [res_array::netlist cell [res_array::check [dict merge [res_array::defaults] {dummies 3 units 29}]]]]
expect_true dummies3/count {[dummy_count $rows] == 8}
expect_true dummies3/left {[lmap row [lrange $rows 0 2] {lindex $row 0}] eq {DUMMY_L1 DUMMY_L2 DUMMY_L3}}
expect_true dummies3/right {[lmap row [lrange $rows end-2 end] {lindex $row 0}] eq {DUMMY_R1 DUMMY_R2 DUMMY_R3}}
expect_true dummies3/unused {[lmap row [lrange $rows end-4 end-3] {lindex $row 0}] eq {DUMMY_U28 DUMMY_U29}}

# chains of odd and even length end at the top and at the bottom
foreach {count end} {1 top 2 bottom 5 top 6 bottom} {
    set params [res_array::check [dict merge [res_array::defaults] [list units $count resistors "R series 1-$count" matched {}]]]
    set rows [devices [res_array::netlist cell $params]]
    set last [lindex $rows end-1]
    expect_true chain$count/ends_$end {[lindex $last [expr {$end eq "top" ? 1 : 2}]] eq "RB"
        && [lindex $rows 1 2] eq "RA"}
    expect_true chain$count/walk {[walk $rows R] == $count}
}

# a descending range runs the chain the other way
set params [res_array::check [dict merge [res_array::defaults] {units 3 resistors {R series 3-1} matched {}}]]
set rows [devices [res_array::netlist cell $params]]
expect_true descending/starts_right {[lindex $rows 3 0] eq "R_3" && [lindex $rows 3 2] eq "RA"}
expect_true descending/ends_left {[lindex $rows 1 0] eq "R_1" && [lindex $rows 1 1] eq "RB"}

# kit device for every width
foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
    expect_true device/$suffix {[res_array::device $width] eq "sky130_fd_pr__res_xhigh_po_$suffix"}
}

# cells of lib/cells.tcl that the bandgap uses
source lib/cells.tcl
foreach {cell generator overrides} $cells {
    if {$generator eq "res_array"} {
        dict set built $cell [dict merge [res_array::defaults] $overrides]
    }
}
set sizes [bandgap::cells::sizes blocks/bandgap/sizes.tcl]
set rows [devices [res_array::netlist res_array_bandgap [res_array::check [dict get $built res_array_bandgap]]]]
set core 0
dict for {name resistor} [dict get $sizes resistors] {
    if {![dict exists $resistor units]} {
        continue
    }
    set units [dict get $resistor units]
    incr core $units
    expect_true bandgap/[string tolower $name]_units {[unit_count $rows $name] == $units && [walk $rows $name] == $units} \
        "[unit_count $rows $name] units, not $units"
}
expect_true bandgap/dummies {[dummy_count $rows] == 4}
expect_true bandgap/segments {[llength $rows] == $core + 4}
expect_true bandgap/device {[lsort -unique [lmap row $rows {lindex $row 4}]] eq [res_array::device [dict get $sizes resistors R1 width]]}
set params [res_array::check [dict get $built res_array_rf]]
set rows [devices [res_array::netlist res_array_rf $params]]
set units [dict get $params units]
expect_true rf/units {[unit_count $rows RF] == $units && [walk $rows RF] == $units && $units <= 200}
expect_true rf/device {[lindex $rows 1 4] eq "sky130_fd_pr__res_xhigh_po_0p35"}

# the walk itself finds a broken and a bent chain
expect_error walk/broken "chain of R stops at R_1" {walk {{R_1 R_1 RA SUB d 1} {R_2 R_2x RB SUB d 1}} R}
expect_error walk/bent "*joins a top head to a bottom head" {walk {{R_1 R_1 RA SUB d 1} {R_2 RB R_1 SUB d 1}} R}

# short units: each keeps its own l, every other segment 'length'
proc lengths_of {rows} {
    set lengths {}
    foreach row $rows {
        dict set lengths [lindex $row 0] [lindex $row 5]
    }
    return $lengths
}
set part [dict merge [res_array::defaults] {width 5.73 length 12.665 units 7 dummies 2
    resistors {R1 series {3 5} R2 series {1 2 4 6 7}} matched {R1 R2} lengths {4 7.2}}]
set text [res_array::netlist res_array_part [res_array::check $part]]
set lengths [lengths_of [devices $text]]
expect_true short_one/l {[dict get $lengths R2_4] eq "7.200"}
expect_true short_one/others {[lsort -unique [dict values [dict remove $lengths R2_4]]] eq "12.665" && [dict size $lengths] == 11}
expect_true short_one/chain {[walk [devices $text] R2] == 5 && [walk [devices $text] R1] == 2}
expect_true short_one/title {[regexp -line {^\*   lengths = 4 7.2$} $text]}
# against the same set without the key, only the title line and the short
# unit's line differ
set whole [split [res_array::netlist res_array_part [res_array::check [dict remove $part lengths]]] \n]
set changed {}
foreach line [split $text \n] {
    if {$line ni $whole} {
        lappend changed $line
    }
}
expect_true short_one/only_two_lines {$changed eq [list "*   lengths = 4 7.2" "XR2_4 R2_3 R2_2 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.200"]} $changed

set params [res_array::check [dict merge [res_array::defaults] {matched {} lengths {5 1.0 8 9.995}}]]
set lengths [lengths_of [devices [res_array::netlist cell $params]]]
expect_true short_two/l {[dict get $lengths R2_5] eq "1.000" && [dict get $lengths R2_8] eq "9.995"}
expect_true short_two/others {[lsort -unique [dict values [dict remove $lengths R2_5 R2_8]]] eq "10.000"}

# Netlists of existing sets are those that the generator wrote before
# 'lengths', byte for byte, with the key absent or empty
set channel [open tests/cases/res_array_netlists.spice]
set before [read $channel]
close $channel
set before [string range $before [expr {[string first \n $before] + 1}] end]
set descending [dict merge [res_array::defaults] {dummies 3 units 29
    resistors {R1 parallel {20 7} R2 series {24-21 19-8 6-3} RS1 series 1 RS2 series 2} matched {R2 R1}}]
foreach {case extra} {absent {} empty {lengths {}}} {
    set now [res_array::netlist res_array [res_array::check [dict merge [res_array::defaults] $extra]]]
    append now [res_array::netlist res_array_descending [res_array::check [dict merge $descending $extra]]]
    expect_true unchanged/$case {$now eq $before}
}

# the plan, outline and area without Magic
expect_true plan/no_magic {[info commands box] eq "" && [info commands paint] eq ""}
set plan [res_array::plan [res_array::check $part]]
set slots [dict get $plan slots]
set short_slot [lindex $slots 5]
set full_slot [lindex $slots 4]
expect_true plan/short_slot {[dict get $short_slot instance] eq "R2_4" && [dict get $short_slot l] == 7.2}
expect_true plan/short_bottom_head {[dict get $short_slot heads bottom] eq [dict get $full_slot heads bottom]}
expect_near plan/short_top_head [lindex [dict get $short_slot heads top] 0] [expr {7.2 - $res_array::body_offset}] 1e-9
expect_near plan/short_top_head_end [lindex [dict get $short_slot heads top] 1] [expr {7.2 - $res_array::body_offset + $res_array::head}] 1e-9
expect_true plan/channel_above_full {[res_array::outline $part] eq [res_array::outline [dict remove $part lengths]]}
expect_true plan/channel_edge {[dict get $plan top_edge] > [lindex [dict get $full_slot heads top] 1]}
# the default cell's outline, and its area against 1059.7 um2, which the
# landing run's signoff reported for res_array
expect_true outline/defaults {[res_array::outline [res_array::defaults]] eq {-1.000 -4.320 55.330 14.160}} [res_array::outline [res_array::defaults]]
expect_near area/defaults [res_array::area [res_array::defaults]] 1059.7 0.05
expect_error area/refused "res_array: parameter 'lengths' names unit 8, but the units drawn are 1 to 7" {res_array::area [dict merge $part {lengths {8 7.2}}]}

# track assignment: nets apart share a track, overlapping or close nets do not
set gap $res_array::track_gap
set end $res_array::track_end
set reach [expr {2 * $end + $gap}]
set tracks [res_array::assign_tracks [list A {0 1} B [list [expr {1 + $reach}] 5]]]
expect_true tracks/apart {[lindex [dict get $tracks A] 0] == 0 && [lindex [dict get $tracks B] 0] == 0}
set tracks [res_array::assign_tracks [list A {0 1} B [list [expr {1 + $reach - 0.005}] 5]]]
expect_true tracks/close {[lindex [dict get $tracks B] 0] == 1}
foreach {case nets} {
    outer_first {A {0 10} B {2 4} C {6 8}}
    inner_first {C {6 8} B {2 4} A {0 10}}
} {
    set tracks [res_array::assign_tracks $nets]
    expect_true tracks/$case {[lindex [dict get $tracks A] 0] == 0
        && [lindex [dict get $tracks B] 0] == 1 && [lindex [dict get $tracks C] 0] == 1}
}
set tracks [res_array::assign_tracks {A {3 1 2}}]
expect_true tracks/span {[lrange [dict get $tracks A] 1 2] eq [list [expr {1 - $end}] [expr {3 + $end}]]}
expect_true tracks/empty {[dict size [res_array::assign_tracks {}]] == 0}

harness::finish
