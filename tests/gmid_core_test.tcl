# The ideal-loop core table of the gm/ID flow against hand values, and its lookup

source tests/gmid_harness.tcl
source gmid/core.tcl
set root [pwd]
set scratch [file join $root build tests gmid_core]
file delete -force $scratch
file mkdir $scratch
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# One res_xhigh_po unit at tt from the kit's head and body terms, in Ohm
proc unit_ohms {width length} {
    set narrow [expr {$width - 0.056}]
    set head [expr {188.2 / ($narrow + 1.41)}]
    set body [expr {2000.0 * ($length - 0.0592) / $narrow}]
    return [expr {$body + 2 * $head}]
}

proc vt {temp} {
    return [expr {$::boltzmann * ($temp + 273.15) / $::charge}]
}

set roles [gmid::roles::load blocks/bandgap/roles.tcl]
set settings [dict get $roles core]
set ratio [dict get $settings ratio]
set out [gmid_harness::build core $roles]

# figures
foreach corner [dict keys $gmid::corners] {
    foreach temp $gmid::temperatures {
        set row [gmid::core::at $out $corner $temp 1.8]
        puts [format "  %s %4d C: current %.3f uA, va %.4f V, vref %.4f V" $corner $temp \
            [expr {[dict get $row current] * 1e6}] [dict get $row va] [dict get $row vref]]
    }
}

# resistor strings against the kit's unit at tt
set unit [unit_ohms [dict get $settings unit w] [dict get $settings unit l]]
set r1_hand [expr {[dict get $settings r1_units] * $unit}]
set r2_hand [expr {[dict get $settings r2_units] * $unit}]
set typical [gmid::core::at $out tt 27 1.8]
expect_near hand/r1 [dict get $typical r1] $r1_hand [expr {0.005 * $r1_hand}]
expect_near hand/r2 [dict get $typical r2] $r2_hand [expr {0.005 * $r2_hand}]

# the branch current is VT ln(ratio) / R1
set hand [expr {[vt 27] * log($ratio) / $r1_hand}]
expect_near hand/current [dict get $typical current] $hand [expr {0.03 * $hand}]
puts "  hand current at tt, 27 C: [format %.3f [expr {$hand * 1e6}]] uA from R1 = [format %.0f $r1_hand] Ohm"

# Q1 and Q3 are equal units at equal current, so vref - va is I R2
foreach corner [dict keys $gmid::corners] {
    foreach temp $gmid::temperatures {
        set row [gmid::core::at $out $corner $temp 1.8]
        set drop [expr {[dict get $row current] * [dict get $row r2]}]
        expect_near hand/vref_$corner/$temp [expr {[dict get $row vref] - [dict get $row va]}] $drop [expr {0.001 * $drop}]
    }
}

# PTAT: the current from -40 to 125 C goes as T / R1
set cold [gmid::core::at $out tt -40 1.8]
set hot [gmid::core::at $out tt 125 1.8]
set measured [expr {[dict get $hot current] / [dict get $cold current]}]
set hand [expr {(125 + 273.15) / (-40 + 273.15) * [dict get $cold r1] / [dict get $hot r1]}]
expect_near hand/ptat $measured $hand [expr {0.03 * $hand}]

# the loop holds v(a) on v(b) everywhere, and VBE falls with temperature
set worst 0.0
foreach corner [dict keys $gmid::corners] {
    foreach record [gmid::table::records [gmid::table::read [file join $out core $corner.tbl]]] {
        set worst [expr {max($worst, abs([dict get $record va] - [dict get $record vb]))}]
    }
}
expect_true loop/closed {$worst < 1e-5} "v(a) - v(b) reaches $worst V"
expect_true vbe/falls {[dict get $cold va] > [dict get $typical va] && [dict get $typical va] > [dict get $hot va]}

# The op cannot tell a stable loop from an unstable one, so the deck is also
# run as a transient from zero: it must settle on the table's current
proc settle {case lines} {
    set control [lsearch -exact $lines .control]
    set deck [concat [lrange $lines 0 [expr {$control - 1}]] [list .control "set num_threads=1" \
        "tran 10n 50u uic" "let final = v(mirror)\[length(v(mirror)) - 1\]" "print final" .endc .end]]
    return [harness::figure [harness::run_lines $case $deck] final]
}
set settled [settle transient [gmid::core::deck sky130A tt $settings]]
expect_near loop/settles $settled [dict get $typical current] [expr {0.01 * [dict get $typical current]}]

# deliberate test bug: the amplifier's inputs swapped in a copy of the part
set patched [file join $scratch patched]
file mkdir [file join $patched gmid]
file copy gmid/core.tcl [file join $patched gmid]
set applied [catch {exec patch -p1 -d $patched -i [file join $root tests faults gmid_core_polarity.patch]} message]
expect_true fault/polarity_patch_applies {!$applied} $message
set child [interp create]
foreach part {kit table run roles} {
    $child eval [list source gmid/$part.tcl]
}
$child eval [list source [file join $patched gmid core.tcl]]
set code [catch {settle transient_swapped [$child eval [list gmid::core::deck sky130A tt $settings]]} swapped]
interp delete $child
expect_true fault/polarity_caught {$code != 0 || abs($swapped / [dict get $typical current] - 1) > 0.01} \
    "the swapped loop settled at $swapped A"
puts "  transient from zero: [format %.4f [expr {$settled * 1e6}]] uA, swapped inputs: $swapped"

# lookups
expect_true at/row {[dict get [gmid::core::at $out ss -40 1.62] temp] == -40
    && [dict get [gmid::core::at $out ss -40 1.62] vdd] == 1.62}
expect_error at/unknown_corner "*unknown corner 'xx'*" {gmid::core::at $out xx 27 1.8}
expect_error at/unknown_temp "*no row at 0 C and 1.8 V*" {gmid::core::at $out tt 0 1.8}
expect_error at/unknown_supply "*no row at 27 C and 1.7 V*" {gmid::core::at $out tt 27 1.7}
expect_error at/garbled_temp "*temperature 'hot'*" {gmid::core::at $out tt hot 1.8}
expect_error at/missing_table "*is missing*" {gmid::core::at [file join $scratch none] tt 27 1.8}

# Damaged operating points, each in a copy of the runs. The columns after the
# scale are the current, va, vb, vref, e8, e3 and vdd.
proc damage {case corner file change} {
    set runs [gmid_harness::copy_runs core $case]
    set path [file join $runs $corner $file]
    set values [lindex [split [string trim [gmid_harness::read_file $path]] \n] 1]
    set values [{*}$change $values]
    gmid_harness::edit_line $path 2 " [join $values {  }]"
    return $runs
}
set tables {}
foreach corner [dict keys $gmid::corners] {
    lappend tables core/$corner.tbl core/${corner}_sweep.tbl
}

# Loop error limit of 1 mV, just past it and just inside
proc loop_error {offset values} {
    return [lreplace $values 3 3 [expr {[lindex $values 2] - $offset}]]
}
set runs [damage loop_open ff op_27_1.8.txt {loop_error 1.1e-3}]
gmid_harness::expect_refused_collect collect/loop_open core $roles $runs "*ff at 27 C and 1.8 V*loop is not closed*" $tables
set runs [damage loop_inside ff op_27_1.8.txt {loop_error 0.9e-3}]
set code [catch {gmid::core::collect $roles $runs [file join $scratch inside]} message]
expect_true collect/loop_inside {$code == 0} $message

# Start limit of a third of VT ln(ratio) / R1, just past it and just inside
proc share {fraction temp ratio values} {
    lassign $values -> current va vb vref e8 e3 vdd
    set r1 [expr {($vb - $e8) / $current}]
    set r2 [expr {($vref - $e3) / $current}]
    set current [expr {$fraction * [vt $temp] * log($ratio) / $r1}]
    return [list $current $current $va $vb $vref [expr {$vb - $r1 * $current}] [expr {$vref - $r2 * $current}] $vdd]
}
set runs [damage not_started sf op_m40_1.62.txt [list share 0.32 -40 $ratio]]
gmid_harness::expect_refused_collect collect/not_started core $roles $runs "*sf at -40 C and 1.62 V*not in its PTAT state*" $tables
set runs [damage started sf op_m40_1.62.txt [list share 0.34 -40 $ratio]]
set code [catch {gmid::core::collect $roles $runs [file join $scratch started]} message]
expect_true collect/started {$code == 0} $message

# the zero-current state, a wrong supply, and missing, short and garbled output
proc zero {values} {
    return [list 0 0 1e-20 1e-20 1e-20 1e-20 1e-20 [lindex $values end]]
}
set runs [damage zero tt op_125_1.8.txt zero]
gmid_harness::expect_refused_collect collect/zero_current core $roles $runs "*tt at 125 C and 1.8 V*core is off*" $tables
set runs [damage supply fs op_27_1.62.txt {apply {values {lreplace $values end end 1.8}}}]
gmid_harness::expect_refused_collect collect/wrong_supply core $roles $runs "*fs at 27 C and 1.62 V*supply reads 1.8 V*" $tables
set runs [gmid_harness::copy_runs core missing]
file delete [file join $runs ss op_125_1.62.txt]
gmid_harness::expect_refused_collect collect/missing core $roles $runs "*ss at 125 C and 1.62 V*wrote no*" $tables
set runs [gmid_harness::copy_runs core short]
gmid_harness::write_file [file join $runs tt op_27_1.8.txt] " mirror v(mirror) v(a)\n 3e-6 3e-6 0.7\n"
gmid_harness::expect_refused_collect collect/short core $roles $runs "*tt at 27 C and 1.8 V*line of 3 values, not 8*" $tables
set runs [damage garbled tt op_27_1.8.txt {apply {values {lreplace $values 4 4 1.25x}}}]
gmid_harness::expect_refused_collect collect/garbled core $roles $runs "*tt at 27 C and 1.8 V*'1.25x'*" $tables

# temperature sweep

foreach temp {-40 27 125} {
    set record [lindex [gmid::core::sweep $out tt] [expr {$temp + 40}]]
    puts [format "  sweep tt %4d C: vbe3 %.4f V, dvbe %.3f mV, current %.3f uA" $temp \
        [dict get $record vbe3] [expr {[dict get $record dvbe] * 1e3}] [expr {[dict get $record current] * 1e6}]]
}

# Every corner's sweep holds the operating points of its table: Q3's VBE is
# VREF - I R2 and delta-VBE is I R1
foreach corner [dict keys $gmid::corners] {
    set records [gmid::core::sweep $out $corner]
    expect_true sweep/$corner/rows {[llength $records] == 166 && [dict get [lindex $records 0] temp] == -40
        && [dict get [lindex $records end] temp] == 125} "[llength $records] rows"
    set worst 0.0
    foreach temp $gmid::temperatures {
        set row [gmid::core::at $out $corner $temp 1.8]
        set record [lindex $records [expr {$temp + 40}]]
        set vbe3 [expr {[dict get $row vref] - [dict get $row current] * [dict get $row r2]}]
        set dvbe [expr {[dict get $row current] * [dict get $row r1]}]
        set worst [expr {max($worst, abs([dict get $record vbe3] - $vbe3), abs([dict get $record dvbe] - $dvbe))}]
    }
    expect_true sweep/$corner/at_op {$worst < 1e-6} "the sweep is [format %.3g $worst] V off the operating points"

    # VBE falls and delta-VBE rises at every step, and delta-VBE stays
    # within 2 % of VT ln(ratio) as in the PNP table
    set steady 1
    set previous {}
    set error 0.0
    foreach record $records {
        if {$previous ne {} && ([dict get $record vbe3] >= [dict get $previous vbe3] || [dict get $record dvbe] <= [dict get $previous dvbe])} {
            set steady 0
        }
        set error [expr {max($error, abs([dict get $record dvbe] / ([vt [dict get $record temp]] * log($ratio)) - 1))}]
        set previous $record
    }
    expect_true sweep/$corner/monotonic {$steady}
    expect_true sweep/$corner/dvbe_ptat {$error <= 0.02} "delta-VBE is [format %.2f [expr {100 * $error}]] % off VT ln $ratio"
}

# The reader on tables written here from the built tt sweep
set good [dict get [gmid::table::read [gmid::core::sweep_path $out tt]] rows]
proc sweep_case {case rows {header {corner tt ratio 8 vdd 1.8}}} {
    set folder [file join $::scratch sweep $case]
    gmid::table::write [gmid::core::sweep_path $folder tt] tests/gmid_core_test.tcl $header $gmid::core::sweep_columns $rows
    return $folder
}
set records [gmid::core::sweep [sweep_case reversed [lreverse $good]] tt]
expect_true sweep/read/reversed {[dict get [lindex $records 0] temp] == -40 && [dict get [lindex $records end] temp] == 125}
expect_error sweep/read/missing "*core/tt_sweep.tbl is missing*" {gmid::core::sweep [file join $scratch sweep none] tt}
set garbled [file join $scratch sweep garbled]
file mkdir [file join $garbled core]
gmid_harness::write_file [gmid::core::sweep_path $garbled tt] "# garbled
corner tt
columns \{temp current
rows
"
expect_error sweep/read/garbled "*is garbled*" {gmid::core::sweep $garbled tt}
expect_error sweep/read/short_row "*row 3 has not 4 values*" {gmid::core::sweep [sweep_case short [lreplace $good 2 2 {-38 2.37e-06 0.818}]] tt}
expect_error sweep/read/word "*dvbe is 'hot', not a finite number*" {gmid::core::sweep [sweep_case word [lreplace $good 2 2 {-38 2.37e-06 0.818 hot}]] tt}
expect_error sweep/read/other_corner "*is the sweep of corner ss, not tt*" {gmid::core::sweep [sweep_case other_corner $good {corner ss ratio 8 vdd 1.8}] tt}
expect_error sweep/read/no_ratio "*has no 'ratio'*" {gmid::core::sweep [sweep_case no_ratio $good {corner tt vdd 1.8}] tt}
expect_error sweep/read/ratio_1 "*ratio of '1'*" {gmid::core::sweep [sweep_case ratio_1 $good {corner tt ratio 1 vdd 1.8}] tt}
expect_error sweep/read/unknown_corner "*unknown corner 'xx'*" {gmid::core::sweep $out xx}

# grid: a missing, a repeated and an off-grid step, and a step past each end
expect_error sweep/grid/missing "*has no row at 27 C*" {gmid::core::sweep [sweep_case gap [lreplace $good 67 67]] tt}
expect_error sweep/grid/repeated "*has two rows at 27 C*" {gmid::core::sweep [sweep_case twice [linsert $good 67 [lindex $good 67]]] tt}
expect_error sweep/grid/off_grid "*row at 27.5 C, off the sweep's grid*" {gmid::core::sweep [sweep_case off_grid [lreplace $good 67 67 [lreplace [lindex $good 67] 0 0 27.5]]] tt}
expect_error sweep/grid/below "*row at -41 C, off the sweep's grid*" {gmid::core::sweep [sweep_case below [linsert $good 0 [lreplace [lindex $good 0] 0 0 -41]]] tt}
expect_error sweep/grid/above "*row at 126 C, off the sweep's grid*" {gmid::core::sweep [sweep_case above [linsert $good end [lreplace [lindex $good end] 0 0 126]]] tt}

# delta-VBE of zero and below, and the start limit just past and just inside
expect_error sweep/dvbe_zero "*delta-VBE at 27 C is 0 V*" {gmid::core::sweep [sweep_case dvbe_zero [lreplace $good 67 67 [lreplace [lindex $good 67] 3 3 0]]] tt}
expect_error sweep/dvbe_negative "*delta-VBE at 27 C is -0.05 V*" {gmid::core::sweep [sweep_case dvbe_negative [lreplace $good 67 67 [lreplace [lindex $good 67] 3 3 -0.05]]] tt}
expect_error sweep/current_zero "*current at 27 C is 0 A*" {gmid::core::sweep [sweep_case current_zero [lreplace $good 67 67 [lreplace [lindex $good 67] 1 1 0]]] tt}
proc sweep_share {fraction row} {
    lassign $row temp current vbe3 dvbe
    set r1 [expr {$dvbe / $current}]
    set current [expr {$fraction * [vt $temp] * log($::ratio) / $r1}]
    return [list $temp $current $vbe3 [expr {$r1 * $current}]]
}
expect_error sweep/not_started "*current * A at 125 C is below a third of VT ln(8) / R1*" {
    gmid::core::sweep [sweep_case not_started [lreplace $good end end [sweep_share 0.32 [lindex $good end]]]] tt
}
set code [catch {gmid::core::sweep [sweep_case started [lreplace $good end end [sweep_share 0.34 [lindex $good end]]]] tt} message]
expect_true sweep/started {$code == 0} $message

# damaged sweep output: the run is named and no table is written
set runs [gmid_harness::copy_runs core sweep_missing]
file delete [file join $runs fs sweep.txt]
gmid_harness::expect_refused_collect collect/sweep_missing core $roles $runs "*fs, temperature sweep*wrote no*sweep.txt*" $tables
set runs [gmid_harness::copy_runs core sweep_short]
gmid_harness::edit_line [file join $runs ss sweep.txt] 100 ""
gmid_harness::expect_refused_collect collect/sweep_short core $roles $runs "*ss, temperature sweep has no row at 58 C*" $tables
set runs [gmid_harness::copy_runs core sweep_garbled]
gmid_harness::edit_line [file join $runs tt sweep.txt] 50 " 4.70000000e+00  2.5e-06  garbled  0.78  0.73"
gmid_harness::expect_refused_collect collect/sweep_garbled core $roles $runs "*tt, temperature sweep*'garbled'*" $tables
set runs [gmid_harness::copy_runs core sweep_nan]
gmid_harness::edit_line [file join $runs sf sweep.txt] 50 " 8.00000000e+00  nan  0.75  0.78  0.73"
gmid_harness::expect_refused_collect collect/sweep_nan core $roles $runs "*sf, temperature sweep holds nan at 8*" $tables

# role tables just past each limit, and a kit the flow does not know
expect_error settings/ratio_1 "*core ratio '1'*" {gmid::core::jobs [gmid_harness::roles_with $roles core ratio 1] $scratch}
expect_error settings/r1_units_0 "*core r1_units '0'*" {gmid::core::jobs [gmid_harness::roles_with $roles core r1_units 0] $scratch}
expect_error settings/ratio_17 "*core ratio '17'*" {gmid::core::jobs [gmid_harness::roles_with $roles core ratio 17] $scratch}
expect_error settings/ratio_2.5 "*core ratio '2.5' is not a whole number*" {gmid::core::jobs [gmid_harness::roles_with $roles core ratio 2.5] $scratch}
expect_error settings/r2_units_65 "*core r2_units '65'*" {gmid::core::jobs [gmid_harness::roles_with $roles core r2_units 65] $scratch}
expect_error settings/current_0.9u "*core current '0.9e-6'*" {gmid::core::jobs [gmid_harness::roles_with $roles core current 0.9e-6] $scratch}
expect_error settings/current_21u "*core current '21e-6'*" {gmid::core::jobs [gmid_harness::roles_with $roles core current 21e-6] $scratch}
expect_error settings/w_0.34 "*core w '0.34'*" {gmid::core::jobs [gmid_harness::roles_with $roles core unit {w 0.34 l 12.5}] $scratch}
expect_error settings/l_101 "*core l '101'*" {gmid::core::jobs [gmid_harness::roles_with $roles core unit {w 2.85 l 101}] $scratch}
expect_error settings/no_unit_l "*unit has no 'l'*" {gmid::core::jobs [gmid_harness::roles_with $roles core unit {w 2.85}] $scratch}
expect_error settings/nokit "*'nokit'*" {gmid::core::jobs [dict replace $roles kit nokit] $scratch}

harness::finish
