# Noise tables of the gm/ID flow against hand values, a second simulation and the DC tables

source tests/gmid_harness.tcl
foreach part {kit table run roles dc noise} {
    source gmid/$part.tcl
}
set root [pwd]
set scratch [file join $root build tests gmid_noise]
file delete -force $scratch
file mkdir $scratch
set env(GMID_JOBS) [expr {min([gmid::run::cores], 2)}]
set boltzmann 1.380649e-23
set kelvin 300.15
set gmid::corners [dict filter $gmid::corners key tt]
set gmid::temperatures 27
set roles [gmid::roles::load blocks/bandgap/roles.tcl]
set runs [file join $scratch runs]
set out [file join $scratch out]

# The row of a sweep whose gm/ID lies nearest the target
proc row_near {table l target} {
    set best {}
    foreach record [gmid::table::sweep $table $l] {
        if {$best eq "" || abs([dict get $record gmid] - $target) < abs([dict get $best gmid] - $target)} {
            set best $record
        }
    }
    return $best
}

# the tables, and the DC tables at tt and 27 C beside them

set start [clock milliseconds]
set code [catch {
    gmid::run::all [list {*}[gmid::noise::jobs $roles [file join $runs noise]] {*}[gmid::dc::jobs $roles [file join $runs dc]]]
    gmid::noise::collect $roles [file join $runs noise] $out
    gmid::dc::collect $roles [file join $runs dc] $out
} message]
expect_true build/runs {$code == 0} $message
puts "  noise and DC runs in [expr {([clock milliseconds] - $start) / 1000.0}] s"
set tables {}
dict for {bench setting} [dict get $roles benches] {
    set code [catch {gmid::noise::table $out $bench 27} table]
    expect_true read/$bench {$code == 0} $table
    if {$code == 0} {
        dict set tables $bench $table
        expect_true lengths/$bench {[llength [gmid::table::lengths $table]] == [llength [gmid::roles::gates $roles $bench]]}
        puts "  $bench: [llength [dict get $table rows]] rows"
    }
}
if {[dict size $tables] != [dict size [dict get $roles benches]]} {
    harness::finish
    exit 1
}

# id and gm/ID of the noise rows against the DC table's at the same VGS,
# above 0.1 nA and at gm/ID of 5 or more. The DC table's gm of a single is
# the model's, which leaves out the kit's fixed diffusion resistance.
proc against_dc {out bench temp table} {
    set dc [gmid::table::read_device [gmid::roles::dc_path $out $bench tt $temp]]
    set worst {id 0.0 gmid 0.0}
    foreach l [gmid::table::lengths $table] {
        set sweep [gmid::table::sweep $dc $l]
        foreach record [gmid::table::sweep $table $l] {
            if {[dict get $record id] < 1e-10 || [dict get $record gmid] < 5} {
                continue
            }
            foreach point $sweep {
                if {abs([dict get $point vgs] - [dict get $record vgs]) < 1e-6} {
                    set error [expr {abs([dict get $record gmid] * [dict get $point id] / [dict get $point gm] - 1)}]
                    dict set worst gmid [expr {max([dict get $worst gmid], $error)}]
                    set error [expr {abs([dict get $record id] / [dict get $point id] - 1)}]
                    dict set worst id [expr {max([dict get $worst id], $error)}]
                }
            }
        }
    }
    return $worst
}
dict for {bench table} $tables {
    set worst [tcl::mathfunc::max {*}[dict values [against_dc $out $bench 27 $table]]]
    puts "  $bench: id and gm/ID against the DC table, worst [format %.3f [expr {100 * $worst}]] %"
    expect_true against_dc/$bench {$worst < 0.015} "[format %.2f [expr {100 * $worst}]] %"
}

# The pair bench at the other two temperatures, on six lengths, against the
# DC tables at the same temperature
set pair_only [dict replace $roles benches [dict filter [dict get $roles benches] key pair] lengths {0.5 1 2 4 8 20}]
set gmid::temperatures {-40 125}
set hot_cold [file join $scratch hot_cold]
set code [catch {
    gmid::run::all [list {*}[gmid::noise::jobs $pair_only [file join $hot_cold runs noise]] {*}[gmid::dc::jobs $pair_only [file join $hot_cold runs dc]]]
    gmid::noise::collect $pair_only [file join $hot_cold runs noise] [file join $hot_cold out]
    gmid::dc::collect $pair_only [file join $hot_cold runs dc] [file join $hot_cold out]
} message]
set gmid::temperatures 27
expect_true temperatures/runs {$code == 0} $message
foreach temp {-40 125} {
    set code [catch {gmid::noise::table [file join $hot_cold out] pair $temp} table]
    expect_true temperatures/$temp/reads {$code == 0} $table
    if {$code} {
        continue
    }
    expect_true temperatures/$temp/header {[dict get $table temp] == $temp && [llength [gmid::table::lengths $table]] == 6}
    set worst [against_dc [file join $hot_cold out] pair $temp $table]
    puts [format "  pair at %d C against the DC table: id worst %.3f %%, gm/ID worst %.3f %%" $temp \
        [expr {100 * [dict get $worst id]}] [expr {100 * [dict get $worst gmid]}]]
    foreach column {id gmid} {
        expect_true temperatures/$temp/against_dc_$column {[dict get $worst $column] < 0.015} \
            "[format %.2f [expr {100 * [dict get $worst $column]}]] %"
    }
}
expect_true temperatures/paths {[file tail [gmid::noise::path $out pair -40]] eq "pair_m40.tbl"
    && [file exists [file join $hot_cold out noise pair_m40.tbl]] && [file exists [file join $hot_cold out noise pair_125.tbl]]}

# Second simulation: a lone device written here, its drain noise current
# read up to 10 GHz. At 10 Hz its density over gm squared times W L must
# match the table. Flicker noise still rules 100 kHz on a 0.5 um gate of
# these models (the pfet_01v8 by about 8 times, the nfet_01v8 by about 150),
# so the white floor is read at 10 GHz and must give 4 k T gamma / gm with
# gamma between 0.5 and 2, and lie at or below the table's 100 kHz figure.
proc alone {case kind l vgs vds vsb} {
    lassign [gmid_harness::lone_nodes $kind $vgs $vds $vsb] bulk source gate drain
    set lines [list "$case, a lone device for its noise" {*}[gmid::header sky130A tt] ".temp 27" \
        "vb b 0 dc $bulk" "vs s 0 dc $source" "vg g 0 dc $gate ac 1" "vd d 0 dc $drain" "vmeter d top dc 0" \
        "hmeter out 0 vmeter 1" "x1 top g s b sky130_fd_pr__$kind w=10 l=$l" \
        .control "set num_threads=1" "ac lin 1 10 10" "let transconductance = abs(real(v(out)))" \
        "print transconductance" "noise v(out) vg dec 1 10 1e10" "setplot previous" \
        "let low = onoise_spectrum\[0\]^2" "let floor = onoise_spectrum\[9\]^2" "print low floor" .endc .end]
    set output [harness::run_lines $case $lines]
    return [list [harness::figure $output transconductance] [harness::figure $output low] [harness::figure $output floor]]
}

dict for {bench table} $tables {
    set setting [dict get $roles benches $bench]
    set point [row_near $table 0.5 6]
    set vgs [dict get $point vgs]
    set code [catch {alone white_$bench [dict get $setting kind] 0.5 $vgs [dict get $setting vds] [dict get $setting vsb]} figures]
    expect_true white/$bench/runs {$code == 0} $figures
    if {$code} {
        continue
    }
    lassign $figures gm low floor
    set area [expr {10 * 0.5}]
    set gamma [expr {$floor / (4 * $boltzmann * $kelvin * $gm)}]
    set white [expr {4 * $boltzmann * $kelvin * $gamma / $gm * $area}]
    puts [format "  %s 0.5 um at VGS = %s V, gm/ID %.1f: gamma %.2f, white floor %.3g against %.3g V^2 um^2/Hz at 100 kHz" \
        $bench $vgs [dict get $point gmid] $gamma $white [dict get $point sv_100k]]
    expect_true white/$bench/gamma {$gamma >= 0.5 && $gamma <= 2.0} "gamma = $gamma"
    expect_true white/$bench/below_100k {$white <= [dict get $point sv_100k] * 1.01} "$white above [dict get $point sv_100k]"
    expect_near white/$bench/sv_10 [expr {$low / $gm ** 2 * $area / [dict get $point sv_10]}] 1.0 0.01
    expect_near white/$bench/gm [expr {$gm / ([dict get $point gmid] * [dict get $point id])}] 1.0 0.01
}

# The stored integral against the five stored densities joined as power
# laws, straight lines on log-log axes, above 0.1 nA. A trapezoid of S f in
# log f over-reads a white decade by 41 %, so it could not hold 20 %.
proc decades_integral {record} {
    set sum 0.0
    set frequency 10.0
    set columns {sv_10 sv_100 sv_1k sv_10k sv_100k}
    for {set i 0} {$i < 4} {incr i} {
        set low [dict get $record [lindex $columns $i]]
        set high [dict get $record [lindex $columns [expr {$i + 1}]]]
        set slope [expr {log10($high / $low)}]
        if {abs($slope + 1) < 1e-9} {
            set sum [expr {$sum + $low * $frequency * log(10)}]
        } else {
            set sum [expr {$sum + $low * $frequency / ($slope + 1) * (10 ** ($slope + 1) - 1)}]
        }
        set frequency [expr {10 * $frequency}]
    }
    return $sum
}

dict for {bench table} $tables {
    set worst 1.0
    foreach record [gmid::table::records $table] {
        if {[dict get $record id] < 1e-10} {
            continue
        }
        set ratio [expr {[decades_integral $record] / [dict get $record vn2]}]
        if {abs($ratio - 1) > abs($worst - 1)} {
            set worst $ratio
            set where "L = [dict get $record l] um, VGS = [dict get $record vgs]"
        }
    }
    puts "  $bench: integral from the stored densities over vn2, worst [format %.3f $worst] at $where"
    expect_near integral/$bench $worst 1.0 0.2
}
expect_near integral/hand_one_over_f [decades_integral {sv_10 1 sv_100 0.1 sv_1k 0.01 sv_10k 0.001 sv_100k 0.0001}] [expr {10 * log(1e4)}] 1e-9
expect_near integral/hand_white [decades_integral {sv_10 1 sv_100 1 sv_1k 1 sv_10k 1 sv_100k 1}] [expr {1e5 - 10}] 1e-6

# figures: flicker density at 10 Hz times W L at gm/ID 15
dict for {bench table} $tables {
    set figures {}
    foreach l [gmid::table::lengths $table] {
        if {[catch {gmid::noise::at $table $l 15} point]} {
            lappend figures "$l: none"
        } else {
            lappend figures [format "%s: %.3g" $l [dict get $point sv_10]]
        }
    }
    puts "  figure $bench sv_10 at gm/ID 15 by L (V^2 um^2/Hz): [join $figures {, }]"
}

# Synthetic runs: one gate of 2 x 20 um, four bias points, checked by hand
set gmid::noise::start 0.5
set gmid::noise::top 0.575
proc synthetic {case {change {}}} {
    set run [file join $::scratch synthetic $case]
    file mkdir $run
    set totals {}
    set spectra {}
    set gains {}
    foreach vgs [gmid::noise::biases] current {1e-6 2e-6 4e-6 8e-6} {
        lappend totals " onoise_total vgs id source onoise_total" [format "1e-3 %s %g %g 1e-3" $vgs $current $current]
        lappend spectra " frequency onoise_spectrum"
        for {set point 0} {$point <= 40} {incr point} {
            set frequency [expr {10 * 10 ** ($point / 10.0)}]
            lappend spectra [format "%.8e %.8e" $frequency [expr {1e-6 / sqrt($frequency / 10)}]]
        }
        lappend gains " frequency gain" [format "10 %g" [expr {20 * $current * 1e6}]]
    }
    harness::rewrite [file join $run totals.txt] $totals
    harness::rewrite [file join $run spectra.txt] $spectra
    harness::rewrite [file join $run gains.txt] $gains
    if {$change ne ""} {
        apply [list {run} $change] $run
    }
    return [gmid::noise::rows $run {40 2 20} 10]
}
set rows [synthetic good]
expect_true synthetic/rows {[llength $rows] == 4}
set row [lindex $rows 0]
lassign $row l stack vgs gmid id sv_10 sv_100 sv_1k sv_10k sv_100k vn2
# drain noise 1e-12 A/rtHz over gm = 20 uS, times 10 x 40 um
expect_near synthetic/gmid $gmid 20.0 1e-9
expect_near synthetic/sv_10 [expr {$sv_10 / (1e-12 ** 2 / 2e-5 ** 2 * 400)}] 1.0 1e-9
expect_near synthetic/sv_100k [expr {$sv_100k / (1e-14 ** 2 / 2e-5 ** 2 * 400)}] 1.0 1e-6
expect_near synthetic/vn2 [expr {$vn2 / (1e-9 ** 2 / 2e-5 ** 2 * 400)}] 1.0 1e-9
expect_true synthetic/stack {$l == 40 && $stack == 2 && $vgs eq "0.500"} $row

# broken run output; each error names the run
foreach {case change pattern} {
    missing_totals {file delete [file join $run totals.txt]} "*noise run *missing_totals*wrote no*"
    missing_gains {file delete [file join $run gains.txt]} "*noise run *missing_gains*wrote no*"
    short_spectra {harness::rewrite [file join $run spectra.txt] [lrange [harness::lines_of [file join $run spectra.txt]] 0 50]} "*noise run *short_spectra*spectrum points*"
    garbled_totals {harness::rewrite [file join $run totals.txt] [string map {2e-06 2x-06} [harness::lines_of [file join $run totals.txt]]]} "*noise run *garbled_totals*"
    nan_spectrum {harness::rewrite [file join $run spectra.txt] [string map {1.00000000e-06 nan} [harness::lines_of [file join $run spectra.txt]]]} "*noise run *nan_spectrum*"
    wrong_bias {harness::rewrite [file join $run totals.txt] [string map {0.525 0.625} [harness::lines_of [file join $run totals.txt]]]} "*noise run *wrong_bias*VGS = 0.625*"
    shifted_grid {harness::rewrite [file join $run spectra.txt] [string map {1.00000000e+03 1.1e+03} [harness::lines_of [file join $run spectra.txt]]]} "*noise run *shifted_grid*1.1e+03 Hz*"
} {
    expect_error broken/$case $pattern [list synthetic $case $change]
}

# the stack rule, just inside and just past 1 %
set rows [synthetic inside {harness::rewrite [file join $run totals.txt] [string map {{2e-06 2e-06} {2e-06 2.0198e-06}} [harness::lines_of [file join $run totals.txt]]]}]
expect_true agreement/inside {[llength $rows] == 4} "[llength $rows] rows"
set rows [synthetic past {harness::rewrite [file join $run totals.txt] [string map {{2e-06 2e-06} {2e-06 2.0202e-06}} [harness::lines_of [file join $run totals.txt]]]}]
expect_true agreement/past {[llength $rows] == 2 && [lindex $rows 0 2] eq "0.550"} $rows
set gmid::noise::start 0.1
set gmid::noise::top 1.8

# refused set-ups and a broken build leaves no table
set bad [dict replace $roles kit nokit]
expect_error refused/nokit "*kit 'nokit'*" {gmid::noise::jobs $bad [file join $scratch refused]}
set bad $roles
dict set bad benches pair kind pfet_nokind
expect_error refused/unknown_kind "*unknown device 'pfet_nokind'*" {gmid::noise::jobs $bad [file join $scratch refused]}
set copy [file join $scratch broken_build]
file copy [file join $runs noise] $copy
file delete [file join $copy second_27 gate4 spectra.txt]
expect_error refused/partial_build "*noise run *second*gate4*" {gmid::noise::collect $roles $copy [file join $scratch broken_out]}
expect_true refused/nothing_written {![file exists [file join $scratch broken_out]]}

# reading a table
proc table_file {name header rows} {
    set path [file join $::scratch tables $name.tbl]
    gmid::table::write $path tests/gmid_noise_test.tcl $header $gmid::noise::columns $rows
    return $path
}
set header {kind pfet_01v8_lvt bench pair corner tt temp 27 vds 0.3 vsb 0 w_tb 10}
set good {
    {2 1 0.2 28 1e-9 1e-10 1e-11 1e-12 1e-13 1e-13 1e-8}
    {2 1 0.3 20 1e-8 4e-11 4e-12 4e-13 8e-14 5e-14 5e-9}
}
expect_true read/good {![catch {gmid::noise::read [table_file good $header $good]}]}
expect_error read/missing "*is missing*" {gmid::noise::read [file join $scratch tables none.tbl]}
set path [file join $scratch tables garbled.tbl]
harness::rewrite $path [list "# garbled" "kind pfet_01v8" "columns \{l stack" "rows"]
expect_error read/garbled "*garbled*" {gmid::noise::read $path}
set negative $good
lset negative 1 7 -4e-13
expect_error read/negative "*sv_1k = -4e-13*" {gmid::noise::read [table_file negative $header $negative]}
set negative $good
lset negative 0 3 -28
expect_error read/negative_gmid "*gmid = -28*" {gmid::noise::read [table_file negative_gmid $header $negative]}
set nan $good
lset nan 1 10 nan
expect_error read/nan "*vn2 is 'nan', not a finite number*" {gmid::noise::read [table_file nan $header $nan]}
expect_error read/no_header_key "*has no 'w_tb'*" {gmid::noise::read [table_file no_key [dict remove $header w_tb] $good]}
expect_error read/nokit_kind "*unknown device 'nokit'*" {gmid::noise::read [table_file bad_kind [dict replace $header kind nokit] $good]}
expect_error read/missing_column "*has no column 'vn2'*" {
    set path [file join $scratch tables no_column.tbl]
    gmid::table::write $path tests/gmid_noise_test.tcl $header [lrange $gmid::noise::columns 0 end-1] [lmap row $good {lrange $row 0 end-1}]
    gmid::noise::read $path
}

# the table of one bench and temperature: missing, garbled, and a header
# that names another bench, corner or temperature
proc bench_table {case header rows} {
    set folder [file join $::scratch benches $case]
    gmid::table::write [gmid::noise::path $folder pair -40] tests/gmid_noise_test.tcl $header $gmid::noise::columns $rows
    return $folder
}
set cold [dict replace $header temp -40]
expect_true table/good {[dict get [gmid::noise::table [bench_table good $cold $good] pair -40] temp] == -40}
expect_error table/missing "*noise/pair_m40.tbl is missing*" {gmid::noise::table [file join $scratch benches none] pair -40}
set folder [file join $scratch benches garbled]
file mkdir [file join $folder noise]
harness::rewrite [gmid::noise::path $folder pair -40] [list "# garbled" "kind pfet_01v8_lvt" "columns \{l stack" "rows"]
expect_error table/garbled "*garbled*" {gmid::noise::table $folder pair -40}
expect_error table/other_temp "*holds bench pair at tt, 27 C, not bench pair at tt, -40 C*" {
    gmid::noise::table [bench_table other_temp $header $good] pair -40
}
expect_error table/other_bench "*holds bench mirror at tt, -40 C, not bench pair*" {
    gmid::noise::table [bench_table other_bench [dict replace $cold bench mirror] $good] pair -40
}
expect_error table/other_corner "*holds bench pair at sf, -40 C, not bench pair at tt, -40 C*" {
    gmid::noise::table [bench_table other_corner [dict replace $cold corner sf] $good] pair -40
}
expect_error table/garbled_temp "*temperature 'cold' is not a number*" {gmid::noise::table [bench_table good $cold $good] pair cold}

# lookups on a hand table: gm/ID rises to a peak of 30 at 0.3 V, then falls
set rising {
    {4 1 0.1 10 1e-10 8e-10 8e-11 8e-12 8e-13 8e-14 8e-9}
    {4 1 0.2 20 1e-9 4e-10 4e-11 4e-12 4e-13 4e-14 4e-9}
    {4 1 0.3 30 1e-8 2e-10 2e-11 2e-12 2e-13 2e-14 2e-9}
    {4 1 0.4 25 1e-7 1e-10 1e-11 1e-12 1e-13 1e-14 1e-9}
    {4 1 0.5 15 1e-6 4e-10 4e-11 4e-12 4e-13 4e-14 4e-9}
    {4 1 0.6 5 1e-5 1.6e-9 1.6e-10 1.6e-11 1.6e-12 1.6e-13 1.6e-8}
}
set table [gmid::noise::read [table_file rising $header $rising]]
set reversed [gmid::noise::read [table_file reversed $header [lreverse $rising]]]
set point [gmid::noise::at $table 4 20]
expect_near at/falling_side_vgs [dict get $point vgs] 0.45 1e-9
expect_near at/log_id [dict get $point id] [expr {sqrt(1e-7 * 1e-6)}] 1e-15
expect_near at/log_sv_10 [dict get $point sv_10] [expr {sqrt(1e-10 * 4e-10)}] 1e-20
expect_near at/exact_row [dict get [gmid::noise::at $table 4 15] vgs] 0.5 1e-9
expect_near at/rows_reversed [dict get [gmid::noise::at $reversed 4 20] vgs] 0.45 1e-9
expect_near at/peak [dict get [gmid::noise::at $table 4 30] vgs] 0.3 1e-9
expect_near at/near_peak [dict get [gmid::noise::at $table 4 29] vgs] 0.32 1e-9
expect_near at/near_end [dict get [gmid::noise::at $table 4 6] vgs] 0.59 1e-9
expect_error at/above_peak "*gm/ID 30.5 is outside the noise table at L = 4 um*" {gmid::noise::at $table 4 30.5}
expect_error at/below_lowest "*gm/ID 4.9 is outside*" {gmid::noise::at $table 4 4.9}
expect_error at/length "*L = 5 um is outside the table*" {gmid::noise::at $table 5 20}
expect_error at/not_a_number "*not a positive number*" {gmid::noise::at $table 4 abc}
expect_error at/zero "*not a positive number*" {gmid::noise::at $table 4 0}

# A falling side that dips and rises again: the first bracket past the peak
# is taken, whichever of its two ends is the higher
set wiggle {
    {4 1 0.3 30 1e-8 2e-10 2e-11 2e-12 2e-13 2e-14 2e-9}
    {4 1 0.4 20 1e-7 1e-10 1e-11 1e-12 1e-13 1e-14 1e-9}
    {4 1 0.5 24 1e-6 4e-10 4e-11 4e-12 4e-13 4e-14 4e-9}
    {4 1 0.6 10 1e-5 1.6e-9 1.6e-10 1.6e-11 1.6e-12 1.6e-13 1.6e-8}
}
set table [gmid::noise::read [table_file wiggle $header $wiggle]]
expect_near at/first_bracket_falling [dict get [gmid::noise::at $table 4 22] vgs] 0.38 1e-9
expect_near at/falling_after_dip [dict get [gmid::noise::at $table 4 12] vgs] [expr {0.5 + 0.1 * 12 / 14.0}] 1e-9
set dip {
    {4 1 0.3 30 1e-8 2e-10 2e-11 2e-12 2e-13 2e-14 2e-9}
    {4 1 0.4 10 1e-7 1e-10 1e-11 1e-12 1e-13 1e-14 1e-9}
    {4 1 0.5 14 1e-6 4e-10 4e-11 4e-12 4e-13 4e-14 4e-9}
}
set table [gmid::noise::read [table_file dip $header $dip]]
expect_near at/lowest_inside [dict get [gmid::noise::at $table 4 11] vgs] 0.395 1e-9
expect_error at/below_dip "*gm/ID 9 is outside*" {gmid::noise::at $table 4 9}
set single {{4 1 0.3 30 1e-8 2e-10 2e-11 2e-12 2e-13 2e-14 2e-9}}
set table [gmid::noise::read [table_file single $header $single]]
expect_error at/single_point "*single point at L = 4 um*" {gmid::noise::at $table 4 30}

harness::finish
