# The bandgap's testbench decks on the bandgap and on small stand-ins with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/kit.tcl
source lib/common.tcl
source lib/res_array.tcl
source bench/tempsweep.tcl
source blocks/bandgap/parts.tcl
set scratch [file join $root build tests bandgap_bench]
file delete -force $scratch
file mkdir $scratch

if {[catch {exec make -s schematic 2>@1} message]} {
    harness::report netlists 0 "make schematic failed: $message"
    puts "$harness::passed passed, $harness::failed failed"
    exit 1
}

proc read_lines {path} {
    set channel [open $path]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# A testbench deck without its own copy of the bandgap, as signoff runs it
proc testbench {name} {
    return [tempsweep::testbench build/xschem/tb_$name.spice]
}

# signoff's ngspice settings, which the false points of the retry come from
set spiceinit {
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}

# Runs the testbench on a netlist at a corner of the gm/ID flow's headers,
# tt unless named, in its own folder, and returns the exit code and the
# output
proc run_bench {case name netlist {temperature 27} {edits {}} {vdd 1.8} {params {}} {corner tt}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [string trim $::spiceinit]
    close $channel
    set lines [list "* $case" {*}[gmid::header sky130A $corner] \
        ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice" \
        ".temp $temperature" ".param vdd=$vdd" {*}[lmap param $params {string cat ".param " $param}] {*}$netlist]
    foreach line [testbench $name] {
        dict for {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        lappend lines $line
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set code [catch {exec sh -c "cd [list $folder] && SPICE_USERINIT_DIR=[list $folder] ngspice -b run.sp" 2>@1} output]
    if {$code} {
        set code [lindex $::errorCode 2]
    }
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        return $value
    }
    return ""
}

set bandgap [read_lines build/xschem/bandgap.spice]

# R1's replica

# The units of a resistor chain from one net to another, as {model l}, in
# either order of each unit's nodes
proc chain {lines from to} {
    set units {}
    set used {}
    set node [string tolower $from]
    for {set step 0} {$step < 100 && $node ne [string tolower $to]} {incr step} {
        set found 0
        foreach line $lines {
            set tokens [regexp -all -inline {\S+} [string tolower $line]]
            set name [lindex $tokens 0]
            if {![string match xr* $name] || $name in $used
                    || ![string match *res_xhigh_po* [lindex $tokens 4]]} {
                continue
            }
            set ends [lrange $tokens 1 2]
            set at [lsearch -exact $ends $node]
            if {$at < 0} {
                continue
            }
            regexp {l=(\S+)} [lindex $tokens 5] -> length
            lappend units [list [lindex $tokens 4] $length]
            lappend used $name
            set node [lindex $ends [expr {1 - $at}]]
            set found 1
            break
        }
        if {!$found} {
            error "no unit leaves net $node"
        }
    }
    return $units
}

set r1 [chain $bandgap b e8]
foreach name {op ac tempsweep noise startup dip coldop coldstart} {
    expect_true replica/$name {[chain [testbench $name] r1_replica 0] eq $r1} \
        "R1's replica of tb_$name is not R1's units [join $r1]"
}
expect_true replica/r1_has_units {[llength $r1] >= 2} "R1 has [llength $r1] units"

# the bandgap at tt and 27 C

lassign [run_bench bandgap op $bandgap] code output
expect_true op/passes {$code == 0} "exit $code: [string range $output end-400 end]"
expect_near op/vref [figure $output vref_v] 1.227 0.01

# the start-up on a 1 us ramp lets go between a fifth of the final current
# and the 1:4 PNP's
lassign [run_bench bandgap_startup startup [list ".param ramp_us=1" {*}$bandgap]] code startup_output
expect_true startup/runs {$code == 0} "exit $code: [string range $startup_output end-400 end]"
set code [catch {exec tclsh bench/settle.tcl [file join $scratch bandgap_startup startup.txt]} startup_output]
expect_true startup/post {$code == 0} $startup_output
set ratio [figure $startup_output startup_ratio]
expect_true startup/startup_ratio {[string is double -strict $ratio] && $ratio > 0.2 && $ratio < 0.667} \
    "startup_ratio '$ratio' lies outside 0.2 to the 1:4 PNP current"

# The branch current by hand: VT ln 8 over R1, where the kit's PNP puts
# delta-VBE of 1:8 1.2 to 1.5 % above VT ln 8 at these currents
set r1_ohm 0.0
foreach unit $r1 {
    set r1_ohm [expr {$r1_ohm + [res_array::unit_ohms 5.73 [lindex $unit 1]]}]
}
set hand [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(8) / $r1_ohm * 1e6 * 1.013}]
expect_near op/ibranch_by_hand [figure $output ibranch_ua] $hand [expr {0.02 * $hand}]

# cold starts

# The held start-up lets go at the operating point, and its figures agree
# with the op bench's own
set op_output $output
lassign [run_bench bandgap_coldop coldop $bandgap] code output
expect_true coldop/passes {$code == 0} "exit $code: [string range $output end-400 end]"
expect_true coldop/released {[figure $output p_v] < 0.05} "P at [figure $output p_v] V"
expect_true coldop/sf_open {[figure $output sfg_v] > 1.75} "SF's gate at [figure $output sfg_v] V"
expect_near coldop/ibranch_against_op [figure $output ibranch_ua] [figure $op_output ibranch_ua] 0.001
expect_near coldop/vref_against_op [figure $output vref_v] [figure $op_output vref_v] 0.0002

# The held start refuses a point away from the run's supply: the supply's
# reading edited to 1.5 % (just past 1 %) and to 0.5 % under vdd_set
foreach {case factor fails} {off_supply_past 0.985 1 off_supply_inside 0.995 0} {
    lassign [run_bench coldop_$case coldop $bandgap 27 [list {vdd_set=\{vdd\}} "vdd_set=\{vdd/$factor\}"]] code output
    expect_true coldop/$case {($code != 0) == $fails && [string match "*not at the supply*" $output] == $fails} \
        "exit $code: [string range $output end-300 end]"
}

# and a point with T away from the supply's middle by just more than the
# supply, or just less, with the same reading at the first and the retried
# point
foreach {case offset fails} {off_range_past 0.01 1 off_range_inside -0.01 0} {
    set moved "(vdd_set + $offset + vdd_set / 2)"
    lassign [run_bench coldop_$case coldop $bandgap 27 [list {v\(xdut\.t\) - vdd_set / 2} "$moved - vdd_set / 2"]] code output
    expect_true coldop/$case {($code != 0) == $fails && [string match "*VCORE outside the supply*" $output] == $fails} \
        "exit $code: [string range $output end-300 end]"
}

# without the supply's value the bench cannot judge the point: ngspice
# exits with an error or prints one, which voids a run in signoff
lassign [run_bench coldop_no_supply_value coldop $bandgap 27 [list {^\.csparam vdd_set=.*$} {* no supply value}]] code output
expect_true coldop/no_supply_value_fails {$code != 0 || [regexp -line {^\s*Error} $output]} \
    "exit $code: [string range $output end-300 end]"

# 250 us after a 1 us ramp the state is the DC operating point's
lassign [run_bench bandgap_coldstart coldstart $bandgap 27 {} 1.8 {ramp_us=1}] code output
expect_true coldstart/passes {$code == 0} "exit $code: [string range $output end-400 end]"
expect_true coldstart/released {[figure $output p_end_v] < 0.05} "P at [figure $output p_end_v] V"
expect_true coldstart/sf_open {[figure $output sfg_end_v] > 1.75} "SF's gate at [figure $output sfg_end_v] V"
expect_near coldstart/ibranch_against_op [figure $output ibranch_end_ua] [figure $op_output ibranch_ua] 0.01
expect_near coldstart/vref_against_op [figure $output vref_end_v] [figure $op_output vref_v] 0.002

# The start-up as first drawn, MSU taking G into MXD, holds the core at
# 1.62 V and -40 C, and both benches show P held high; the bandgap as drawn
# now lets go there
set patched [file join $scratch clamped]
file mkdir [file join $patched blocks bandgap]
file copy -force blocks/bandgap/topology.tcl [file join $patched blocks bandgap]
set applied [catch {exec patch -p1 -d $patched -i [file join $root tests faults startup_clamped.patch]} message]
expect_true clamped/patch_applies {!$applied} $message
set clamped [bandgap::parts::spice bandgap "" "" [file join $patched blocks bandgap topology.tcl]]
foreach {case netlist held} [list cold_drawn $bandgap 0 cold_clamped $clamped 1] {
    lassign [run_bench ${case}_op coldop $netlist -40 {} 1.62] code output
    expect_true $case/op_runs {$code == 0} "exit $code: [string range $output end-400 end]"
    set p [figure $output p_v]
    expect_true $case/op_held {[string is double -strict $p] && ($p > 1.0) == $held} "P at '$p' V"
    lassign [run_bench ${case}_start coldstart $netlist -40 {} 1.62 {ramp_us=1}] code output
    expect_true $case/start_runs {$code == 0} "exit $code: [string range $output end-400 end]"
    set p [figure $output p_end_v]
    set ibranch [figure $output ibranch_end_ua]
    expect_true $case/start_held {[string is double -strict $p] && ($p > 1.0) == $held} "P at '$p' V"
    expect_true $case/start_branch {[string is double -strict $ibranch] && ($ibranch < 1.01) == $held} \
        "branch current '$ibranch' uA"
}

# With the PNP drawn 1:4 the core settles at two thirds of its current, and
# the start-up must still let go of it where its trip is highest, at -40 C
set quarter {}
foreach line $bandgap {
    if {[regexp -nocase {^xq8 } $line]} {
        set line [regsub -all {(m|mult)=8\M} $line {\1=4}]
    }
    lappend quarter $line
}
expect_true quarter/edited {[llength [lsearch -all -regexp $quarter {(?i)^xq8 .* m=4 mult=4}]] == 1} "Q8 was not drawn as four units"
lassign [run_bench quarter_start coldstart $quarter -40 {} 1.8 {ramp_us=1}] code output
expect_true quarter/start_runs {$code == 0} "exit $code: [string range $output end-400 end]"
set p [figure $output p_end_v]
expect_true quarter/released {[string is double -strict $p] && $p < 0.05} "P at '$p' V"

# On a 1 ms ramp the start-up lets go near its static trip, which is highest
# at fs, -40 C: 0.715 of the final current on the extracted netlist, above
# the two thirds that the 1:4 core reaches, and 0.53 on the schematic that
# this case runs
lassign [run_bench quarter_fs_slow coldstart $quarter -40 {} 1.8 {ramp_us=1000} fs] code output
expect_true quarter/fs_slow_runs {$code == 0} "exit $code: [string range $output end-400 end]"
set p [figure $output p_end_v]
expect_true quarter/fs_slow_released {[string is double -strict $p] && $p < 0.05} "P at '$p' V"

# the off state: the mirror's supply cut, so that no branch carries current

set off {}
foreach line $bandgap {
    if {[regexp -nocase {^xrs[12389]_\d+ } $line]} {
        set line [regsub -nocase {\mVDD\M} $line vdd_open]
    }
    lappend off $line
}
expect_true no_supply/edited {[llength [lsearch -all -regexp $off {vdd_open}]] == 5} "not five units cut"
lassign [run_bench no_supply op $off] code output
expect_true no_supply/fails {$code != 0} "exit $code"
expect_true no_supply/says_off {[string match "*the core is off*" $output]} [string range $output end-400 end]
expect_true no_supply/no_vref {[figure $output vref_v] eq ""} "vref_v printed in the off state"
expect_true no_supply/retried {[llength [regexp -all -inline {a false operating point} $output]] == 3} \
    "the off state was not solved again"

# the OTA's inputs swapped, so the loop latches
set swapped {}
foreach line $bandgap {
    if {[regexp -nocase {^xm5 } $line]} {
        set line [regsub {^(\S+\s+\S+\s+)a(\s)} $line {\1b\2}]
    } elseif {[regexp -nocase {^xm6 } $line]} {
        set line [regsub {^(\S+\s+\S+\s+)b(\s)} $line {\1a\2}]
    }
    lappend swapped $line
}
expect_true swapped/edited {[llength [lsearch -all -regexp $swapped {(?i)^xm5 y b tail}]] == 1} "M5 was not moved to B"
lassign [run_bench swapped op $swapped] code output
expect_true swapped/fails {$code != 0} "exit $code"
expect_true swapped/says_no_regulation {[string match "*does not regulate*" $output]} [string range $output end-400 end]


# stand-ins with a set branch current and set VA - VB and VREF - VCORE

# R1's units carry the current, so the bench's figure is that current in uA.
proc stand_in {current {va_vb 0} {vref_vcore 0} {offset ""} {startup 0} {e3 0.65}} {
    set lines [list ".subckt bandgap VDD VSS VREF VCORE" "ve8 e8 VSS dc 0.6" "ve3 e3 VSS dc $e3" "ir1 VSS b dc ${current}u"]
    set from b
    set index 0
    foreach unit $::r1 {
        incr index
        set to [expr {$index == [llength $::r1] ? "e8" : "r1_$index"}]
        lappend lines "xr1_$index $from $to VSS [lindex $unit 0] l=[lindex $unit 1]"
        set from $to
    }
    set source [expr {$offset eq "" ? "vab a a_int dc $va_vb" : "bab a a_int v = $offset"}]
    lappend lines "ea a_int VSS b VSS 1" $source \
        "vcore VCORE VSS dc 1.2" "vref VREF VCORE dc $vref_vcore" \
        "vp p VSS dc $startup" ".ends bandgap"
    return $lines
}

foreach {case current off} {floor_below 1.005 1 floor_above 1.015 0} {
    lassign [run_bench $case op [stand_in $current]] code output
    expect_near $case/ibranch [figure $output ibranch_ua] $current 0.001
    if {$off} {
        expect_true $case/off {$code != 0 && [string match "*the core is off*" $output]} "exit $code"
        expect_true $case/no_vref {[figure $output vref_v] eq ""} "vref_v printed"
    } else {
        expect_true $case/on {![string match "*the core is off*" $output] && [figure $output vref_v] ne ""} \
            [string range $output end-400 end]
    }
}

# the regulation gate of the op bench at 3 mV, and the retry of a false point
foreach {case va_vb fails} {regulation_inside 2.9m 0 regulation_past 3.1m 1} {
    lassign [run_bench $case op [stand_in 3.0 $va_vb]] code output
    expect_true $case/gate {[string match "*does not regulate*" $output] == $fails} [string range $output end-400 end]
}
# VCORE sits at 1.2 V, so E3 at 1.11 V leaves R2 less than 0.1 V
foreach {case current va_vb vref_vcore startup e3 retried} {
    retry_none 3.0 1.4m 0 0 0.65 0
    retry_va_vb 3.0 1.6m 0 0 0.65 1
    retry_vref 3.0 0 0.6m 0 0.65 1
    retry_vref_inside 3.0 0 0.4m 0 0.65 0
    retry_startup 3.0 0 0 0.95 0.65 1
    retry_startup_inside 3.0 0 0 0.85 0.65 0
    retry_branch_high 8.1 0 0 0 0.65 1
    retry_branch_inside 7.9 0 0 0 0.65 0
    retry_e3 3.0 0 0 0 1.11 1
    retry_e3_inside 3.0 0 0 0 1.09 0
} {
    lassign [run_bench $case tempsweep [stand_in $current $va_vb $vref_vcore "" $startup $e3]] code output
    set tries [llength [regexp -all -inline {a false operating point} $output]]
    if {$retried} {
        # three settings of gmin and the ramp at every point, and no row
        expect_true $case/retried {$tries == 4 * 166} "$tries retries"
        expect_true $case/ramped {[llength [regexp -all -inline {found again by ramping VDD} $output]] == 166} \
            "the ramp was not tried at every point"
        expect_true $case/left_out {[string match "*no true operating point at -40 C*" $output]} "exit $code"
        set path [file join $scratch $case tempsweep.txt]
        set rows [expr {[file exists $path] ? [llength [read_lines $path]] : 0}]
        expect_true $case/no_rows {$rows == 1} "$rows lines"
    } else {
        expect_true $case/not_retried {$tries == 0} "$tries retries"
        set path [file join $scratch $case tempsweep.txt]
        set rows [expr {[file exists $path] ? [llength [read_lines $path]] : 0}]
        expect_true $case/every_degree {$code == 0 && $rows == 167} "exit $code, $rows lines"
    }
}

# the sweep as signoff's command, with the points it leaves out solved afresh

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set header [file join $scratch header.spice]
write_lines $header [list {*}[gmid::header sky130A tt] \
    ".include $env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice" \
    ".temp 27" ".param vdd=1.8" ".option reltol=1e-5"]

proc run_sweep {case netlist args} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [string trim $::spiceinit]
    close $channel
    write_lines [file join $folder netlist.spice] $netlist
    set code [catch {exec env SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=[file join $folder netlist.spice] \
        SIGNOFF_DIR=$folder SPICE_USERINIT_DIR=$folder {*}$args tclsh bench/tempsweep.tcl} output]
    return [list $code $output]
}

lassign [run_sweep sweep_flat [stand_in 3.0]] code output
expect_true sweep_flat/passes {$code == 0} $output
expect_near sweep_flat/tempco [figure $output tempco_ppm] 0.0 1e-3
expect_near sweep_flat/ibranch [figure $output ibranch_min_ua] 3.0 0.01

# a false point at 50 C alone, in the sweep and in its own run
lassign [run_sweep sweep_one_false [stand_in 3.0 0 0 {2m * (temper > 49.5) * (temper < 50.5)}]] code output
expect_true sweep_one_false/fails {$code != 0 && [string match "*no true operating point at 50 C, in the sweep or in a run of its own*" $output]} $output
expect_true sweep_one_false/no_figure {[figure $output tempco_ppm] eq ""} "a tempco was printed"
expect_true sweep_one_false/own_run {[file exists [file join $scratch sweep_one_false point_50.sp]]} "no run of its own at 50 C"

# eleven false points are more than the command solves one by one
lassign [run_sweep sweep_eleven_false [stand_in 3.0 0 0 {2m * (temper > 49.5) * (temper < 60.5)}]] code output
expect_true sweep_eleven_false/fails {$code != 0 && [string match "*left out 11 points, more than 10*" $output]} $output

# the sweep file: a garbled line or a missing header fails, a missing file has no rows
set sweep_file [file join $scratch sweep_rows.txt]
write_lines $sweep_file {"temp vref vcore ibranch" "-40 1.2237 1.2237 2.35e-06" "-39 1.2238 garbled 2.36e-06"}
expect_error sweep_rows/garbled "*holds a line that is not four numbers*" {tempsweep::rows $sweep_file}
write_lines $sweep_file {"-40 1.2237 1.2237 2.35e-06"}
expect_error sweep_rows/no_names "*does not begin with the names*" {tempsweep::rows $sweep_file}
expect_true sweep_rows/no_file {[tempsweep::rows [file join $scratch none.txt]] eq {}}

foreach {case variable} {no_header SIGNOFF_HEADER no_netlist SIGNOFF_NETLIST} {
    lassign [run_sweep sweep_$case [stand_in 3.0] $variable=[file join $scratch nothing.spice]] code output
    expect_true sweep_$case/fails {$code != 0 && [figure $output tempco_ppm] eq ""} $output
}

# The DC operating point can be the swapped loop's unstable balance, which
# regulates as well as the true one; the loop bench sees the polarity
set folder [file join $scratch swapped_loop]
file mkdir $folder
write_lines [file join $folder netlist.spice] $swapped
set code [catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $folder netlist.spice] SIGNOFF_DIR=$folder \
    SIGNOFF_VDD=1.8 SPICE_USERINIT_DIR=[file join $scratch swapped] tclsh bench/loop.tcl} output]
expect_true swapped_loop/fails {$code != 0} "exit $code"
expect_true swapped_loop/says_positive {[string match "*positive feedback*" $output]} $output

puts "$harness::passed passed, $harness::failed failed"
