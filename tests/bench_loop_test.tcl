# The loop bench: the break at net g on netlist text, and loops of stand-in devices with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source tests/loop_hand.tcl
source bench/loop.tcl
source blocks/bandgap/parts.tcl
set scratch [file join $root build tests bench_loop]
file delete -force $scratch
file mkdir $scratch

proc netlist_file {name lines} {
    set path [file join $::scratch $name.spice]
    harness::rewrite $path $lines
    return $path
}

proc split_of {lines} {
    return [loop::split [plain_resistors::read_netlist [netlist_file split [list "* split case" {*}$lines]]]]
}

# The opened subcircuit's line of the element, or "" without one
proc opened_line {opened name} {
    foreach line [dict get $opened lines] {
        if {[string equal -nocase [lindex [lindex $line 1] 0] $name]} {
            return [lindex $line 1]
        }
    }
    return ""
}

# the break on text

set opened [split_of {
    ".subckt bandgap VDD VSS VREF VCORE"
    "XM8 G G s8 VDD sky130_fd_pr__pfet_01v8 w=10 l=12 m=12"
    "XM7 g x s7 VSS sky130_fd_pr__nfet_01v8"
    "+ w=10 l=12 m=16"
    "XM1 a g s1 VDD sky130_fd_pr__pfet_01v8 w = 10 l = 12"
    "XM2 b g s2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 $ mirror"
    "CG g VSS 1p"
    "RG VSS g 1meg"
    "MX q g g VSS nmos w=1 l=1"
    "XB1 g y sub_block"
    "XR1_1 b e8 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.66"
    ".ends bandgap"
}]
expect_true split/loads {[dict get $opened loads] eq {XM1 XM2}} [dict get $opened loads]
expect_true split/drivers {[dict get $opened drivers] eq {XM8 XM7 CG RG MX XB1}} [dict get $opened drivers]
expect_true split/header {[opened_line $opened .subckt] eq ".subckt bandgap_open VDD VSS VREF VCORE g g_drive"} \
    [opened_line $opened .subckt]
expect_true split/diode {[opened_line $opened XM8] eq "XM8 g_drive g_drive s8 VDD sky130_fd_pr__pfet_01v8 w=10 l=12 m=12"} \
    [opened_line $opened XM8]
expect_true split/continued {[opened_line $opened XM7] eq "XM7 g_drive x s7 VSS sky130_fd_pr__nfet_01v8 w=10 l=12 m=16"} \
    [opened_line $opened XM7]
expect_true split/gate_kept {[opened_line $opened XM1] eq "XM1 a g s1 VDD sky130_fd_pr__pfet_01v8 w = 10 l = 12"} \
    [opened_line $opened XM1]
expect_true split/capacitor {[opened_line $opened CG] eq "CG g_drive VSS 1p"} [opened_line $opened CG]
expect_true split/resistor {[opened_line $opened RG] eq "RG VSS g_drive 1meg"} [opened_line $opened RG]
expect_true split/source_on_g {[opened_line $opened MX] eq "MX q g_drive g_drive VSS nmos w=1 l=1"} [opened_line $opened MX]
expect_true split/ends {[opened_line $opened .ends] eq ".ends bandgap_open"} [opened_line $opened .ends]

# the project's own netlist: the mirror's gates stay, and the diode M8 and
# M7 drive
set project [bandgap::parts::spice]
set opened [loop::split [plain_resistors::read_netlist [netlist_file project $project]]]
expect_true project/loads {[lsort [dict get $opened loads]] eq [lsort {XM1 XM2 XM3 XM9 XMR XMPT1 XMPT2 XMHS XMD_1 XMD_2 XMD_3}]} \
    [dict get $opened loads]
expect_true project/drivers {[lsort [dict get $opened drivers]] eq [lsort {XM8 XM7}]} [dict get $opened drivers]
set chain [branch::chain [dict get $opened body]]
set names {}
foreach unit $chain {
    lappend names [dict get $unit name]
}
expect_true project/chain {$names eq {XR1_1 XR1_2 XR1_3 XR1_4}} $names
expect_true project/replica {[lindex [branch::replica $chain] 3] eq "xr1_replica_4 r1_replica_3 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=12.660"} \
    [lindex [branch::replica $chain] 3]

# a chain written from e8 back to b, and chains that must be refused
set reversed {"XR1_2 e8 n1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=2" "XR1_1 n1 b VSS sky130_fd_pr__res_xhigh_po_5p73 l=1"}
set names {}
foreach unit [branch::chain $reversed] {
    lappend names [dict get $unit name]
}
expect_true chain/reversed {$names eq {XR1_1 XR1_2}} $names
expect_error chain/none "*no res_xhigh_po unit ends at net b*" {branch::chain [lrange $reversed 0 0]}
expect_error chain/broken "*stop at net n1, short of e8*" {branch::chain [lrange $reversed 1 1]}
expect_error chain/branching "*net n1 joins XR1_2, XRX*no single string*" \
    {branch::chain [list {*}$reversed "XRX n1 n2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=1"]}

# breaks that must be refused
set base {".subckt bandgap VDD VSS VREF VCORE" "XM1 a g s1 VDD sky130_fd_pr__pfet_01v8" "CG g VSS 1p" ".ends bandgap"}
expect_error break/no_subckt "*holds no .subckt bandgap*" {split_of [string map {"bandgap" "bandgap2"} $base]}
expect_error break/no_ends "*has no .ends*" {split_of [lrange $base 0 2]}
expect_error break/twice "*defines the subcircuit bandgap twice*" {split_of [list {*}$base {*}$base]}
expect_error break/ports "*has the ports 'VDD VSS VCORE VREF'*" \
    {split_of [lreplace $base 0 0 ".subckt bandgap VDD VSS VCORE VREF"]}
expect_error break/no_g "*has no net g*" {split_of [string map {" g " " gx "} $base]}
expect_error break/no_load "*no MOS of bandgap holds net g at its gate alone*CG*" {split_of [lreplace $base 1 1]}
expect_error break/no_driver "*nothing in bandgap drives net g*XM1*" {split_of [lreplace $base 2 2]}
expect_error break/taken "*already has a net g_drive*" {split_of [linsert $base 1 "RX g_drive VSS 1k"]}
expect_error break/garbled_mos "*garbled MOS line*" \
    {split_of [lreplace $base 1 1 "XM1 a g VDD sky130_fd_pr__pfet_01v8 w=1"]}

# loops of stand-in devices

# Kit names on linear stand-ins: a fet is a VCCS of w uS from its gate, the
# lvt pfet a current of w uA into its drain, and the resistor unit l kOhm
# with 2e-3 a degree
proc stand_ins {name {temperature ""} {skip {}}} {
    set models {
        sky130_fd_pr__pfet_01v8 {".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1" "gd s d s g {w*1e-6}" ".ends"}
        sky130_fd_pr__nfet_01v8 {".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1" "gd d s g s {w*1e-6}" ".ends"}
        sky130_fd_pr__pfet_01v8_lvt {".subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1" "id s d {w*1e-6}" ".ends"}
        sky130_fd_pr__res_xhigh_po_5p73 {".subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub l=1" "rbody r0 r1 {l*1e3} tc1=2e-3" ".ends"}
    }
    set lines [list "* stand-in models"]
    if {$temperature ne ""} {
        lappend lines ".temp $temperature"
    }
    dict for {model text} $models {
        if {$model ne $skip} {
            lappend lines {*}$text
        }
    }
    set path [file join $::scratch $name.lib]
    harness::rewrite $path $lines
    return $path
}

# Three stages around g: M1 from g into R and C at n1, M5 a flat inverter of
# gain 1, and M7 into g, where the diode M8 of 10 uS and CG make the second
# pole. T0 = gain. M2 feeds R1's four units with ibranch uA, and A follows
# B, so that the operating point reads as true, with the start-up's P low
# and E3 0.2 V under VCORE, as Q3's emitter sits under a started VCORE.
proc synthetic {gain p1 p2 {ibranch 3.03}} {
    set r 100e3
    return [list "* stand-in bandgap" ".subckt bandgap VDD VSS VREF VCORE" \
        "XM1 n1 g VDD VDD sky130_fd_pr__pfet_01v8 w=$gain l=12" \
        "RN1 n1 VSS $r" "CN1 n1 VSS [capacitance $r $p1]" \
        "XM5 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12" "RN2 n2 VSS $r" \
        "XM7 g n2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=12" \
        "XM8 g g VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12" "CG g VSS [capacitance $r $p2]" \
        "XM2 b g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=$ibranch l=16" \
        "XR1_1 b R1_1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.66" \
        "XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_xhigh_po_5p73" "+ l=12.66" \
        "XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.66" \
        "XR1_4 R1_3 e8 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.66" \
        "RE8 e8 VSS 20k" "EA a VSS b VSS 1" "RCORE VCORE VSS 100k" "RREF VREF VSS 100k" \
        "RP p VSS 1k" "VE3 e3 VSS dc -0.2" ".ends bandgap"]
}

proc loop_run {case netlist header args} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    return [harness::script bench/loop.tcl -netlist $netlist -header $header -dir $folder -vdd 1.8 {*}$args]
}

# The figures of a run as a dict, or {} with the case failed
proc loop_figures {case netlist header args} {
    set figures [harness::figures $case [loop_run $case $netlist $header {*}$args]]
    if {![dict size $figures]} {
        return {}
    }
    set names [lsort [dict keys $figures]]
    harness::report $case/runs [expr {$names eq {crossover_hz dc_gain_db ibranch_ua phase_margin_deg}}] $names
    return $figures
}

proc expect_refused {case pattern netlist header args} {
    harness::expect_refused_run $case $pattern [loop_run $case $netlist $header {*}$args]
}

set models [stand_ins models]

# two poles in both orders, and a margin just over 45 degrees
set margin_gain [gain_for_margin 45.3 2e3 50e3]
foreach {case gain p1 p2} [list low_first 100 1e3 100e3 high_first 100 100e3 1e3 over_45 $margin_gain 2e3 50e3] {
    lassign [two_pole $gain $p1 $p2] crossover margin
    set figures [loop_figures loop/$case [netlist_file $case [synthetic $gain $p1 $p2]] $models]
    if {[llength $figures]} {
        puts [format "loop/%s: %.5g Hz and %.3f degrees against %.5g Hz and %.3f degrees by hand" $case \
            [dict get $figures crossover_hz] [dict get $figures phase_margin_deg] $crossover $margin]
        expect_near loop/$case/margin [dict get $figures phase_margin_deg] $margin 1.0
        expect_near loop/$case/crossover [expr {[dict get $figures crossover_hz] / $crossover}] 1.0 0.01
        expect_near loop/$case/dc_gain [dict get $figures dc_gain_db] [expr {20 * log10($gain)}] 0.05
        expect_near loop/$case/ibranch [dict get $figures ibranch_ua] 3.03 1e-4
    }
}
if {[llength $figures]} {
    expect_true loop/over_45/side {[dict get $figures phase_margin_deg] > 45} [dict get $figures phase_margin_deg]
}

# the replica follows R1 to 125 C; the header's own .temp holds where it has one
set hot [file join $scratch hot]
set figures [loop_figures hot [netlist_file hot [synthetic 100 1e3 100e3]] $models -temp 125]
if {[llength $figures]} {
    expect_near hot/ibranch [dict get $figures ibranch_ua] 3.03 1e-4
    expect_true hot/temp_line {".temp 125" in [harness::lines_of [file join $hot loop.sp]]}
}
set warm [file join $scratch warm]
loop_figures warm [netlist_file warm [synthetic 100 1e3 100e3]] [stand_ins warm_models 85] -temp 125
set lines [harness::lines_of [file join $warm loop.sp]]
expect_true warm/header_temp {[lsearch -regexp $lines {^\.temp}] < 0} [lsearch -inline -regexp $lines {^\.temp}]

# ibranch on either side of the floor of 1.01 uA, and a floor of one's own
set figures [loop_figures floor/over [netlist_file floor_over [synthetic 100 1e3 100e3 1.02]] $models]
if {[llength $figures]} {
    expect_near floor/over/ibranch [dict get $figures ibranch_ua] 1.02 1e-4
}
expect_refused floor/under "*ibranch is 1e-06 A at the operating point, under the floor of 1.01e-06 A*" \
    [netlist_file floor_under [synthetic 100 1e3 100e3 1.00]] $models
expect_refused floor/option "*under the floor of 4e-06 A*" \
    [netlist_file floor_option [synthetic 100 1e3 100e3]] $models -min_ibranch 4e-6

# a false operating point: VA 2 mV above VB, and VREF 1 mV above VCORE, just
# past the retry's bounds of 1.5 mV and 0.5 mV
foreach {case from to} {
    va_vb {"EA a VSS b VSS 1"} {"EA a a_offset b VSS 1" "VOFFSET a_offset VSS dc 2m"}
    vref_vcore {"RREF VREF VSS 100k"} {"VREF VREF VCORE dc 1m"}
} {
    set lines [synthetic 100 1e3 100e3]
    set at [lsearch -exact $lines [lindex $from 0]]
    expect_refused false_point/$case "*no true operating point*" \
        [netlist_file false_$case [lreplace $lines $at $at {*}$to]] $models
}

# runs that must fail
set good [netlist_file good [synthetic 100 1e3 100e3]]
expect_refused missing_netlist "*the netlist '*nothing.spice' cannot be read*" [file join $scratch nothing.spice] $models
expect_refused missing_header "*the header '*nothing.lib' cannot be read*" $good [file join $scratch nothing.lib]
expect_refused no_subckt "*holds no .subckt bandgap*" \
    [netlist_file no_subckt [string map {"bandgap" "bandgap_core"} [synthetic 100 1e3 100e3]]] $models
expect_refused no_g "*has no net g*" [netlist_file no_g [regsub -all {\mg\M} [synthetic 100 1e3 100e3] gx]] $models
expect_refused no_load "*no MOS of bandgap holds net g at its gate alone*" \
    [netlist_file no_load [lsearch -all -inline -not -regexp [synthetic 100 1e3 100e3] {^XM[12] }]] $models
expect_refused no_r1 "*no res_xhigh_po unit ends at net b*" \
    [netlist_file no_r1 [lsearch -all -inline -not -regexp [synthetic 100 1e3 100e3] {^XR1_1 }]] $models
expect_refused no_model "*the ngspice run of the loop bench failed*" $good [stand_ins no_nfet "" sky130_fd_pr__nfet_01v8]
expect_refused never_crosses "*loop bench failed: Error: measure*crossover_hz*out of interval*" \
    [netlist_file never_crosses [synthetic 0.5 1e3 100e3]] $models
expect_refused garbled_vdd "*the supply '1.8V' is not a voltage*" $good $models -vdd 1.8V
expect_refused unknown_option "*unknown option '-corner'*" $good $models -corner tt

# the repeats with the next gmin after a singular matrix, with ngspice
# replaced by a stand-in that answers by the gmin in the deck
source bench/loop.tcl
rename plain_resistors::ngspice real_ngspice
proc plain_resistors::ngspice {folder name lines what} {
    regexp {gmin=(\S+)} [join $lines \n] -> gmin
    lappend ::gmins_run $gmin
    if {$gmin in $::singular_at} {
        error "plain_resistors: the ngspice run of $what failed: Warning: singular matrix:  check node xdut.rf_147"
    }
    if {$gmin in $::broken_at} {
        error "plain_resistors: the ngspice run of $what failed: Error: no such vector"
    }
    return "ibranch_ua = 3.03\nfalse_point = 0\ndc_gain_db = 40\ncrossover_hz = 2.5e4\nphase_margin_deg = 70\n"
}
foreach {case singular broken want ran} {
    first_clean {} {} ok {1e-11}
    repeat {1e-11} {} ok {1e-11 1e-12}
    repeat_twice {1e-11 1e-12} {} ok {1e-11 1e-12 3e-11}
    repeat_order {1e-12} {} ok {1e-11}
    all_singular {1e-11 1e-12 3e-11 1e-10} {} "*singular matrix*" {1e-11 1e-12 3e-11 1e-10}
    no_repeat_on_error {} {1e-11} "*no such vector*" {1e-11}
    error_after_repeat {1e-11} {1e-12} "*no such vector*" {1e-11 1e-12}
} {
    set ::singular_at $singular
    set ::broken_at $broken
    set ::gmins_run {}
    set code [catch {loop::run $good [lindex $models 0] 1.8 27 [file join $scratch retry_$case] $branch::floor} result]
    if {$want eq "ok"} {
        expect_true retry/$case {$code == 0 && [dict get $result phase_margin_deg] == 70 && $::gmins_run eq $ran} "$code $result, ran $::gmins_run"
    } else {
        expect_true retry/$case {$code == 1 && [string match $want $result] && $::gmins_run eq $ran} "$code $result, ran $::gmins_run"
    }
}
rename plain_resistors::ngspice {}
rename real_ngspice plain_resistors::ngspice

harness::finish
