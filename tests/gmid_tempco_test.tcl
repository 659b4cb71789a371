# The gm/ID flow's box tempco and VREF against a temperature sweep of the sized core and OTA

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl
source tests/bandgap_core.tcl
set scratch [file join $root build tests gmid_tempco]
file delete -force $scratch
file mkdir $scratch
set tables build/gmid

if {[catch {gmid::size::run blocks/bandgap/roles.tcl $tables} state]} {
    harness::report tempco/flow_runs 0 $state
    harness::finish
    exit
}

# The sweep runs from 27 C out to each end, so that every point starts
# from its neighbour's PTAT solution. The netlist has no start-up.
set rs1 [format %.6g [dict get $state resistors values RS1 value]]
set sweep {}
foreach {name last step} {hot 125 1 cold -40 -1} {
    lappend sweep "dc temp 27 $last $step" \
        "let branch = (v(vdd) - v(s1)) / $rs1" \
        "wrdata [file join $scratch sweep $name.txt] v(vcore) branch"
}
set lines [list "Temperature sweep of the sized bandgap core and OTA at tt" {*}[gmid::header sky130A tt] \
    ".temp 27" {*}[bandgap_core::netlist $state] [bandgap_core::nodesets $state $tables] \
    .control "set num_threads=1" "set wr_singlescale" "option reltol = 1e-5" {*}$sweep .endc .end]
harness::run_lines sweep $lines

# VREF and the branch current at every degree, each in the PTAT state
set points {}
if {[catch {
    foreach name {hot cold} {
        foreach row [gmid::run::data [file join $scratch sweep $name.txt] 3] {
            dict set points [expr {round([lindex $row 0])}] [lrange $row 1 2]
        }
    }
} message]} {
    harness::report tempco/sweep_runs 0 $message
    harness::finish
    exit
}
expect_true tempco/every_degree {[dict size $points] == 166} "[dict size $points] points"
set id [dict get $state sized M1 id]
set off {}
dict for {temp point} $points {
    lassign $point vref branch
    if {$branch < $id / 3} {
        lappend off $temp
    }
}
expect_true tempco/ptat_state {[llength $off] == 0} "branch current below a third of $id A at [join $off {, }] C"

# box by hand: the spread of VREF over VREF at 27 C and 165 C
set values [lmap {temp point} $points {lindex $point 0}]
set low [tcl::mathfunc::min {*}$values]
set high [tcl::mathfunc::max {*}$values]
set nominal [lindex [dict get $points 27] 0]
set box [expr {($high - $low) / ($nominal * 165) * 1e6}]
set peak [lindex [dict keys $points] [lsearch -real $values $high]]

set flow [dict get $state totals tempco corners tt]
puts [format "tempco at tt: sweep %.2f ppm/C, peak at %d C, VREF at 27 C %.5f V; flow %.2f ppm/C, peak at %g C, VREF at 27 C %.5f V" \
    $box $peak $nominal [dict get $flow box] [dict get $flow peak] [dict get $flow vref]]
expect_near tempco/box_against_flow $box [dict get $flow box] 2.0
expect_near tempco/vref_against_flow $nominal [dict get $flow vref] 1e-3


# M3's current over M1's against one kit device of M1's fingers, L and RS
# at the flow's gate voltage, with its drain at VA and then at VREF
set size [dict get $state sized M1]
set point {}
foreach record [dict get $state ratio sweeps tt] {
    if {[dict get $record temp] == 27} {
        set point $record
    }
}
set rs [format %.6g [dict get $state resistors values RS1 value]]
set lines [list "M3 over M1 at tt, 27 C, one device at two drain voltages" {*}[gmid::header sky130A tt] ".temp 27" \
    "vdd vdd 0 dc [dict get $state roles design vdd]" "vg g 0 dc [dict get $point gate]" "rs vdd s $rs" \
    "xm d g s vdd [gmid::subckt [dict get $size kind]] w=[dict get $size finger_w] l=[dict get $size l] m=[dict get $size fingers]" \
    "vd d 0 dc [dict get $point va]" \
    .control "set num_threads=1" op "let at_va = -i(vd)" "print at_va" \
    "alter vd dc = [dict get $point vref]" op "let at_vref = -i(vd)" "print at_vref" .endc .end]
set output [harness::run_lines share $lines]
if {[dict get $size stack] != 1} {
    harness::report share/single 0 "M1 is a stack of [dict get $size stack]; this bench draws one device"
} elseif {[catch {expr {[harness::figure $output at_vref] / [harness::figure $output at_va]}} share]} {
    harness::report share/runs 0 "$share: [string range $output end-400 end]"
} else {
    puts [format "M3 over M1 at tt, 27 C: one device %.6f, flow %.6f, with the drain at %.4f V and %.4f V" \
        $share [dict get $point share] [dict get $point va] [dict get $point vref]]
    expect_near share/against_flow [expr {$share / [dict get $point share]}] 1.0 1e-3
    expect_true share/below_one {$share < 1.0} "$share"
}

harness::finish
