# Sizing of the gm/ID flow against hand calculations and synthetic tables

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl
source gmid/report.tcl
set scratch [file join $root build tests gmid_size]
file delete -force $scratch
file mkdir $scratch

# worked example

# Step 3 of the reference: id_sim 5.01 uA at W_tb = 1 um for gm/ID 14 and
# L = 500 nm, and Id_need = 13.5 uA gives W = 2.7 um
set example [gmid::table::read_device tests/cases/gmid/worked_example.tbl]
expect_near example/id_sim [gmid::table::id_sim $example 0.5 14] 5.01e-6 1e-12
expect_near example/width [gmid::table::width $example 0.5 14 13.5e-6] 2.695 0.001
expect_true example/width_rounds {[format %.1f [gmid::table::width $example 0.5 14 13.5e-6]] eq "2.7"}

# a gm target takes the margin of 1.2 before the width
set id_need [expr {$gmid::size::margin * 157.5e-6 / 14}]
expect_near example/margin $id_need 13.5e-6 1e-12

# gm/ID and L outside the table
expect_error example/gmid_above {*outside the table at L = 0.5*} {gmid::table::at $example 0.5 21}
expect_error example/gmid_below {*outside the table at L = 0.5*} {gmid::table::at $example 0.5 9.9}
expect_error example/length_missing {*L = 1 um is outside the table*} {gmid::table::at $example 1 14}
expect_error example/gmid_garbled {*not a positive number*} {gmid::table::at $example 0.5 fourteen}
expect_error example/current_outside {*outside the table at L = 0.5*} {gmid::table::at_current $example 0.5 1e-3}

# just inside each end of the table
expect_near example/gmid_top [dict get [gmid::table::at $example 0.5 20] id] 0.5e-6 1e-12
expect_near example/gmid_bottom [dict get [gmid::table::at $example 0.5 10] id] 9e-6 1e-12

# interpolation between the bracketing points, in log current
set middle [gmid::table::at $example 0.5 15]
expect_near example/between_vgs [dict get $middle vgs] 0.45 1e-9
expect_near example/between_id [dict get $middle id] [expr {sqrt(2e-6 * 5.01e-6)}] 1e-12
set middle [gmid::table::at_current $example 0.5 [expr {sqrt(2e-6 * 5.01e-6)}]]
expect_near example/at_current_vgs [dict get $middle vgs] 0.45 1e-9

# table files

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc example_text {} {
    set channel [open tests/cases/gmid/worked_example.tbl]
    set text [read $channel]
    close $channel
    return $text
}

expect_error table/missing {*is missing*} {gmid::table::read_device $scratch/none.tbl}
write_file $scratch/garbled.tbl "kind nfet_01v8 columns \{l vgs"
expect_error table/garbled {*is garbled*} {gmid::table::read_device $scratch/garbled.tbl}
write_file $scratch/short.tbl [string map {"\{0.5 1 0.60 9.00e-6" "\{0.5 1 0.60"} [example_text]]
expect_error table/short_row {*row 4 has not 10 values*} {gmid::table::read_device $scratch/short.tbl}
write_file $scratch/word.tbl [string map {"0.45 0.10" "vth 0.10"} [example_text]]
expect_error table/word {*row 4: vth is 'vth', not a finite number*} {gmid::table::read_device $scratch/word.tbl}
write_file $scratch/nan.tbl [string map {"0.45 0.10" "nan 0.10"} [example_text]]
expect_error table/nan {*row 4: vth is 'nan', not a finite number*} {gmid::table::read_device $scratch/nan.tbl}
write_file $scratch/inf.tbl [string map {"9.00e-6" "inf"} [example_text]]
expect_error table/inf {*row 4: id is 'inf', not a finite number*} {gmid::table::read_device $scratch/inf.tbl}
expect_error example/gmid_nan {*gm/ID 'nan' is not a positive number*} {gmid::table::at $example 0.5 nan}
# whole-number gm and ID must not divide as integers: gm/ID 3 / 2 is 1.5
write_file $scratch/whole.tbl [string map {"0.40 2.00e-6 32.0e-6" "0.40 2 3" "0.30 0.50e-6 10.0e-6" "0.30 1 4" "0.50 5.01e-6 70.14e-6" "0.50 4 4" "0.60 9.00e-6 90.0e-6" "0.60 8 4"} [example_text]]
expect_near example/whole_numbers [dict get [gmid::table::at [gmid::table::read_device $scratch/whole.tbl] 0.5 1.25] vgs] 0.45 1e-9
write_file $scratch/no_width.tbl [string map {"w_tb 1\n" ""} [example_text]]
expect_error table/no_width {*has no 'w_tb'*} {gmid::table::read_device $scratch/no_width.tbl}
write_file $scratch/no_rows.tbl [regsub {rows \{.*\}} [example_text] "rows {}"]
expect_error table/no_rows {*has no rows*} {gmid::table::read_device $scratch/no_rows.tbl}
write_file $scratch/unknown.tbl [string map {nfet_01v8 nfet_99} [example_text]]
expect_error table/unknown_device {*unknown device 'nfet_99'*} {gmid::table::read_device $scratch/unknown.tbl}

# a PMOS table written with signed values, in the current and in gm
set pmos [string map {nfet_01v8 pfet_01v8} [example_text]]
write_file $scratch/pmos.tbl $pmos
expect_true table/pmos_magnitudes {[catch {gmid::table::read_device $scratch/pmos.tbl}] == 0}
write_file $scratch/pmos_signed_id.tbl [string map {"0.40 2.00e-6" "0.40 -2.00e-6"} $pmos]
expect_error table/pmos_signed_id {*negative id*abs()*} {gmid::table::read_device $scratch/pmos_signed_id.tbl}
write_file $scratch/pmos_signed_gm.tbl [string map {"70.14e-6" "-70.14e-6"} $pmos]
expect_error table/pmos_signed_gm {*negative gm*abs()*} {gmid::table::read_device $scratch/pmos_signed_gm.tbl}
write_file $scratch/pmos_signed_cdd.tbl [string map {"2e-15 5e-16" "2e-15 -5e-16"} $pmos]
expect_error table/pmos_signed_cdd {*negative cdd*abs()*} {gmid::table::read_device $scratch/pmos_signed_cdd.tbl}

# kit and device names
expect_error kit/nokit {*kit 'nokit'*} {gmid::models nokit}
expect_error kit/header_nokit {*kit 'nokit'*} {gmid::header nokit tt}
expect_error kit/corner {*unknown corner 'xx'*} {gmid::header sky130A xx}
expect_error kit/device {*unknown device 'nfet_05v0'*} {gmid::kind nfet_05v0}
set saved $env(PDK_ROOT)
unset env(PDK_ROOT)
expect_error kit/no_root {*PDK_ROOT is not set*} {gmid::models sky130A}
set env(PDK_ROOT) $saved

# synthetic tables

# A long-channel EKV device: id = 2 n beta VT^2 ln^2(1 + e^x), x = (VGS -
# VTH) / (2 n VT), with beta proportional to W / L. Its gm/ID is
# sigma(x) / (n VT ln(1 + e^x)), so the width for a current at a gm/ID can
# be worked by hand.
set n 1.4
set vt 0.025852
set vth 0.45
set beta_l 200e-6

proc ekv_x {gmid} {
    global n vt
    # gm/ID falls as x rises, so bisect
    set low -20.0
    set high 20.0
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {($low + $high) / 2}]
        set value [expr {1.0 / (1 + exp(-$x)) / ($n * $vt * log(1 + exp($x)))}]
        if {$value > $gmid} {set low $x} else {set high $x}
    }
    return $x
}

proc ekv_id {w l x} {
    global n vt beta_l
    return [expr {2 * $n * $beta_l * $w / $l * $vt ** 2 * log(1 + exp($x)) ** 2}]
}

proc ekv_rows {lengths {reverse 0}} {
    global n vt vth
    set rows {}
    foreach l $lengths {
        for {set step 0} {$step <= 240} {incr step} {
            set vgs [expr {$step * 0.005}]
            set x [expr {($vgs - $vth) / (2 * $n * $vt)}]
            set id [ekv_id 10 $l $x]
            set gm [expr {$id / (1 + exp(-$x)) / ($n * $vt * log(1 + exp($x)))}]
            lappend rows [list $l 1 $vgs $id $gm [expr {$id * 0.01}] $vth 0.1 1e-14 4e-15]
        }
    }
    if {$reverse} {
        set rows [lreverse $rows]
    }
    return $rows
}

proc synthetic {folder kind lengths noise avt {reverse 0}} {
    foreach corner {tt} {
        gmid::table::write [gmid::roles::dc_path $folder bench $corner 27] test \
            [dict create kind $kind bench bench corner $corner temp 27 vds 0.5 vsb 0 w_tb 10] \
            $gmid::table::device_columns [ekv_rows $lengths $reverse]
    }
    set rows {}
    foreach l $lengths {
        foreach gmid {5 10 15 20 25} {
            lappend rows [list $l 1 [expr {0.3 + (25 - $gmid) * 0.02}] $gmid 1e-6 $noise [expr {$noise / 10}] [expr {$noise / 100}] [expr {$noise / 1000}] [expr {$noise / 10000}] [expr {$noise * 9.2}]]
        }
    }
    if {$reverse} {
        set rows [lreverse $rows]
    }
    gmid::table::write [gmid::noise::path $folder bench 27] test \
        [dict create kind $kind bench bench corner tt temp 27 vds 0.5 vsb 0 w_tb 10] \
        {l stack vgs gmid id sv_10 sv_100 sv_1k sv_10k sv_100k vn2} $rows
    gmid::table::write [file join $folder mismatch $kind.tbl] test \
        [dict create kind $kind seed 1 gmid 15] {w l samples sigma_vgs sigma_vth avt_single avt_pair} \
        [list [list 10 2 200 [expr {$avt / sqrt(20)}] [expr {$avt / sqrt(20)}] $avt [expr {$avt * sqrt(2)}]]]
}

# a hand width from the EKV equations
proc hand_width {l gmid id} {
    return [expr {$id / [ekv_id 1 $l [ekv_x $gmid]]}]
}

set folder $scratch/ekv
synthetic $folder nfet_01v8 {1 2 4 8} 1e-10 5.0
set ekv [gmid::table::read_device [gmid::roles::dc_path $folder bench tt 27]]
foreach l {1 4} {
    expect_near ekv/width_l$l [expr {[gmid::table::width $ekv $l 15 2e-6] / [hand_width $l 15 2e-6]}] 1.0 0.01
}

# the group's device, input mode with a gain of 10
proc state_for {folder roles} {
    return [dict create roles $roles tables $folder pole 160.0 sized {} \
        core [dict create vt 0.025852 i 3e-6 r1 18e3 r2 180e3 ln_ratio [expr {log(8)}]]]
}

proc role {mismatch noise {extra {}}} {
    return [dict merge [dict create kind nfet_01v8 bench bench group g what test \
        current 2e-6 gmid 15 degeneration 0 mode input gain 10 \
        mismatch $mismatch noise $noise] $extra]
}

proc roles_for {members} {
    return [dict create kit sky130A lengths {1 2 4 8} w_tb 10 \
        benches {bench {kind nfet_01v8 vds 0.5 vsb 0 stacks {}}} roles $members]
}

# the hand offset of a device at L: gain A_VT / sqrt(W L)
proc hand_offset {l} {
    set w [hand_width $l 15 2e-6]
    return [expr {10 * 5.0e-3 / sqrt($w * $l)}]
}

set state [state_for $folder [roles_for [dict create A [role 1 none]]]]
set size [gmid::size::device $state A {2 1 2}]
expect_near device/offset [expr {[dict get $size offset] / [hand_offset 2]}] 1.0 0.01
expect_near device/area [expr {[dict get $size area] / ([hand_width 2 15 2e-6] * 2)}] 1.0 0.01

# noise: a flat density times area K gives gain^2 K / (W L) over the band
set flat_folder $scratch/flat
synthetic $flat_folder nfet_01v8 {1 2 4 8} 1e-10 5.0
set rows {}
foreach l {1 2 4 8} {
    foreach gmid {5 10 15 20 25} {
        lappend rows [list $l 1 [expr {0.3 + (25 - $gmid) * 0.02}] $gmid 1e-6 1e-10 1e-10 1e-10 1e-10 1e-10 [expr {1e-10 * 99990}]]
    }
}
gmid::table::write [gmid::noise::path $flat_folder bench 27] test \
    [dict create kind nfet_01v8 bench bench corner tt temp 27 vds 0.5 vsb 0 w_tb 10] \
    {l stack vgs gmid id sv_10 sv_100 sv_1k sv_10k sv_100k vn2} $rows
set size [gmid::size::device [state_for $flat_folder [roles_for [dict create A [role 1 none]]]] A {2 1 2}]
set area [dict get $size area]
expect_near noise/flat_core [dict get $size vn_core] [expr {10 * sqrt(1e-10 / $area * 99990)}] [expr {1e-3 * [dict get $size vn_core]}]
# through a pole at 160 Hz a flat density integrates to (pi/2) 160 Hz less the part below 10 Hz
set pole_band [expr {160.0 * (atan(100e3 / 160.0) - atan(10 / 160.0))}]
expect_near noise/flat_filtered [dict get $size vn_ref] [expr {10 * sqrt(1e-10 / $area * $pole_band)}] [expr {0.01 * [dict get $size vn_ref]}]

# a 1/f density integrates to K ln(10^4)
set one_over_f {1e-10 1e-11 1e-12 1e-13 1e-14}
expect_near noise/flicker [gmid::size::integrate $one_over_f 0] [expr {1e-9 * log(1e4)}] 1e-12

# shortest L that meets the budgets

# budgets between the offsets at L = 2 and L = 4 pick L = 4, and a budget
# above the offset at L = 1 picks L = 1
set between [expr {sqrt([hand_offset 2] * [hand_offset 4])}]
foreach reverse {0 1} {
    set case_folder $scratch/order$reverse
    synthetic $case_folder nfet_01v8 {1 2 4 8} 1e-12 5.0 $reverse
    set state [state_for $case_folder [roles_for [dict create A [role $between none]]]]
    expect_true group/between_picks_4_$reverse {[dict get [gmid::size::group $state A] A l] == 4}
    set state [state_for $case_folder [roles_for [dict create A [role [expr {1.01 * [hand_offset 1]}] none]]]]
    expect_true group/loose_picks_1_$reverse {[dict get [gmid::size::group $state A] A l] == 1}
    set state [state_for $case_folder [roles_for [dict create A [role [expr {0.99 * [hand_offset 1]}] none]]]]
    expect_true group/just_past_picks_2_$reverse {[dict get [gmid::size::group $state A] A l] == 2}
}

# two members with unequal budgets, in both orders: the tighter one sets L
set tight [expr {sqrt([hand_offset 2] * [hand_offset 4])}]
set loose [expr {1.01 * [hand_offset 1]}]
set state [state_for $scratch/order0 [roles_for [dict create A [role $tight none] B [role $loose none]]]]
expect_true group/tight_first {[dict get [gmid::size::group $state {A B}] B l] == 4}
set state [state_for $scratch/order0 [roles_for [dict create A [role $loose none] B [role $tight none]]]]
expect_true group/tight_second {[dict get [gmid::size::group $state {A B}] A l] == 4}

# a noise budget alone sets L the same way
set noise_at_2 [dict get [gmid::size::device [state_for $scratch/order0 [roles_for [dict create A [role 1 none]]]] A {2 1 2}] vn_ref]
set noise_at_4 [dict get [gmid::size::device [state_for $scratch/order0 [roles_for [dict create A [role 1 none]]]] A {4 1 4}] vn_ref]
set state [state_for $scratch/order0 [roles_for [dict create A [role none [expr {sqrt($noise_at_2 * $noise_at_4)}]]]]]
expect_true group/noise_picks_4 {[dict get [gmid::size::group $state A] A l] == 4}

# no length meets the budget: the longest is taken and marked unmet
set state [state_for $scratch/order0 [roles_for [dict create A [role 1e-9 none]]]]
set chosen [gmid::size::group $state A]
expect_true group/unmet {[dict get $chosen A l] == 8 && [dict exists $chosen A unmet]}

# a gm/ID that no length holds fails the group with the table's message
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none {gmid 60}]]]]
expect_error group/gmid_outside {*gm/ID 60 is outside the table*} {gmid::size::group $state A}

# a current naming a device not sized yet
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none {current {id(M5)}}]]]]
expect_error group/unknown_current {*id(M5) names no device sized before this one*} {gmid::size::device $state A {2 1 2}}
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none {gain {r3 / r1}}]]]]
expect_error group/garbled_gain {*gain of A 'r3 / r1' cannot be evaluated*} {gmid::size::device $state A {2 1 2}}
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none {mode cascode}]]]]
expect_error group/unknown_mode {*mode 'cascode'*} {gmid::size::device $state A {2 1 2}}

# headroom rules

# M3's rule at a chosen supply: VDD - I RS - VREF against VDSsat, which is
# 2 / (gm/ID) above weak inversion
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none {degeneration 0.05}]]]]
dict set state sized A [gmid::size::device $state A {2 1 2}]
set vdsat [expr {2.0 / 15}]
foreach {name vdd ok} [list just_past [expr {1.25 + 0.05 + $vdsat - 0.002}] 0 just_inside [expr {1.25 + 0.05 + $vdsat + 0.002}] 1] {
    dict set state scales tt,27,$vdd [dict create current 1.0 drop 1.0 va 0.7 vref 1.25 r1 18e3 i 3e-6]
    lassign [gmid::size::rule $state A m3 {} tt 27 $vdd] margin text
    expect_true headroom/m3_$name {($margin >= 0) == $ok} "margin $margin: $text"
}
# The pair, tail and second rules by hand, with A at gm/ID 15 and B at gm/ID 10
# with 0.05 V of degeneration: on the EKV table VGS = VTH + 2 n VT x(gm/ID),
# and VDSsat is 2 / (gm/ID)
set state [state_for $scratch/order0 [roles_for [dict create A [role 1 none] B [role 1 none {gmid 10 degeneration 0.05}]]]]
dict set state sized A [gmid::size::device $state A {2 1 2}]
dict set state sized B [gmid::size::device $state B {2 1 2}]
set vgs_a [expr {$vth + 2 * $n * $vt * [ekv_x 15]}]
set vgs_b [expr {$vth + 2 * $n * $vt * [ekv_x 10]}]
set vdd 1.8
# each rule's margin at VA = 0, which VA then shifts one for one, up for the
# pair rule and down for the tail rule
set hand [dict create \
    pair [list A {load B} [expr {$vgs_a - $vgs_b - 0.05 - 0.15}] 1] \
    tail [list B {pair A} [expr {$vdd - 0.05 - 2.0 / 10 - $vgs_a}] -1] \
    second [list A {master B} [expr {$vdd - $vgs_b - 0.05 - 2.0 / 15}] 0]]
dict for {rule case} $hand {
    lassign $case self others zero slope
    foreach {name shift ok} {just_past -0.003 0 just_inside 0.003 1} {
        set va [expr {$slope == 0 ? 0.7 : ($shift - $zero) / $slope}]
        set expected [expr {$slope == 0 ? $zero : $shift}]
        dict set state scales tt,27,$vdd [dict create current 1.0 drop 1.0 va $va vref 1.25 r1 18e3 i 3e-6]
        lassign [gmid::size::rule $state $self $rule $others tt 27 $vdd] margin text
        if {$slope == 0} {
            expect_near headroom/${rule}_hand $margin $expected 0.002
            break
        }
        expect_near headroom/${rule}_$name $margin $expected 0.002
        expect_true headroom/${rule}_${name}_sign {($margin >= 0) == $ok} "margin $margin: $text"
    }
}
# the second rule just past and just inside its limit, moved by VDD
set zero [expr {$vgs_b + 0.05 + 2.0 / 15}]
foreach {name shift ok} {just_past -0.003 0 just_inside 0.003 1} {
    set supply [expr {$zero + $shift}]
    dict set state scales tt,27,$supply [dict create current 1.0 drop 1.0 va 0.7 vref 1.25 r1 18e3 i 3e-6]
    lassign [gmid::size::rule $state A second {master B} tt 27 $supply] margin text
    expect_near headroom/second_$name $margin $shift 0.002
    expect_true headroom/second_${name}_sign {($margin >= 0) == $ok} "margin $margin: $text"
}
expect_error headroom/unknown_rule {*headroom rule 'cascode'*} {gmid::size::rule $state A cascode {} tt 27 $vdd}

# loop: phase margin and crossover by hand

# one pole at the crossover takes 45 degrees, two take 90
expect_near loop/margin_one_pole [gmid::size::phase_margin 100e3 {100e3}] 45.0 1e-9
expect_near loop/margin_two_poles [gmid::size::phase_margin 100e3 {100e3 100e3}] 0.0 1e-9
expect_near loop/crossover_one_pole [gmid::size::crossover 1e6 45 {100e3}] 100e3 1e-3
expect_near loop/crossover_at_limit [gmid::size::crossover 40e3 45 {1e9 1e9}] 40e3 1e-9
# poles at 50 and 200 kHz take 45 degrees where f/50k + f/200k = 1 - f^2/1e10,
# at f = 35.078 kHz, in either order
expect_near loop/crossover_two_poles_0 [gmid::size::crossover 1e6 45 {50e3 200e3}] 35078 1.0
expect_near loop/crossover_two_poles_1 [gmid::size::crossover 1e6 45 {200e3 50e3}] 35078 1.0
expect_error loop/no_crossover {*no crossover gives 95 degrees*} {gmid::size::capacitor {{tt 27 1e-5 {1e9} 0}} 40e3 95}
expect_error loop/no_rows {*no corner gives the loop*} {gmid::size::capacitor {} 40e3 45}

# CC is the largest that a row needs, in both orders: by transconductance at
# the crossover limit, 2e-5 / (2 pi 40 kHz) = 79.58 pF at ff, 125 C, and by a
# low pole, whose crossover of 10 kHz asks 1e-5 / (2 pi 10 kHz) = 159.2 pF.
# The gates and drains at X come off each row's need: 50 pF of them at
# ff, 125 C leave 29.58 pF there, so tt, 27 C sets CC at 39.79 pF.
foreach {case rows want corner tolerance} {
    largest {{tt 27 1e-5 {1e9 1e9} 0} {ff 125 2e-5 {1e9 1e9} 0}} 79.577e-12 {ff 125} 0.01e-12
    pole {{tt 27 1e-5 {10e3 1e12} 0} {ff 125 2e-5 {1e9 1e9} 0}} 159.15e-12 {tt 27} 0.1e-12
    parts {{tt 27 1e-5 {1e9 1e9} 0} {ff 125 2e-5 {1e9 1e9} 50e-12}} 39.789e-12 {tt 27} 0.01e-12
    parts_hand {{tt 27 1e-5 {1e9 1e9} 16.3e-12} {ff 125 2e-5 {1e9 1e9} 16.3e-12}} 63.277e-12 {ff 125} 0.01e-12
} {
    foreach order {0 1} {
        if {$order} {
            set rows [lreverse $rows]
        }
        lassign [gmid::size::capacitor $rows 40e3 45] cc setting
        expect_near loop/cc_${case}_$order $cc $want $tolerance
        expect_true loop/cc_${case}_corner_$order {$setting eq $corner} "set at $setting"
    }
}

# Gates and drains of more than the whole CX leave no room for CC: just
# past that the flow refuses, just inside it sizes a small CC
set need [expr {1e-5 / (2 * acos(-1) * 40e3)}]
expect_error loop/cc_negative {*CC would be -0.0398 pF*already give 39.8 pF at tt, 27 C*} {
    gmid::size::capacitor [list [list tt 27 1e-5 {1e9 1e9} [expr {1.001 * $need}]]] 40e3 45
}
lassign [gmid::size::capacitor [list [list tt 27 1e-5 {1e9 1e9} [expr {0.999 * $need}]]] 40e3 45] cc setting
expect_near loop/cc_just_inside $cc [expr {0.001 * $need}] 1e-16

harness::finish
