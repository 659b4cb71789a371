# The mirror benches against square-law stand-ins, a second simulation and Pelgrom

source tests/harness.tcl
source lib/common.tcl
source lib/mirror_pair.tcl
set root [pwd]
set scratch [file join $root build tests mirror_bench]
file delete -force $scratch

# The kit's transistor models at tt, included file by file because a .lib
# section of the combined library takes seconds to read on every run
proc kit_header {mismatch seed} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set lines [list ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".option seed=$seed"
    return $lines
}

# Runs a bench deck with its cell replaced by the named subcircuit and returns
# every "name = value" it printed as a list. A run that prints none of the
# wanted names raises an error.
proc bench {case deck cell replaced header wanted} {
    set output [harness::run_deck $case $deck $cell $replaced [list {*}$header ".temp 27" ".param vdd=1.8"]]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            lappend figures $name $value
        }
    }
    foreach name $wanted {
        if {[lsearch -exact $figures $name] < 0 || [lsearch -exact $figures $name] % 2} {
            error "no $name in the run of $case"
        }
    }
    return $figures
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# every value printed under one name, in order
proc figures_of {figures name} {
    set values {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

set pair lib/bench/mirror.sp
set array lib/bench/mirror_array.sp
set ideal [list ".include $root/tests/cases/mirror_ideal.spice"]

# square law: the ratio is the width ratio at matched drain voltage, in
# both directions, although the devices have channel-length modulation
set run [bench wide $pair mirror_pair ideal_wide $ideal {ratio ratio_error_pct gm_id}]
expect_near ideal_wide/ratio [figure $run ratio] 1.02 1e-6
expect_near ideal_wide/error [figure $run ratio_error_pct] 2.0 1e-4
set run [bench narrow $pair mirror_pair ideal_narrow $ideal {ratio ratio_error_pct}]
expect_near ideal_narrow/error [figure $run ratio_error_pct] -2.0 1e-4

# gm/ID of a square-law diode is 2 / sqrt(2 I / (kp W / L)), 14.14 at 2 uA
set run [bench flat $pair mirror_pair ideal_flat $ideal {gm_id ratio_error_pct}]
expect_near ideal_flat/gm_id [figure $run gm_id] [expr {2.0 / sqrt(2 * 2e-6 / 200e-6)}] 0.1
expect_near ideal_flat/error [figure $run ratio_error_pct] 0.0 1e-6

# the array bench names each output device against the diode M8
set run [bench array $array mirror_pair_pmos5 ideal_array $ideal {ratio_m1 ratio_m2 ratio_m3 ratio_m9 ratio_error_pct gm_id}]
expect_near ideal_array/m1 [figure $run ratio_m1] 1.02 1e-6
expect_near ideal_array/m2 [figure $run ratio_m2] 0.98 1e-6
expect_near ideal_array/m3 [figure $run ratio_m3] 1.0 1e-6
expect_near ideal_array/m9 [figure $run ratio_m9] 1.05 1e-6
set errors [figures_of $run ratio_error_pct]
expect_true ideal_array/errors_in_order {[llength $errors] == 4
    && abs([lindex $errors 0] - 2.0) < 1e-3 && abs([lindex $errors 1] + 2.0) < 1e-3
    && abs([lindex $errors 2]) < 1e-3 && abs([lindex $errors 3] - 5.0) < 1e-3} "printed $errors"

# a missing or garbled cell gives no figure
expect_error missing_cell "no ratio in the run*" {bench missing $pair mirror_pair no_such_cell $ideal ratio}
expect_error garbled_cell "no ratio in the run*" {bench garbled $pair mirror_pair ideal_garbled $ideal ratio}

# Kit model on the built netlist, and on a copy whose D2 fingers carry
# m=1.02. A 2 % wider finger would not do, because the kit's threshold
# depends on the finger width.
set kit [kit_header 0 1]
set built [file join $root build cells mirror_pair.spice]
set run [bench kit $pair mirror_pair mirror_pair [concat $kit [list ".include $built"]] {ratio_error_pct gm_id}]
expect_near kit/error [figure $run ratio_error_pct] 0.0 1e-6

set channel [open $built]
set text [read $channel]
close $channel
set copy [file join $scratch larger_d2.spice]
file mkdir $scratch
set channel [open $copy w]
foreach line [split $text \n] {
    if {[regexp {^XM2_} $line]} {
        append line " m=1.02"
    }
    puts $channel $line
}
close $channel
set run [bench kit_larger $pair mirror_pair mirror_pair [concat $kit [list ".include $copy"]] ratio_error_pct]
expect_near kit_larger/error [figure $run ratio_error_pct] 2.0 1e-3

set params [mirror_pair::defaults]
# Matching of the default pair over 30 fixed seeds against Pelgrom. The
# plan's A_VT of 5.0 mV um is the coefficient of the difference of two
# devices, so one device has 5.0 / sqrt(2) mV um, and the ratio's sigma is
# sqrt(2) (gm/ID) A_VT / sqrt(W L) with that. A 30-sample sigma scatters by
# about 13 %, so 25 % is about two sigma.
set ratios {}
set gm_id 0
for {set seed 1} {$seed <= 30} {incr seed} {
    set run [bench seed_$seed $pair mirror_pair mirror_pair [concat [kit_header 1 $seed] [list ".include $built"]] {ratio gm_id}]
    lappend ratios [figure $run ratio]
    set gm_id [figure $run gm_id]
}
set mean [expr {[tcl::mathop::+ {*}$ratios] / 30.0}]
set sum 0.0
foreach ratio $ratios {
    set sum [expr {$sum + ($ratio - $mean) ** 2}]
}
set measured [expr {sqrt($sum / 29.0) / $mean}]
set units [regexp -all A [dict get $params pattern]]
set area [expr {$units * [dict get $params fingers] * [dict get $params w] * [dict get $params l]}]
set a_vt [expr {5.0e-3 / sqrt(2)}]
set pelgrom [expr {sqrt(2) * $gm_id * $a_vt / sqrt($area)}]
puts "matching: sigma/mean $measured over 30 samples, Pelgrom $pelgrom at gm/ID $gm_id and W L $area um2"
expect_near matching/pelgrom [expr {$measured / $pelgrom}] 1.0 0.25

harness::finish
