# The noise bench on synthetic spectra, an RC through ngspice, a stand-in and the bandgap, with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source bench/noise.tcl
set scratch [file join $root build tests bench_noise]
file delete -force $scratch
file mkdir $scratch

set boltzmann 1.380649e-23
set kelvin 300.15
set pi [expr {acos(-1)}]

if {[catch {exec make -s schematic 2>@1} message]} {
    harness::report netlists 0 "make schematic failed: $message"
    harness::finish
    exit 1
}

# A spectrum file as wrdata writes it, from the rows {frequency density}
proc write_spectrum {path rows {names "frequency onoise_spectrum"}} {
    set lines [list " $names"]
    foreach row $rows {
        lappend lines [format " %.9e %.9e " {*}$row]
    }
    harness::rewrite $path $lines
    return $path
}

# Points from f1 to f2 at so many a decade, each with the density that the
# command gives for f
proc sweep {f1 f2 per_decade density} {
    set rows {}
    set count [expr {round($per_decade * log10($f2 / $f1))}]
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$f1 * 10 ** (double($index) / $per_decade)}]
        lappend rows [list $f [apply [list f $density] $f]]
    }
    return $rows
}

proc white {volts} {
    return "expr {$volts}"
}

# 1/f with K in V^2
proc flicker {k} {
    return "expr {sqrt($k / \$f)}"
}

# the integral against hand values

set band [expr {1e5 - 10}]
set density 300e-9
set hand [expr {sqrt($density ** 2 * $band)}]
expect_near white/decade [noise::integral [sweep 10 1e5 1 [white $density]]] $hand [expr {1e-9 * $hand}]
expect_near white/wider [noise::integral [sweep 1.3 2e6 3 [white $density]]] $hand [expr {1e-9 * $hand}]

set k 4e-12
set hand [expr {sqrt($k * log(1e4))}]
expect_near flicker/decade [noise::integral [sweep 10 1e5 1 [flicker $k]]] $hand [expr {1e-9 * $hand}]
expect_near flicker/wider [noise::integral [sweep 1.3 2e6 3 [flicker $k]]] $hand [expr {1e-9 * $hand}]

# A white floor under 1/f: the sum is no power law, and 20 points a decade
# hold the error well under the bench's agreement with ngspice
set hand [expr {sqrt($k * log(1e4) + $density ** 2 * $band)}]
set rows [sweep 10 1e5 20 "expr {sqrt($k / \$f + $density ** 2)}"]
expect_near flicker_and_white [noise::integral $rows] $hand [expr {1e-4 * $hand}]

# An RC through ngspice .noise: 4kTR fp (atan(fh / fp) - atan(fl / fp))
set r 1e6
set c 1e-9
set fp [expr {1 / (2 * $pi * $r * $c)}]
set hand [expr {sqrt(4 * $boltzmann * $kelvin * $r * $fp * (atan(1e5 / $fp) - atan(10 / $fp)))}]
set path [file join $scratch rc rc.txt]
set output [harness::run_lines rc [list "RC noise" "vin in 0 dc 0 ac 1" "r1 in out $r" "c1 out 0 $c" \
    .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "noise v(out) vin dec 20 10 100k" \
    "print onoise_total" "setplot previous" "wrdata $path onoise_spectrum" .endc .end]]
if {[catch {noise::integral [noise::spectrum $path]} ours]} {
    harness::report rc/integral 0 $ours
} else {
    expect_near rc/hand $ours $hand [expr {1e-3 * $hand}]
    if {[catch {harness::figure $output onoise_total} total]} {
        harness::report rc/ngspice 0 $total
    } else {
        expect_near rc/ngspice $ours $total [expr {1e-5 * $total}]
    }
}

# the figures from the spectra and the run's output

# A folder with both spectra as white densities and an output whose
# ngspice totals are ours times the factors
proc case_folder {case vref vcore {factors {1 1}} {ibranch 3.0}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set lines [list "ibranch_ua = $ibranch"]
    foreach name {vref vcore} uvrms [list $vref $vcore] factor $factors {
        set volts [expr {$uvrms * 1e-6 / sqrt(1e5 - 10)}]
        write_spectrum [file join $folder noise_$name.txt] [sweep 10 1e5 20 [white $volts]]
        lappend lines [format "ngspice_%s_uvrms = %.9e" $name [expr {$uvrms * $factor}]]
    }
    return [list $folder [join $lines \n]]
}

proc figures {case folder output} {
    if {[catch {noise::figures $folder $output $branch::floor} figures]} {
        harness::report $case/figures 0 $figures
        return {}
    }
    return $figures
}

# just under and just over the specification's 80 uVrms, in both orders
foreach {case vref vcore} {under 79.9 80.1 over 80.1 79.9} {
    lassign [case_folder $case $vref $vcore] folder output
    set figures [figures $case $folder $output]
    if {[llength $figures]} {
        set read [dict get $figures vn_uvrms]
        expect_near $case/vref $read $vref 1e-3
        expect_near $case/vcore [dict get $figures vn_vcore_uvrms] $vcore 1e-3
        expect_true $case/side {$case eq "under" ? $read < 80 : $read > 80} "$read uVrms"
    }
}

# ngspice's totals just inside and just past the agreement of 0.5 %
foreach {case factors fails} {
    agree_vref {1.0049 1} 0
    agree_vcore {1 0.9951} 0
    differ_vref {1.0051 1} 1
    differ_vcore {1 0.9949} 1
} {
    lassign [case_folder $case 40 180 $factors] folder output
    if {$fails} {
        set name [expr {$case eq "differ_vref" ? "VREF" : "VCORE"}]
        expect_error $case "*at $name our integral of*differ by more than 0.5 %*" {
            noise::figures $folder $output $branch::floor}
    } else {
        expect_true $case/passes {[llength [figures $case $folder $output]] > 0}
    }
}

# the branch current just under and just over its floor of 1.01 uA
lassign [case_folder floor_below 40 180 {1 1} 1.005] folder output
expect_error floor_below "*under the floor*the bandgap is off*" {noise::figures $folder $output $branch::floor}
lassign [case_folder floor_above 40 180 {1 1} 1.015] folder output
expect_true floor_above {[llength [figures floor_above $folder $output]] > 0}

# input that must be refused
lassign [case_folder refused 40 180] folder output
set good [harness::lines_of [file join $folder noise_vref.txt]]
proc spoil {case lines} {
    lassign [case_folder $case 40 180] folder output
    harness::rewrite [file join $folder noise_vref.txt] $lines
    return [list $folder $output]
}
proc expect_spoiled {case pattern lines} {
    lassign [spoil $case $lines] folder output
    expect_error $case $pattern {noise::figures $folder $output $branch::floor}
}
set row [lindex $good 10]
expect_spoiled garbled "*line 11 of*holds '3.0e-7x'*" [lreplace $good 10 10 [lreplace $row 1 1 3.0e-7x]]
expect_spoiled not_a_number "*holds 'nan'*" [lreplace $good 10 10 [lreplace $row 1 1 nan]]
expect_spoiled short_line "*holds 1 fields, not 2*" [lreplace $good 10 10 [lindex $row 0]]
expect_spoiled no_names "*begins with numbers*" [lrange $good 1 end]
expect_spoiled wrong_vector "*should match '^onoise_spectrum\$'*" [lreplace $good 0 0 "frequency inoise_spectrum"]
expect_spoiled falling "*after*where the sweep must rise*" [lreplace $good 10 11 [lindex $good 11] $row]
expect_spoiled repeated "*after*where the sweep must rise*" [lreplace $good 11 11 $row]
expect_spoiled zero_density "*where every density must be above zero*" [lreplace $good 10 10 [lreplace $row 1 1 0.0]]
expect_spoiled negative_density "*where every density must be above zero*" [lreplace $good 10 10 [lreplace $row 1 1 -3e-7]]
expect_spoiled one_point "*too few to integrate*" [lrange $good 0 1]
expect_spoiled starts_late "*runs from 11.22* and does not cover 10 to 100000 Hz*" [lreplace $good 1 1]
expect_spoiled ends_early "*runs from 10 to 89125* and does not cover 10 to 100000 Hz*" [lrange $good 0 end-1]
lassign [spoil missing $good] folder output
file delete [file join $folder noise_vcore.txt]
expect_error missing "*there is no file*noise_vcore.txt*" {noise::figures $folder $output $branch::floor}
lassign [spoil unprinted $good] folder output
foreach name {ibranch_ua ngspice_vref_uvrms ngspice_vcore_uvrms} {
    set cut [join [lsearch -all -inline -not [split $output \n] "$name = *"] \n]
    expect_error no_$name "*printed no $name*" {noise::figures $folder $cut $branch::floor}
}
expect_error garbled_total "*printed no ngspice_vref_uvrms*" {
    noise::figures $folder [string map {"ngspice_vref_uvrms = " "ngspice_vref_uvrms = x"} $output] $branch::floor}

# the bench as signoff runs it

# signoff's ngspice settings and a header of the kit at tt, 27 C
set spiceinit [file join $scratch spiceinit]
file mkdir $spiceinit
harness::rewrite [file join $spiceinit .spiceinit] {"set num_threads=1" "set ng_nomodcheck" "set norefvalue"
    "set numdgt=10" "set ngbehavior=hsa"}
set env(SPICE_USERINIT_DIR) $spiceinit
set models $env(PDK_ROOT)/sky130A/libs.tech/combined
set header [file join $scratch header.spice]
set lines {"* tt temp=27" ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"}
foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_bjt
        models_diodes models_resistors models_capacitors} {
    lappend lines ".include $models/continuous/$file.spice"
}
foreach file {corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical
        rescap/res_typical__cap_typical__lin} {
    lappend lines ".include $models/$file.spice"
}
lappend lines ".option seed=1 reltol=1e-5 itl1=500" ".temp 27" ".param vdd=1.8"
harness::rewrite $header $lines

# Runs bench/noise.tcl on the netlist's lines in its own folder
proc bench {case netlist {variables {}}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set path [file join $folder netlist.spice]
    harness::rewrite $path $netlist
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $::header SIGNOFF_NETLIST $path SIGNOFF_DIR $folder]
    foreach name $variables {
        unset ::env($name)
    }
    set run [harness::script bench/noise.tcl]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return $run
}

# A stand-in whose VCORE is the node of R1's units, fed with a set current,
# and whose VREF hangs from it through 1 MOhm onto the testbench's 1 pF. The
# kit's units give no noise, so VCORE is 4kT R1 of their plain copy alone.
# P sits low and Q3's emitter E3 well below VCORE, as the operating point's
# judge expects of a started core.
proc stand_in {current} {
    set lines [list ".subckt bandgap VDD VSS VREF VCORE" "ve8 e8 VSS dc 0.6" "ve3 e3 VSS dc 0.3" "ir1 VSS b dc ${current}u"]
    set from b
    for {set index 1} {$index <= 4} {incr index} {
        set to [expr {$index == 4 ? "e8" : "r1_$index"}]
        lappend lines "xr1_$index $from $to VSS sky130_fd_pr__res_xhigh_po_5p73 L=12.660 mult=1 m=1"
        set from $to
    }
    lappend lines "ea a VSS b VSS 1" "ecore VCORE VSS b VSS 1" "rf VCORE VREF 1meg" "rp p VSS 1k" ".ends bandgap"
    return $lines
}

set figures [harness::figures stand_in [bench stand_in [stand_in 3.0]]]
if {[llength $figures]} {
    harness::report stand_in/runs 1
    set r1 0.0
    foreach line [harness::lines_of [file join $scratch stand_in plain.spice]] {
        if {[regexp {^Rplain_\S+ \S+ \S+ (\S+)$} $line -> value]} {
            set r1 [expr {$r1 + $value}]
        }
    }
    expect_true stand_in/r1 {$r1 > 10e3 && $r1 < 30e3} "R1 of the copy is $r1 Ohm"
    expect_true stand_in/replaced {[dict get $figures replaced_resistors] == 4}
    set vcore [expr {sqrt(4 * $boltzmann * $kelvin * $r1 * $band) * 1e6}]
    set fp [expr {1 / (2 * $pi * 1e6 * 1e-12)}]
    set vref [expr {sqrt(4 * $boltzmann * $kelvin * ($r1 + 1e6) * $fp * (atan(1e5 / $fp) - atan(10 / $fp))) * 1e6}]
    expect_near stand_in/vcore [dict get $figures vn_vcore_uvrms] $vcore [expr {2e-3 * $vcore}]
    expect_near stand_in/vref [dict get $figures vn_uvrms] $vref [expr {2e-3 * $vref}]
    expect_near stand_in/ibranch [dict get $figures ibranch_ua] 3.0 0.01
}

# the deck's own gate on the branch current, just under and just over
set run [bench stand_in_off [stand_in 1.005]]
harness::expect_refused_run stand_in_off "*the core is off*" $run
set figures [harness::figures stand_in_on [bench stand_in_on [stand_in 1.015]]]
expect_true stand_in_on/runs {[llength $figures] > 0}

# missing variables and files
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    harness::expect_refused_run no_$name "noise: $name is not set" [bench no_$name [stand_in 3.0] $name]
}
set saved $header
set header [file join $scratch nothing.spice]
harness::expect_refused_run no_header_file "*the header*cannot be read*" [bench no_header_file [stand_in 3.0]]
set header $saved

# a testbench without the noise runs
set noise::testbench build/xschem/tb_ac.spice
set folder [file join $scratch no_noise_run]
expect_error no_noise_run "*runs no 'noise v(vref) vdd'*" {
    noise::run $header build/xschem/bandgap.spice $folder $branch::floor}
set noise::testbench build/xschem/tb_noise.spice

# the kit's high-voltage nfet, whose noise reads wrong
set lines [linsert [stand_in 3.0] end-1 "xsw VREF VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"]
harness::expect_refused_run hv_switch "*holds an nfet_g5v0d10v5*" [bench hv_switch $lines]

# the bandgap at tt, 27 C
set bandgap [harness::lines_of build/xschem/bandgap.spice]
set units [llength [lsearch -all -regexp $bandgap {(?i)^x\S+ .*sky130_fd_pr__res_xhigh_po}]]
set figures [harness::figures bandgap [bench bandgap $bandgap]]
if {[llength $figures]} {
    harness::report bandgap/runs 1
    set vref [dict get $figures vn_uvrms]
    set vcore [dict get $figures vn_vcore_uvrms]
    expect_true bandgap/positive {$vref > 0} "$vref uVrms"
    expect_true bandgap/filtered {$vref < $vcore} "VREF $vref uVrms against VCORE $vcore uVrms"
    expect_true bandgap/replaced {[dict get $figures replaced_resistors] == $units && $units > 100} \
        "[dict get $figures replaced_resistors] replaced of $units"
    expect_near bandgap/ibranch [dict get $figures ibranch_ua] 3.03 0.05
}

# the mirror's supply cut, so that no branch carries current
set off {}
foreach line $bandgap {
    if {[regexp -nocase {^xrs[12389]_\d+ } $line]} {
        set line [regsub -nocase {\mVDD\M} $line vdd_open]
    }
    lappend off $line
}
harness::expect_refused_run bandgap_off "*the core is off*" [bench bandgap_off $off]

harness::finish
