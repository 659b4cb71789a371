# The mismatch tables of the gm/ID flow against the kit's own formula, and their lookup

source tests/gmid_harness.tcl
source gmid/mismatch.tcl
set root [pwd]
set scratch [file join $root build tests gmid_mismatch]
file delete -force $scratch
file mkdir $scratch

# kit mismatch terms of vth0, in V um
set kit_terms {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3 pfet_01v8_lvt 1.089e-2}

# The kit's sigma of delvto in mV. Only nfet_01v8 scales its mismatch term
# with the geometry factors of its threshold shift.
proc kit_sigma {kind w l} {
    set sigma [expr {1000 * [dict get $::kit_terms $kind] / sqrt($w * $l)}]
    if {$kind eq "nfet_01v8"} {
        set sigma [expr {$sigma * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    return $sigma
}

set roles [gmid::roles::load blocks/bandgap/roles.tcl]
set settings [dict get $roles mismatch]
set samples [dict get $settings samples]
set out [gmid_harness::build mismatch $roles]

# figures
foreach kind [dict keys $gmid::kinds] {
    set avt [gmid::mismatch::avt $out $kind]
    puts [format "  %-14s A_VT %.2f mV um for one device, %.2f mV um for a pair" $kind $avt [expr {sqrt(2) * $avt}]]
}

# Both sigmas against the kit's, within three times the scatter of a sigma
# from this many samples
set scatter [expr {3 / sqrt(2 * ($samples - 1))}]
foreach kind [dict keys $gmid::kinds] {
    set table [gmid::table::read [file join $out mismatch $kind.tbl]]
    expect_true table/$kind {[dict get $table seed] == [dict get $settings seed] && [dict get $table gmid] == [dict get $settings gmid]
        && [llength [dict get $table rows]] == [llength [dict get $settings geometries]]}
    foreach record [gmid::table::records $table] {
        set w [dict get $record w]
        set l [dict get $record l]
        set name $kind/[gmid::mismatch::geometry_name [list $w $l]]
        set hand [kit_sigma $kind $w $l]
        puts [format "  %s: sigma VGS %.3f mV, sigma vth %.3f mV, kit %.3f mV" $name \
            [dict get $record sigma_vgs] [dict get $record sigma_vth] $hand]
        expect_near kit/vth/$name [dict get $record sigma_vth] $hand [expr {$scatter * $hand}]
        expect_near kit/vgs/$name [dict get $record sigma_vgs] $hand [expr {$scatter * $hand}]
        expect_near avt/single/$name [dict get $record avt_single] [expr {[dict get $record sigma_vgs] * sqrt($w * $l)}] 1e-3
        expect_near avt/pair/$name [dict get $record avt_pair] [expr {sqrt(2) * [dict get $record avt_single]}] 1e-3
        expect_true samples/$name {[dict get $record samples] == $samples}
    }
}

# The current found from the nominal sweep, checked by a second simulation:
# one nominal device at that current must sit at the role's gm/ID
set gmid [dict get $settings gmid]
foreach kind [dict keys $gmid::kinds] {
    set run [file join $scratch runs mismatch $kind nominal]
    set rows [gmid::mismatch::sweep_data $run nominal.txt [expr {1 + 3 * [llength [dict get $settings geometries]]}]]
    set index 0
    foreach geometry [dict get $settings geometries] {
        incr index
        set exponent [gmid::mismatch::target $run $rows $index $gmid]
        lassign $geometry w l
        set current [expr {10 ** $exponent * $w / $l}]
        set inner [gmid::inner x1 $kind]
        set direction [expr {[gmid::polarity $kind] eq "n" ? "0 d" : "d 0"}]
        set deck [list "Nominal $kind at one current for the mismatch test" {*}[gmid::header sky130A tt] \
            "x1 d d 0 0 [gmid::subckt $kind] w=$w l=$l" "i1 $direction dc $current" \
            .control op "let ratio = abs($inner\[gm\]) / abs($inner\[id\])" "print ratio" .endc .end]
        set case $kind/[gmid::mismatch::geometry_name $geometry]
        if {[catch {harness::figure [harness::run_lines $case $deck] ratio} value]} {
            set value "none: $value"
        } else {
            puts [format "  %s: %.3g A at gm/ID %.3f" $case $current $value]
        }
        expect_near target/$case $value $gmid [expr {0.02 * $gmid}]
    }
}

# target picks the falling side at the highest current, whichever way the
# values run below it
set hump {{-9 0 25 1} {-8 0 14 1} {-7 0 17 1} {-6 0 10 1} {-5 0 3 1}}
expect_near target/falling_side [gmid::mismatch::target hump $hump 1 15] [expr {-7 + 2.0 / 7}] 1e-9
set rising {{-9 0 10 1} {-8 0 14 1} {-7 0 17 1} {-6 0 10 1}}
expect_near target/rising_first [gmid::mismatch::target rising $rising 1 15] [expr {-7 + 2.0 / 7}] 1e-9
expect_error target/above_peak "*gm/ID 30 is outside the nominal sweep*3 to 25*" {gmid::mismatch::target hump $hump 1 30}
expect_error target/below_end "*gm/ID 2 is outside*" {gmid::mismatch::target hump $hump 1 2}

# sigma by hand, and interpolation between sweep points
expect_near sigma/hand [gmid::mismatch::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3)}] 1e-12
expect_near sigma/magnitudes [gmid::mismatch::sigma {-1 -2 -3 -4}] [expr {sqrt(5.0 / 3)}] 1e-12
expect_error sigma/one_value "*needs two values*" {gmid::mismatch::sigma {1}}
expect_true interpolate/middle {[gmid::mismatch::interpolate {{0 1 10} {1 3 20}} 0.25] == {1.5 12.5}}

# avt picks the largest over the geometries, in either order
foreach {case rows} {first_largest {{10 2 200 1 1 9.5 13.4} {20 8 200 1 1 3.0 4.2}}
                     last_largest {{10 2 200 1 1 3.0 4.2} {20 8 200 1 1 9.5 13.4}}} {
    gmid::table::write [file join $scratch $case mismatch pfet_01v8.tbl] tests/gmid_mismatch_test.tcl \
        {kind pfet_01v8 seed 11 gmid 15} $gmid::mismatch::columns $rows
    expect_near avt/$case [gmid::mismatch::avt [file join $scratch $case] pfet_01v8] 9.5 1e-12
}
expect_error avt/unknown_kind "*unknown device 'nfet_05v0'*" {gmid::mismatch::avt $out nfet_05v0}
expect_error avt/missing_table "*is missing*" {gmid::mismatch::avt [file join $scratch none] nfet_01v8}
expect_error avt/other_kind "*not the mismatch table of nfet_01v8*" {
    file mkdir [file join $scratch swapped mismatch]
    file copy -force [file join $out mismatch pfet_01v8.tbl] [file join $scratch swapped mismatch nfet_01v8.tbl]
    gmid::mismatch::avt [file join $scratch swapped] nfet_01v8
}

# damaged run output: the run is named and no table is written
set tables {mismatch/nfet_01v8.tbl mismatch/pfet_01v8.tbl mismatch/pfet_01v8_lvt.tbl}
set runs [gmid_harness::copy_runs mismatch missing]
file delete [file join $runs pfet_01v8 w20_l8 vth.txt]
gmid_harness::expect_refused_collect collect/missing mismatch $roles $runs "*pfet_01v8/w20_l8*wrote no*vth.txt*" $tables
set runs [gmid_harness::copy_runs mismatch short]
gmid_harness::keep_lines [file join $runs pfet_01v8_lvt w10_l2 vgs.txt] 50
gmid_harness::expect_refused_collect collect/short mismatch $roles $runs "*pfet_01v8_lvt/w10_l2*vgs.txt holds 49 sweep points, not 141*" $tables
set runs [gmid_harness::copy_runs mismatch garbled]
set path [file join $runs nfet_01v8 w10_l2 vgs.txt]
set lines [split [gmid_harness::read_file $path] \n]
gmid_harness::edit_line $path 40 [string map {e-01 e-0x} [lindex $lines 39]]
gmid_harness::expect_refused_collect collect/garbled mismatch $roles $runs "*nfet_01v8/w10_l2*not a number*" $tables
set runs [gmid_harness::copy_runs mismatch nominal]
gmid_harness::keep_lines [file join $runs nfet_01v8 nominal nominal.txt] 101
gmid_harness::expect_refused_collect collect/nominal_short mismatch $roles $runs "*nfet_01v8/nominal*holds 100 sweep points*" $tables

# role tables just past each limit, and a kit the flow does not know
proc jobs_with {key value} {
    return [gmid::mismatch::jobs [gmid_harness::roles_with $::roles mismatch $key $value] $::scratch]
}
expect_error settings/samples_9 "*samples '9'*" {jobs_with samples 9}
expect_error settings/short_lvt "*L outside 0.35 to 20.0 um for pfet_01v8_lvt*" {jobs_with geometries {{10 0.34}}}
expect_error settings/too_long "*L outside*" {jobs_with geometries {{10 20.5}}}
expect_error settings/samples_1001 "*samples '1001'*" {jobs_with samples 1001}
expect_error settings/gmid_7.9 "*gm/ID '7.9'*" {jobs_with gmid 7.9}
expect_error settings/gmid_20.1 "*gm/ID '20.1'*" {jobs_with gmid 20.1}
expect_error settings/narrow "*'0.41 2' does not hold a W from 0.42*" {jobs_with geometries {{0.41 2}}}
expect_error settings/garbled_geometry "*not a pair*" {jobs_with geometries {{10 2 3}}}
expect_error settings/nokit "*'nokit'*" {gmid::mismatch::jobs [dict replace $roles kit nokit] $scratch}

harness::finish
