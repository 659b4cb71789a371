# The PNP noise table of the gm/ID flow against hand values, and its lookups

source tests/gmid_harness.tcl
source gmid/pnp.tcl
set root [pwd]
set scratch [file join $root build tests gmid_pnp]
file delete -force $scratch
file mkdir $scratch

# kit values of the pnp_05v5 W3p40L3p40 model
set flicker_exponent 1.30180
set flicker_coefficient 4.9435066e-11
set boltzmann 1.380649e-23
set charge 1.602176634e-19

set roles [gmid::roles::load blocks/bandgap/roles.tcl]
set out [gmid_harness::build pnp $roles]
set table [gmid::pnp::table $out tt 27]
set ratio [dict get $table ratio]
set vt [expr {$boltzmann * ([dict get $table temp] + 273.15) / $charge}]
set units_counts [dict get $roles pnp units]
set currents [dict get $roles pnp currents]

proc row {units current} {
    return [gmid::pnp::at $::table $units [expr {$current * 1e-6}]]
}

# figures at 3 uA
foreach units $units_counts {
    set record [row $units 3]
    puts [format "  %d units at 3 uA: sv_10 %.3e V^2/Hz, vn %.2f uV, dvbe / VT ln %d %.4f" $units \
        [dict get $record sv_10] [expr {[dict get $record vn] * 1e6}] $ratio \
        [expr {[dict get $record dvbe] / ($vt * log($ratio))}]]
}

# table shape, at every corner and temperature
set tables {}
foreach corner [dict keys $gmid::corners] {
    foreach temp $gmid::temperatures {
        set name ${corner}_$temp
        set code [catch {gmid::pnp::table $out $corner $temp} other]
        expect_true table/$name/reads {$code == 0} $other
        if {$code} {
            continue
        }
        lappend tables [file join pnp [file tail [gmid::pnp::path $out $corner $temp]]]
        expect_true table/$name/rows {[llength [dict get $other rows]] == [llength $units_counts] * [llength $currents]}
        expect_true table/$name/header {[dict get $other corner] eq $corner && [dict get $other temp] == $temp && [dict get $other ratio] == 8}
    }
}
expect_true table/paths {[file tail [gmid::pnp::path $out sf -40]] eq "sf_m40.tbl" && [llength $tables] == 15} $tables

# Second simulation: the base currents of one unit and of eight at 3 uA,
# from a lone pair at each corner and temperature. Base-current flicker
# KF Ib^AF, through VT / I on each side, must give the table's density at
# 10 Hz within 5 %. Eight units share their current, so that side carries
# 8^(1 - AF) times the flicker of one unit at the whole current.
proc base_currents {corner temp} {
    set lines [list "PNP base currents at $corner, $temp C" {*}[gmid::header sky130A $corner] ".temp $temp" \
        "xq1 0 b1 e1 $gmid::pnp::device m=1" "xq8 0 b8 e8 $gmid::pnp::device m=8" \
        "vb1 b1 0 dc 0" "vb8 b8 0 dc 0" "i1 0 e1 dc 3u" "i8 0 e8 dc 3u" \
        .control "set num_threads=1" op "let single = abs(i(vb1))" "let eight = abs(i(vb8))" "print single eight" .endc .end]
    set output [harness::run_lines base_${corner}_[string map {- m} $temp] $lines]
    return [list [harness::figure $output single] [harness::figure $output eight]]
}
foreach corner [dict keys $gmid::corners] {
    foreach temp $gmid::temperatures {
        set name ${corner}_$temp
        if {[catch {base_currents $corner $temp} bases]} {
            harness::report flicker/hand_$name 0 $bases
            continue
        }
        if {[catch {gmid::pnp::table $out $corner $temp} other]} {
            harness::report flicker/hand_$name 0 $other
            continue
        }
        lassign $bases single eight
        set thermal [expr {$boltzmann * ($temp + 273.15) / $charge}]
        set hand [expr {($thermal / 3e-6) ** 2 * $flicker_coefficient / 10
            * ($single ** $flicker_exponent + 8 ** (1 - $flicker_exponent) * $eight ** $flicker_exponent)}]
        set record [gmid::pnp::at $other 1 3e-6]
        puts [format "  %s %4d C, 1 unit at 3 uA: beta %.2f, vn %.2f uV, sv_10 %.3e V^2/Hz against %.3e by hand" $corner $temp \
            [expr {(3e-6 - $single) / $single}] [expr {[dict get $record vn] * 1e6}] [dict get $record sv_10] $hand]
        expect_near flicker/hand_$name [expr {[dict get $record sv_10] / $hand}] 1.0 0.05
    }
}

# delta-VBE against VT ln(ratio) within 2 % at every current
foreach units $units_counts {
    set worst 0.0
    set where {}
    foreach current $currents {
        set error [expr {[dict get [row $units $current] dvbe] / ($vt * log($ratio)) - 1}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set where $current
        }
    }
    expect_true pnp/dvbe_units_$units {abs($worst) <= 0.02} \
        "delta-VBE is [format %+.2f [expr {100 * $worst}]] % off VT ln $ratio at $where uA"
}

# vbe is the single side: u units at 2I carry what u/2 units carry at I
expect_near vbe/single_side [dict get [row 2 2] vbe] [dict get [row 1 1] vbe] 1e-6
expect_true vbe/falls_with_units {[dict get [row 4 3] vbe] < [dict get [row 2 3] vbe]
    && [dict get [row 2 3] vbe] < [dict get [row 1 3] vbe]}

# Base-current flicker of u units sharing I goes as u^(1 - AF), on both sides
# alike, while the white floor does not change with u
foreach {more fewer} {2 1 4 2} {
    set measured [expr {[dict get [row $more 3] sv_10] / [dict get [row $fewer 3] sv_10]}]
    set hand [expr {($more / double($fewer)) ** (1 - $flicker_exponent)}]
    expect_near flicker/units_${more}_over_$fewer $measured $hand [expr {0.05 * $hand}]
}

# The flicker density goes as Ib^AF (VT/I)^2, so as I^(AF - 2) at a fixed beta
set measured [expr {[dict get [row 1 7] sv_10] / [dict get [row 1 3] sv_10]}]
set hand [expr {(7.0 / 3) ** ($flicker_exponent - 2)}]
expect_near flicker/current_slope $measured $hand [expr {0.05 * $hand}]

# 1/f between 10 and 100 Hz, where white noise is far below
set record [row 1 3]
expect_near flicker/frequency_slope [expr {[dict get $record sv_10] / [dict get $record sv_100]}] 10.0 0.2

# Shot noise 2qI of each side through VT/I sets the floor, which 100 kHz
# nears: the density there must lie above both sides' shot noise and below
# that plus the flicker extrapolated from 10 Hz
set shot [expr {2 * 2 * $charge * $vt ** 2 / 3e-6}]
set flicker [expr {[dict get $record sv_10] / 1e4}]
expect_true white/floor {[dict get $record sv_100k] > $shot && [dict get $record sv_100k] < 1.3 * ($shot + $flicker)} \
    "sv_100k [dict get $record sv_100k], shot $shot, flicker $flicker V^2/Hz"

# rms against the trapezoidal integral of the stored densities over ln f
foreach units $units_counts {
    set worst 0.0
    foreach current $currents {
        set record [row $units $current]
        set sum 0.0
        set previous {}
        foreach column {sv_10 sv_100 sv_1k sv_10k sv_100k} frequency {10 100 1e3 1e4 1e5} {
            set value [expr {[dict get $record $column] * $frequency}]
            if {$previous ne ""} {
                set sum [expr {$sum + 0.5 * ($previous + $value) * log(10)}]
            }
            set previous $value
        }
        set error [expr {[dict get $record vn] / sqrt($sum) - 1}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    expect_true rms/units_$units {abs($worst) <= 0.2} "vn is [format %+.1f [expr {100 * $worst}]] % off the integral"
}

# lookups
foreach record [gmid::table::records $table] {
    if {[dict get $record units] == 2 && abs([dict get $record current] - 5e-6) < 1e-12} {
        set stored [dict get $record sv_10]
    }
}
expect_near at/exact [dict get [row 2 5] sv_10] $stored 1e-20
set low [row 1 3]
set high [row 1 5]
set middle [gmid::pnp::at $table 1 [expr {sqrt(3e-6 * 5e-6)}]]
expect_near at/log_current_vbe [dict get $middle vbe] [expr {([dict get $low vbe] + [dict get $high vbe]) / 2}] 1e-9
expect_near at/log_log_density [dict get $middle sv_10] [expr {sqrt([dict get $low sv_10] * [dict get $high sv_10])}] 1e-18
expect_error at/below_table "*outside the PNP table*" {gmid::pnp::at $table 1 0.9e-6}
expect_error at/above_table "*outside the PNP table*" {gmid::pnp::at $table 1 21e-6}
expect_error at/unknown_units "*holds no units count '3'*" {gmid::pnp::at $table 3 3e-6}
expect_error at/garbled_units "*holds no units count 'two'*" {gmid::pnp::at $table two 3e-6}
expect_error at/garbled_current "*not a positive number*" {gmid::pnp::at $table 1 3u}

# Interpolation with rows out of order and values that fall or rise with I
set synthetic [file join $scratch synthetic.tbl]
set rising {1 4e-6 0.70 0.050 4e-12 4e-13 4e-14 4e-15 4e-16 4e-5}
set falling {1 1e-6 0.60 0.060 1e-12 1e-13 1e-14 1e-15 1e-16 1e-5}
foreach {case rows} [list descending [list $rising $falling] ascending [list $falling $rising]] {
    gmid::table::write $synthetic tests/gmid_pnp_test.tcl {corner tt temp 27 ratio 8} $gmid::pnp::columns $rows
    set record [gmid::pnp::at [gmid::pnp::read $synthetic] 1 2e-6]
    expect_near at/$case/vbe [dict get $record vbe] 0.65 1e-9
    expect_near at/$case/dvbe [dict get $record dvbe] 0.055 1e-9
    expect_near at/$case/sv_10 [dict get $record sv_10] 2e-12 1e-20
    expect_near at/$case/vn [dict get $record vn] 2e-5 1e-12
}

# a table without its header or with a garbled row is refused
gmid::table::write $synthetic tests/gmid_pnp_test.tcl {corner tt temp 27} $gmid::pnp::columns [list $rising]
expect_error read/no_ratio "*has no 'ratio'*" {gmid::pnp::read $synthetic}
gmid_harness::write_file $synthetic "# garbled\ncorner tt temp 27 ratio 8\ncolumns {$gmid::pnp::columns}\nrows {{1 1e-6 0.6}}\n"
expect_error read/short_row "*row 1 has not 10 values*" {gmid::pnp::read $synthetic}
expect_error read/missing "*is missing*" {gmid::pnp::read [file join $scratch none.tbl]}

# the table of one corner and temperature: missing, garbled, and a header
# that names another corner or temperature
proc table_case {case header rows} {
    set folder [file join $::scratch tables $case]
    gmid::table::write [gmid::pnp::path $folder sf -40] tests/gmid_pnp_test.tcl $header $gmid::pnp::columns $rows
    return $folder
}
set good [table_case good {corner sf temp -40 ratio 8} [list $falling $rising]]
expect_true table/read_good {[dict get [gmid::pnp::table $good sf -40] temp] == -40}
expect_error table/missing "*pnp/sf_m40.tbl is missing*" {gmid::pnp::table [file join $scratch tables none] sf -40}
set garbled [file join $scratch tables garbled]
file mkdir [file join $garbled pnp]
gmid_harness::write_file [gmid::pnp::path $garbled sf -40] "# garbled\ncorner sf temp -40\ncolumns \{units current\nrows\n"
expect_error table/garbled "*is garbled*" {gmid::pnp::table $garbled sf -40}
expect_error table/other_corner "*holds corner tt at -40 C, not sf at -40 C*" {
    gmid::pnp::table [table_case other_corner {corner tt temp -40 ratio 8} [list $falling $rising]] sf -40
}
expect_error table/other_temp "*holds corner sf at 27 C, not sf at -40 C*" {
    gmid::pnp::table [table_case other_temp {corner sf temp 27 ratio 8} [list $falling $rising]] sf -40
}
expect_error table/no_temp "*has no 'temp'*" {gmid::pnp::table [table_case no_temp {corner sf ratio 8} [list $falling $rising]] sf -40}
expect_error table/unknown_corner "*unknown corner 'xx'*" {gmid::pnp::table $good xx -40}
expect_error table/garbled_temp "*temperature 'cold' is not a number*" {gmid::pnp::table $good sf cold}

# damaged run output: the run is named and no table is written
set runs [gmid_harness::copy_runs pnp missing]
file delete [file join $runs tt_27 units_2 spectrum_3.txt]
gmid_harness::expect_refused_collect collect/missing pnp $roles $runs "*tt_27*units_2 at 3 uA*wrote no*spectrum_3.txt*" $tables
set runs [gmid_harness::copy_runs pnp short]
gmid_harness::keep_lines [file join $runs sf_m40 units_4 spectrum_8.txt] 30
gmid_harness::expect_refused_collect collect/short pnp $roles $runs "*sf_m40*units_4 at 20 uA*holds 29 points, not 41*" $tables
set runs [gmid_harness::copy_runs pnp garbled]
gmid_harness::edit_line [file join $runs ff_125 units_1 op_1.txt] 2 " 6.79e-01  6.79e-01  garbled"
gmid_harness::expect_refused_collect collect/garbled pnp $roles $runs "*ff_125*units_1 at 1 uA*'garbled'*" $tables
set runs [gmid_harness::copy_runs pnp empty]
gmid_harness::write_file [file join $runs fs_m40 units_1 total_2.txt] ""
gmid_harness::expect_refused_collect collect/empty pnp $roles $runs "*fs_m40*units_1 at 2 uA*holds no data*" $tables
set runs [gmid_harness::copy_runs pnp frequency]
gmid_harness::edit_line [file join $runs ss_27 units_1 spectrum_1.txt] 12 " 1.10000000e+02  1.0e-07"
gmid_harness::expect_refused_collect collect/frequency pnp $roles $runs "*ss_27*1.1*e+02 Hz where 100 Hz was expected*" $tables

# role tables just past each limit, and a kit the flow does not know
expect_error settings/units_0 "*units count '0'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp units {0 1}] $scratch}
expect_error settings/ratio_1 "*ratio '1'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp ratio 1] $scratch}
expect_error settings/one_current "*lists 1 currents*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp currents 3] $scratch}
expect_error settings/units_9 "*units count '9'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp units {1 9}] $scratch}
expect_error settings/ratio_17 "*ratio '17'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp ratio 17] $scratch}
expect_error settings/current_0.9 "*current '0.9'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp currents {0.9 3}] $scratch}
expect_error settings/current_20.5 "*current '20.5'*" {gmid::pnp::jobs [gmid_harness::roles_with $roles pnp currents {3 20.5}] $scratch}
expect_error settings/nokit "*'nokit'*" {gmid::pnp::jobs [dict replace $roles kit nokit] $scratch}

harness::finish
