# DC device tables of the gm/ID flow against hand values and second simulations

source tests/gmid_harness.tcl
foreach part {kit table run roles dc} {
    source gmid/$part.tcl
}
set root [pwd]
set scratch [file join $root build tests gmid_dc]
file delete -force $scratch
file mkdir $scratch

# runner cores: the OMP_NUM_THREADS that the runner sets for ngspice must
# not cap the count, while the process's affinity and GMID_JOBS still do
proc without_omp {script} {
    global env
    set saved {}
    foreach name {OMP_NUM_THREADS OMP_THREAD_LIMIT} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
            unset env($name)
        }
    }
    set code [catch {uplevel 1 $script} result]
    dict for {name value} $saved {
        set env($name) $value
    }
    return -code $code $result
}
unset -nocomplain env(GMID_JOBS)
set all [without_omp {exec nproc}]
set pair [without_omp {exec taskset -c 0,1 nproc}]
set env(OMP_NUM_THREADS) 1
expect_true cores/omp_ignored {[gmid::run::cores] == $all} "[gmid::run::cores] cores against nproc's $all"
gmid::run::all {}
expect_true cores/after_run_all {[gmid::run::cores] == $all && $env(OMP_NUM_THREADS) == 1} \
    "[gmid::run::cores] cores against nproc's $all, OMP_NUM_THREADS $env(OMP_NUM_THREADS)"
set child [file join $scratch cores.tcl]
harness::rewrite $child [list "source gmid/run.tcl" "puts \[gmid::run::cores\]"]
set limited [exec taskset -c 0,1 tclsh $child]
expect_true cores/affinity {$limited == $pair} "$limited cores under taskset -c 0,1 against nproc's $pair"

# with no nproc on the path the runner says so and runs one deck at a time
set empty [file join $scratch empty_path]
file mkdir $empty
catch {exec env PATH=$empty [info nameofexecutable] $child 2>@1} said
expect_true cores/no_nproc {[lindex [split [string trim $said] \n] end] == 1 && [string match "*cores cannot be counted*" $said]} $said

# a deck that ran to its end is not run again, unless its text changed
set folder [file join $scratch stale]
set deck {"Stale check" "vd d 0 dc 1" "rd d 0 1k" .control "set num_threads=1" op .endc .end}
gmid::run::all [list $folder $deck]
expect_true stale/done_skipped {[gmid::run::stale [list $folder $deck]] eq {}}
set changed [lreplace $deck 2 2 "rd d 0 2k"]
expect_true stale/changed_run {[gmid::run::stale [list $folder $changed]] eq [list $folder $changed]}
file delete [file join $folder done]
expect_true stale/unfinished_run {[gmid::run::stale [list $folder $deck]] eq [list $folder $deck]}
set failing [lreplace $deck 2 2 "rd d nowhere_at_all"]
expect_error stale/ignored_line_fails "*stale*ignored*" {gmid::run::all [list $folder $failing]}
expect_true stale/failed_run {[gmid::run::stale [list $folder $failing]] eq [list $folder $failing]}
set env(GMID_JOBS) 3
expect_true cores/jobs_win {[gmid::run::cores] == 3} [gmid::run::cores]
set env(GMID_JOBS) 1
expect_true cores/jobs_1 {[gmid::run::cores] == 1} [gmid::run::cores]
set env(GMID_JOBS) 0
expect_error cores/jobs_0 "*GMID_JOBS is '0'*" {gmid::run::cores}
set env(GMID_JOBS) 1.5
expect_error cores/jobs_garbled "*GMID_JOBS is '1.5'*" {gmid::run::cores}
set env(GMID_JOBS) [expr {min($all, 2)}]
set boltzmann 1.380649e-23
set charge 1.602176634e-19

# Only tt at 27 C is built here; the other corners and temperatures run the
# same deck writer with other header lines.
set gmid::corners [dict filter $gmid::corners key tt]
set gmid::temperatures 27
set roles [gmid::roles::load blocks/bandgap/roles.tcl]
set runs [file join $scratch runs]
set out [file join $scratch out]

proc build {roles runs out} {
    gmid::run::all [gmid::dc::jobs $roles $runs]
    gmid::dc::collect $roles $runs $out
}

proc gm_over_id {record} {
    return [expr {[dict get $record gm] / [dict get $record id]}]
}

# The row of a sweep whose gm/ID lies nearest the target on the falling side
proc row_near {table l target} {
    set best {}
    set found 0
    foreach record [gmid::table::sweep $table $l] {
        if {[dict get $record id] < 1e-12} {
            continue
        }
        set gmid [gm_over_id $record]
        if {$best eq "" || abs($gmid - $target) < abs([gm_over_id $best] - $target)} {
            set best $record
        }
    }
    return $best
}

# the tables of the role table

set start [clock milliseconds]
set code [catch {build $roles $runs $out} message]
expect_true build/runs {$code == 0} $message
puts "  [expr {[llength [gmid::dc::jobs $roles [file join $scratch jobs_only]]] / 2}] DC runs in [expr {([clock milliseconds] - $start) / 1000.0}] s"
set tables {}
dict for {bench setting} [dict get $roles benches] {
    set path [gmid::roles::dc_path $out $bench tt 27]
    set code [catch {gmid::table::read_device $path} table]
    expect_true read/$bench {$code == 0} $table
    if {$code == 0} {
        dict set tables $bench $table
        set gates [gmid::roles::gates $roles $bench]
        expect_true lengths/$bench {[llength [gmid::table::lengths $table]] == [llength $gates]} [gmid::table::lengths $table]
        foreach gate $gates {
            lassign $gate l count unit
            set points [llength [gmid::table::sweep $table $l]]
            if {$count == 1} {
                expect_true points/$bench/$l {$points == 361} "$points points"
            } else {
                expect_true points/$bench/$l {$points > 200 && $points < 361} "$points points"
            }
        }
    }
}
if {[dict size $tables] != [dict size [dict get $roles benches]]} {
    harness::finish
    exit 1
}

# gm of a single against the derivative of its id: central differences over
# the 5 mV sweep, where the current is above 1 pA and gm/ID at least 5. The
# model's gm leaves out the kit's fixed diffusion resistance (about 6 Ohm at
# 10 um), which the terminal current sees, so the two part by up to 1.2 %.
dict for {bench table} $tables {
    set worst 0.0
    foreach l [dict get $roles lengths] {
        set points [gmid::table::sweep $table $l]
        for {set i 1} {$i < [llength $points] - 1} {incr i} {
            set point [lindex $points $i]
            if {[dict get $point id] < 1e-12 || [gm_over_id $point] < 5} {
                continue
            }
            set below [lindex $points [expr {$i - 1}]]
            set above [lindex $points [expr {$i + 1}]]
            set slope [expr {([dict get $above id] - [dict get $below id]) / ([dict get $above vgs] - [dict get $below vgs])}]
            set error [expr {abs([dict get $point gm] / $slope - 1)}]
            if {$error > $worst} {
                set worst $error
                set where "L = $l um, VGS = [dict get $point vgs]"
            }
        }
    }
    puts "  $bench: gm against d(id)/dVGS, worst [format %.2f [expr {100 * $worst}]] % at $where"
    expect_true derivative/$bench {$worst < 0.02} "[format %.2f [expr {100 * $worst}]] % at $where"
}

# a stack of one, benched by differences, against the single
foreach {kind vds vsb} {nfet_01v8 0.5 0.2 pfet_01v8 0.5 0.05} {
    set run [file join $scratch stack_of_one $kind]
    set lines [gmid::dc::deck sky130A $kind {{20 1 20} {20 1 20 difference}} 10 $vds $vsb tt 27 "stack of one against a single, $kind"]
    set code [catch {gmid::run::all [list $run $lines]} message]
    expect_true stack_of_one/$kind/runs {$code == 0} $message
    if {$code} {
        continue
    }
    set gates {{20 1 20} {20 1 20}}
    set rows [gmid::dc::rows $run $gates]
    set single [lrange $rows 0 360]
    set stack [lrange $rows 361 end]
    expect_true stack_of_one/$kind/points {[llength $stack] == 361} "[llength $stack] points"
    set worst {gm 0.0 gds 0.0}
    set same 1
    foreach a $single b $stack {
        foreach column {id vth vdsat cgg cdd} index {3 6 7 8 9} {
            if {[lindex $a $index] != [lindex $b $index]} {
                set same 0
            }
        }
        if {[lindex $a 3] < 1e-12 || [lindex $a 4] / [lindex $a 3] < 5} {
            continue
        }
        foreach column {gm gds} index {4 5} {
            set error [expr {abs([lindex $b $index] / [lindex $a $index] - 1)}]
            if {$error > [dict get $worst $column]} {
                dict set worst $column $error
            }
        }
    }
    puts "  $kind 1 x 20 um: stack against single, gm [format %.3f [expr {100 * [dict get $worst gm]}]] %, gds [format %.3f [expr {100 * [dict get $worst gds]}]] %"
    expect_true stack_of_one/$kind/same_op {$same}
    expect_true stack_of_one/$kind/gm {[dict get $worst gm] < 0.01} [dict get $worst gm]
    expect_true stack_of_one/$kind/gds {[dict get $worst gds] < 0.01} [dict get $worst gds]
}

# second simulation: a lone device or stack at one table point, its current
# read from an ammeter and its gm from the real part of a 10 Hz response
proc alone {case kind count unit vgs vds vsb} {
    set polarity [gmid::polarity $kind]
    if {$polarity eq "n"} {
        set bulk 0
        set source $vsb
        set gate [expr {$source + $vgs}]
        set drain [expr {$source + $vds}]
    } else {
        set bulk 1.8
        set source [expr {1.8 - $vsb}]
        set gate [expr {$source - $vgs}]
        set drain [expr {$source - $vds}]
    }
    set lines [list "$case, a lone gate at one table point" {*}[gmid::header sky130A tt] ".temp 27" \
        "vb b 0 dc $bulk" "vs s 0 dc $source" "vg g 0 dc $gate ac 1" "vd d 0 dc $drain" "vmeter d top dc 0"]
    set below s
    for {set device 1} {$device <= $count} {incr device} {
        set above [expr {$device == $count ? "top" : "n$device"}]
        lappend lines "x$device $above g $below b sky130_fd_pr__$kind w=10 l=$unit"
        set below $above
    }
    lappend lines .control "set num_threads=1" op "print i(vmeter)" "ac lin 1 10 10" \
        "let transconductance = real(i(vmeter))" "print transconductance" .endc .end
    set output [harness::run_lines $case $lines]
    return [list [expr {abs([harness::figure $output i\\(vmeter\\)])}] [expr {abs([harness::figure $output transconductance])}]]
}

foreach {bench l count unit} {mirror 4 1 4 load 40 2 20} {
    set table [dict get $tables $bench]
    set point [row_near $table $l 15]
    set setting [dict get $roles benches $bench]
    set code [catch {alone second_$bench [dict get $setting kind] $count $unit [dict get $point vgs] \
        [dict get $setting vds] [dict get $setting vsb]} figures]
    expect_true second/$bench/runs {$code == 0} $figures
    if {$code} {
        continue
    }
    lassign $figures id gm
    puts "  $bench $count x $unit um at VGS = [dict get $point vgs] V: table id [dict get $point id] gm [dict get $point gm], alone id $id gm $gm"
    expect_near second/$bench/id [expr {[dict get $point id] / $id}] 1.0 0.01
    expect_near second/$bench/gm [expr {[dict get $point gm] / $gm}] 1.0 0.01
}

# Second simulation of cdd: a lone device at a table point, its drain driven
# by 1 mV of AC at 1 kHz with gate, source and bulk held, so that the
# imaginary part of the drain current over 2 pi f V is the drain
# capacitance. At gm/ID 15 the overlap and junction terms carry nearly all
# of it, and at VGS = 1.8 V, in triode, the intrinsic cdd does.
proc drain_alone {case kind l w vgs vds vsb} {
    lassign [gmid_harness::lone_nodes $kind $vgs $vds $vsb] bulk source gate drain
    set lines [list "$case, a lone device for its drain capacitance" {*}[gmid::header sky130A tt] ".temp 27" \
        "vb b 0 dc $bulk" "vs s 0 dc $source" "vg g 0 dc $gate" "vd d 0 dc $drain ac 1e-3" \
        "x1 d g s b sky130_fd_pr__$kind w=$w l=$l" \
        .control "set num_threads=1" "ac lin 1 1e3 1e3" \
        "let capacitance = abs(imag(i(vd))) / (2 * pi * 1e3 * 1e-3)" "print capacitance" .endc .end]
    return [harness::figure [harness::run_lines $case $lines] capacitance]
}

foreach bench {mirror load} {
    set table [dict get $tables $bench]
    set setting [dict get $roles benches $bench]
    foreach {bias point} [list gmid_15 [row_near $table 4 15] top [lindex [gmid::table::sweep $table 4] end]] {
        set case cdd_${bench}_$bias
        set code [catch {drain_alone $case [dict get $setting kind] 4 [dict get $table w_tb] [dict get $point vgs] \
            [dict get $setting vds] [dict get $setting vsb]} capacitance]
        expect_true second/$bench/cdd_$bias/runs {$code == 0} $capacitance
        if {$code} {
            continue
        }
        puts [format "  %s 1 x 4 um at VGS = %s V: table cdd %.4g F, alone %.4g F" $bench [dict get $point vgs] [dict get $point cdd] $capacitance]
        expect_near second/$bench/cdd_$bias [expr {[dict get $point cdd] / $capacitance}] 1.0 0.1
    }
}

# hand value: gm/ID at the weakest-inversion point of every gate against
# 1/(n VT), with n between 1.1 and 1.8
set thermal [expr {$boltzmann * 300.15 / $charge}]
dict for {bench table} $tables {
    set slopes {}
    foreach l [gmid::table::lengths $table] {
        set point [lindex [gmid::table::sweep $table $l] 0]
        set n [expr {1.0 / ([gm_over_id $point] * $thermal)}]
        lappend slopes $n
        expect_true weak_inversion/$bench/$l {$n >= 1.1 && $n <= 1.8} "n = $n at VGS = [dict get $point vgs]"
    }
    puts "  $bench: n from the weakest point of each L: [lmap n $slopes {format %.2f $n}]"
}

# figures: id/W and gm/ID at VGS - Vth = 0 for L = 1, 4 and 20 um
dict for {bench table} $tables {
    foreach l {1 4 20} {
        set points [gmid::table::sweep $table $l]
        set previous {}
        foreach point $points {
            if {[dict get $point vgs] >= [dict get $point vth]} {
                break
            }
            set previous $point
        }
        set over0 [expr {[dict get $previous vgs] - [dict get $previous vth]}]
        set over1 [expr {[dict get $point vgs] - [dict get $point vth]}]
        set t [expr {-$over0 / ($over1 - $over0)}]
        set density [expr {exp(log([dict get $previous id]) + $t * (log([dict get $point id]) - log([dict get $previous id]))) / 10.0}]
        set gmid [expr {[gm_over_id $previous] + $t * ([gm_over_id $point] - [gm_over_id $previous])}]
        puts [format "  figure %s L = %s um at VGS = Vth: id/W %.3g A/um, gm/ID %.1f 1/V" $bench $l $density $gmid]
    }
}

# the signed PMOS fault: the writer patched in a copy, run in its own interpreter
set patched [file join $scratch patched]
file mkdir [file join $patched gmid]
foreach part {kit table run roles dc} {
    file copy gmid/$part.tcl [file join $patched gmid]
}
set failed [catch {exec patch -p1 -d $patched -i [file join $root tests faults gmid_dc_signed_pmos.patch]} message]
expect_true signed/patch_applies {!$failed} $message
set child [interp create]
$child eval [list set env(GMID_JOBS) $env(GMID_JOBS)]
foreach part {kit table run roles dc} {
    $child eval [list source [file join $patched gmid $part.tcl]]
}
$child eval [list set gmid::corners $gmid::corners]
$child eval [list set gmid::temperatures $gmid::temperatures]
set mirror_only [dict replace $roles benches [dict filter [dict get $roles benches] key mirror]]
set code [catch {$child eval [list gmid::run::all [$child eval [list gmid::dc::jobs $mirror_only [file join $scratch signed runs]]]]} message]
expect_true signed/runs {$code == 0} $message
set code [catch {$child eval [list gmid::dc::collect $mirror_only [file join $scratch signed runs] [file join $scratch signed out]]} message]
expect_true signed/collects {$code == 0} $message
interp delete $child
expect_error signed/refused "*holds a negative g*" {
    gmid::table::read_device [gmid::roles::dc_path [file join $scratch signed out] mirror tt 27]
}

# broken run output, each on a copy of the good runs; nothing may be written
proc broken {case change} {
    set copy [file join $::scratch broken $case]
    file mkdir [file dirname $copy]
    file copy $::runs $copy
    set gate [file join $copy [file tail [gmid::dc::folder $::runs load tt 27]] gate3.txt]
    apply [list {path} $change] $gate
    set out [file join $::scratch broken ${case}_out]
    expect_error broken/$case "*DC run *load_tt_27, gate 3*" {gmid::dc::collect $::roles $copy $out}
    expect_true broken/$case/nothing_written {![file exists $out]}
}

broken missing {file delete $path}
broken short {harness::rewrite $path [lrange [harness::lines_of $path] 0 100]}
broken garbled {
    set lines [harness::lines_of $path]
    set fields [lindex $lines 50]
    lset fields 3 1.2.3e-5
    lset lines 50 $fields
    harness::rewrite $path $lines
}
broken nan {
    set lines [harness::lines_of $path]
    set fields [lindex $lines 50]
    lset fields 2 nan
    lset lines 50 $fields
    harness::rewrite $path $lines
}
broken off_grid {
    set lines [harness::lines_of $path]
    set fields [lindex $lines 50]
    lset fields 0 0.2501
    lset lines 50 $fields
    harness::rewrite $path $lines
}

# refused set-ups
set bad [dict replace $roles kit nokit]
expect_error refused/nokit "*kit 'nokit'*" {gmid::dc::jobs $bad [file join $scratch refused]}
set bad $roles
dict set bad benches load kind nfet_nokind
expect_error refused/unknown_kind "*unknown device 'nfet_nokind'*" {gmid::dc::jobs $bad [file join $scratch refused]}
expect_error refused/stack_by_op "*cannot be benched by 'op'*" {gmid::dc::method {40 2 20 op}}
expect_error refused/unknown_method "*cannot be benched by 'guess'*" {gmid::dc::method {20 1 20 guess}}

# the stack rule: points below the last disagreement are dropped, a point
# 1.1 % apart drops what came before, one 0.9 % apart is kept
proc synthetic {case sources} {
    set run [file join $::scratch synthetic $case]
    file mkdir $run
    set lines [list " v-sweep id gm gds vth vdsat cgg cdd source"]
    for {set point 0} {$point <= 360} {incr point} {
        set id [expr {1e-9 * exp($point * 0.01)}]
        set source [expr {[dict exists $sources $point] ? $id * [dict get $sources $point] : $id}]
        lappend lines [format "%.8e %.8e %.8e 1e-12 0.5 0.1 1e-14 4e-15 %.8e" [expr {$point * 0.005}] $id [expr {2 * $id}] $source]
    }
    harness::rewrite [file join $run gate1.txt] $lines
    return [gmid::dc::rows $run {{40 2 20}}]
}
expect_true agreement/kept {[llength [synthetic kept {100 0.991 101 1.009}]] == 361}
set rows [synthetic dropped {100 1.011}]
expect_true agreement/dropped_above {[llength $rows] == 260 && [lindex $rows 0 2] eq "0.505"} "[llength $rows] rows from [lindex $rows 0 2]"
set rows [synthetic dropped_below {100 0.989}]
expect_true agreement/dropped_below {[llength $rows] == 260} "[llength $rows] rows"
set rows [synthetic last_of_two {50 1.5 200 0.5}]
expect_true agreement/last_of_two {[llength $rows] == 160 && [lindex $rows 0 2] eq "1.005"} "[llength $rows] rows from [lindex $rows 0 2]"
expect_error agreement/never "*never carries one current*" {synthetic never {359 2.0 360 2.0}}

# the finite test
foreach {name value want} {number 1.5 1 negative -2e-3 1 nan nan 0 minus_nan -nan 0 inf inf 0 huge 1e31 0 word abc 0 empty {} 0} {
    expect_true finite/$name {[gmid::table::finite $value] == $want}
}

harness::finish
