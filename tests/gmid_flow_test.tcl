# The sizing flow on the tables of make gmid, with a second simulation

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/gmid_harness.tcl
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

# A sized device alone at the flow's fingers, L and VGS, on its bench's bias:
# returns its id, gm and cgg, or reports the run as failed
proc second_run {state name} {
    set size [dict get $state sized $name]
    set bench [dict get $state roles benches [dict get $size bench]]
    set kind [dict get $size kind]
    if {[dict get $size stack] != 1} {
        harness::report second/$name/single 0 "$name is a stack of [dict get $size stack]; this bench draws one device"
        return {}
    }
    set vsb [dict get $bench vsb]
    set vgs [dict get $size vgs]
    set vds [dict get $bench vds]
    lassign [gmid_harness::lone_nodes $kind $vgs $vds $vsb] vb vs vg vd
    set lines [list "Second simulation of the sized $name" {*}[gmid::header sky130A tt]]
    lappend lines "vs s 0 $vs" "vg g 0 $vg" "vd d 0 $vd" "vb b 0 $vb"
    # the fingers as the layout draws them, one kit device each
    set sums {}
    for {set finger 1} {$finger <= [dict get $size fingers]} {incr finger} {
        lappend lines "xm$finger d g s b [gmid::subckt $kind] w=[dict get $size finger_w] l=[dict get $size l]"
        foreach column {id gm cgg} {
            dict lappend sums $column "[gmid::inner xm$finger $kind]\[$column\]"
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach column {id gm cgg} {
        lappend lines "let $column = abs([join [dict get $sums $column] { + }])"
    }
    lappend lines "print id gm cgg" ".endc" ".end"
    set output [harness::run_lines second_$name $lines]
    set values {}
    foreach column {id gm cgg} {
        if {![regexp -line "^$column\\s*=\\s*(\\S+)" $output -> value]} {
            harness::report second/$name/ran 0 "no $column in the run: [string range $output end-400 end]"
            return {}
        }
        dict set values $column $value
    }
    return $values
}

# M5 must carry the pair's share of the branch current within 2 % and give
# gm/ID times it within 2 %
set run [second_run $state M5]
if {$run ne {}} {
    set size [dict get $state sized M5]
    set id [expr {[dict get $state core i] / 2}]
    puts [format "second simulation of M5: id %.4g A against %.4g A, gm %.4g S against %.4g S" \
        [dict get $run id] $id [dict get $run gm] [expr {[dict get $size gmid] * $id}]]
    expect_near second/M5/id [expr {[dict get $run id] / $id}] 1.0 0.02
    expect_near second/M5/gm [expr {[dict get $run gm] / ([dict get $size gmid] * $id)}] 1.0 0.02
}

# M8 and M10, whose gm and gate capacitance set the poles at G and at the
# load diode, and M7, whose gate sits on X: gm within 2 % of gm/ID times ID,
# and cgg within 3 % of the table's, which the flow scales from the bench
# width
foreach name {M8 M10 M7} {
    set run [second_run $state $name]
    if {$run eq {}} {
        continue
    }
    set bias [gmid::size::bias $state $name tt 27 1.8]
    puts [format "second simulation of %s: id %.4g A against %.4g A, gm %.4g S against %.4g S, cgg %.4g F against %.4g F" $name \
        [dict get $run id] [dict get $bias id] [dict get $run gm] [expr {[dict get $bias gmid] * [dict get $bias id]}] \
        [dict get $run cgg] [dict get $bias cgg]]
    expect_near second/$name/id [expr {[dict get $run id] / [dict get $bias id]}] 1.0 0.02
    expect_near second/$name/gm [expr {[dict get $run gm] / ([dict get $bias gmid] * [dict get $bias id])}] 1.0 0.02
    expect_near second/$name/cgg [expr {[dict get $run cgg] / [dict get $bias cgg]}] 1.0 0.03
}

# supply current by hand: the start-up's allowance and the five PMOS
# mirror devices, each of which takes its current from VDD
set start_up [dict get $state roles design start_up_current]
set hand $start_up
foreach name {M1 M2 M3 M8 M9} {
    set hand [expr {$hand + [dict get $state sized $name id]}]
}
set current [dict get $state totals current]
expect_near totals/current_hand [expr {[dict get $current nominal] / $hand}] 1.0 1e-6
lassign [dict get $current worst] worst corner temp
set scale [dict get $state scales $corner,$temp,1.8 current]
expect_near totals/current_worst_hand [expr {$worst / ($start_up + ($hand - $start_up) * $scale)}] 1.0 1e-6

# CX at tt, 27 C by hand: CC, M7's gate and the drains of M6 and M11, each
# read from its table at its current per bench width and scaled by W
proc table_value {state name column} {
    set size [dict get $state sized $name]
    set table [gmid::size::dc_table $state [dict get $size bench] tt 27]
    set width [expr {[dict get $size w] / [dict get $table w_tb]}]
    set point [gmid::table::at_current $table [dict get $size l] [expr {[dict get $size id] / $width}]]
    return [expr {[dict get $point $column] * $width}]
}
set gates [table_value $state M7 cgg]
set drains [expr {[table_value $state M6 cdd] + [table_value $state M11 cdd]}]
set nominal [dict get $state loop nominal]
puts [format "CX at tt, 27 C: CC %.3f pF, M7's gate %.3f pF, drains %.4f pF, CX %.3f pF" \
    [expr {[dict get $state loop cc] * 1e12}] [expr {$gates * 1e12}] [expr {$drains * 1e12}] [expr {[dict get $nominal cx] * 1e12}]]
expect_near loop/x_gates_hand [expr {[dict get $nominal x_gates] / $gates}] 1.0 1e-9
expect_near loop/x_drains_hand [expr {[dict get $nominal x_drains] / $drains}] 1.0 1e-9
expect_near loop/cx_hand [expr {[dict get $nominal cx] / ([dict get $state loop cc] + $gates + $drains)}] 1.0 1e-9
# the crossover of the nominal row is gm5 A2 k / (2 pi CX)
expect_near loop/crossover_hand [expr {[dict get $nominal crossover] * 2 * acos(-1) * [dict get $nominal cx] / ([dict get $nominal gm5] * [dict get $nominal a2] * [dict get $nominal k])}] 1.0 1e-9

# The PNP term at sf, -40 C by hand, from that corner's PNP table alone: a
# 1/f density K / f through the band and through RF CF, K taken from the
# table's density at 100 Hz times the input gain (R2 + VT / I) / R1 squared.
# The kit's PNP flicker runs as 1/f over the band, so 25 % is tight enough
# to catch a factor of two in the gain, the band or the filter.
set here [gmid::size::core_at $state sf -40]
set gain [expr {([dict get $here r2] + [dict get $here vt] / [dict get $here i]) / [dict get $here r1]}]
set pnp [gmid::pnp::at [gmid::pnp::table $tables sf -40] 1 [dict get $here i]]
set k [expr {[dict get $pnp sv_100] * 100 * $gain ** 2}]
set pole [dict get $state totals noise pole]
set hand_core [expr {sqrt($k * log(1e4))}]
set hand_ref [expr {sqrt($k * (log(1e4) - 0.5 * log((1 + (1e5 / $pole) ** 2) / (1 + (10 / $pole) ** 2))))}]
lassign [dict get [gmid::size::noise_terms [dict get $state points sf,-40] [dict get $state filter rf] [dict get $state filter cf]] PNP] flow_core flow_ref
puts [format "PNP pair at sf, -40 C: %.1f uV at VCORE against %.1f by hand, %.1f uV at VREF against %.1f by hand" \
    [expr {$flow_core * 1e6}] [expr {$hand_core * 1e6}] [expr {$flow_ref * 1e6}] [expr {$hand_ref * 1e6}]]
expect_near noise/sf_m40_core_hand [expr {$flow_core / $hand_core}] 1.0 0.25
expect_near noise/sf_m40_ref_hand [expr {$flow_ref / $hand_ref}] 1.0 0.25

# R2/R1 as drawn is the chosen one, and R2's value by hand from its units
# and its short unit
set core [dict get $state core]
set chosen [dict get $state ratio chosen]
expect_true core/ratio_chosen {[dict get $core r1_units] == [dict get $chosen r1_units] && [dict get $core r2_units] == [dict get $chosen r2_units]
    && [dict get $core short] eq [dict get $chosen short]} "$core against $chosen"
set values [dict get $state resistors values]
set unit [expr {[dict get $values R1 value] / [dict get $values R1 units]}]
set hand [expr {[dict get $values R2 units] * $unit}]
if {[dict get $core short] ne ""} {
    set width [dict get $values R2 width]
    set hand [expr {$hand - $unit + [res_array::unit_ohms $width [dict get $core short]]}]
}
expect_near core/r2_hand [expr {[dict get $values R2 value] / $hand}] 1.0 1e-9
expect_near core/ratio_value [expr {[dict get $values R2 value] / [dict get $values R1 value]}] [dict get $core ratio_r] 1e-9

# refusals

proc variant {name map} {
    global scratch roles_path
    set path $scratch/$name.tcl
    write_text $path [string map $map [read_text $roles_path]]
    return $path
}

# the mirror with 0.35 V of degeneration leaves M3 no room under VREF at
# 125 C. The role table's VSB follows it, while the tables stay those of
# 0.054 V, which moves VSG a little and the drop not at all.
set mirror_bench "mirror \{kind pfet_01v8     vds 0.5 vsb"
set path [variant m3_room [list "gmid 15 degeneration 0.054" "gmid 15 degeneration 0.35" "$mirror_bench 0.054" "$mirror_bench 0.35"]]
expect_error refuse/m3 {*M3 is refused: it breaks the m3 headroom rule at * C, 1.8 V*} {gmid::size::run $path $tables}

# a load at gm/ID 5 sits too high under the pair
set path [variant load_low {"current {id(M5)} gmid 22" "current {id(M5)} gmid 5"}]
expect_error refuse/pair {*M5 is refused: it breaks the pair headroom rule at *} {gmid::size::run $path $tables}

# a pair at gm/ID 8 puts its source above the tail's room at -40 C
set path [variant pair_strong {"current {i / 2} gmid 13" "current {i / 2} gmid 8"}]
expect_error refuse/tail {*M9 is refused: it breaks the tail headroom rule at *, -40 C*} {gmid::size::run $path $tables}

# M7 with 0.9 V of degeneration has no room under G
set second_bench "second \{kind nfet_01v8     vds 0.6 vsb"
set path [variant second_room [list "current {i} gmid 22 degeneration 0.054" "current {i} gmid 22 degeneration 0.9" "$second_bench 0.054" "$second_bench 0.9"]]
expect_error refuse/second {*M7 is refused: it breaks the second headroom rule at *} {gmid::size::run $path $tables}

# a degeneration that the bench's VSB does not follow
set path [variant load_bench {"current {id(M5)} gmid 22 degeneration 0.054" "current {id(M5)} gmid 22 degeneration 0.1"}]
expect_error refuse/bench_vsb {*M10 has 0.1 V of degeneration, but its bench load has a VSB of 0.054 V*} {gmid::size::run $path $tables}

# a design section without the phase margin CC is sized for
set path [variant no_margin {"    phase_margin 45\n" ""}]
expect_error refuse/no_phase_margin {*role table's design section has no 'phase_margin'*} {gmid::size::run $path $tables}

# node X naming a device the table does not size, and a noise target that
# no filter of the list reaches
set path [variant x_unknown [list "node_x \{gates \{M7\}" "node_x \{gates \{M7 M99\}"]]
expect_error refuse/x_unknown {*node X names M99 among its gates*} {gmid::size::run $path $tables}
set path [variant filter_unreachable {"noise_target 64e-6" "noise_target 1e-7"}]
expect_error refuse/filter_unreachable {*no CF from 1e-11 to 2.03e-11 F*} {gmid::size::run $path $tables}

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
