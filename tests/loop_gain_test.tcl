# The loop-gain bench on synthetic loops with hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source lib/bench/loop_gain.tcl
source tests/loop_hand.tcl
set scratch [file join $root build tests loop_gain]
file delete -force $scratch
file mkdir $scratch

# synthetic loops

# Two VCCS stages into R and C from the load side l of the break to its
# driver side d; the second stage inverts. Options: -load R from l to ground,
# -first R of the first stage (for an integrator), -current the current
# source's line.
proc two_stage {gain p1 p2 args} {
    set options [dict merge {-load {} -first 100e3 -current {iloop 0 d dc 0}} $args]
    set r1 [dict get $options -first]
    set r2 100e3
    set lines [list "g1 0 n1 l 0 [expr {$gain / $r1}]" "r1 n1 0 $r1" "c1 n1 0 [capacitance $r1 $p1]" \
        "g2 d 0 n1 0 [expr {1 / $r2}]" "r2 d 0 $r2" "c2 d 0 [capacitance $r2 $p2]" \
        "vloop l d dc 0" [dict get $options -current]]
    if {[dict get $options -load] ne ""} {
        lappend lines "rin l 0 [dict get $options -load]"
    }
    return $lines
}

# Runs the bench on the netlist and returns its figures; a failure is raised
proc bench {case netlist {interpreter {}}} {
    set control [interp eval $interpreter [list loop_gain::control $netlist vloop iloop]]
    set output [harness::run_lines $case [list "Loop gain of $case" {*}$netlist {*}$control .end]]
    return [loop_gain::parse $output]
}

proc expect_loop {case netlist crossover margin {gain {}}} {
    if {[catch {bench $case $netlist} figures]} {
        harness::report $case/runs 0 $figures
        return
    }
    puts [format "%s: %.5g Hz and %.3f degrees against %.5g Hz and %.3f degrees by hand" $case \
        [dict get $figures crossover_hz] [dict get $figures phase_margin_deg] $crossover $margin]
    expect_near $case/crossover [expr {[dict get $figures crossover_hz] / $crossover}] 1.0 0.01
    expect_near $case/margin [dict get $figures phase_margin_deg] $margin 0.5
    if {$gain ne ""} {
        expect_near $case/dc_gain [dict get $figures dc_gain_db] [expr {20 * log10($gain)}] 0.05
    }
    return $figures
}

# two poles, in both orders
lassign [two_pole 100 1e3 100e3] crossover margin
expect_loop two_pole/low_first [two_stage 100 1e3 100e3] $crossover $margin 100
expect_loop two_pole/high_first [two_stage 100 100e3 1e3] $crossover $margin 100

# margins just under and just over 45 degrees
foreach {case margin} {margin/under_45 44.7 margin/over_45 45.3} {
    set gain [gain_for_margin $margin 2e3 50e3]
    lassign [two_pole $gain 2e3 50e3] crossover hand
    set figures [expect_loop $case [two_stage $gain 2e3 50e3] $crossover $hand $gain]
    if {$figures ne ""} {
        set read [dict get $figures phase_margin_deg]
        expect_true $case/side {$margin < 45 ? $read < 45 : $read > 45} "$read degrees"
    }
}

# An integrator and one pole p give 90 - atan(fc / p). The integrator's
# resistor puts its pole five decades under the crossover, where it moves
# the margin by under 0.001 degree.
set crossover 50e3
set pole 100e3
set integrator 10e-12
set conductance [expr {2 * acos(-1) * $crossover * $integrator * sqrt(1 + ($crossover / $pole) ** 2)}]
set resistance [expr {1.0 / (2 * acos(-1) * $crossover * 1e-5 * $integrator)}]
set lines [list "g1 0 n1 l 0 $conductance" "r1 n1 0 $resistance" "c1 n1 0 $integrator" \
    "g2 d 0 n1 0 1e-5" "r2 d 0 100e3" "c2 d 0 [capacitance 100e3 $pole]" "vloop l d dc 0" "iloop 0 d dc 0"]
expect_loop one_pole $lines $crossover [expr {90 - [degrees [expr {atan($crossover / $pole)}]]}]

# A driver of 100 kOhm into a load of 100 kOhm halves the gain and doubles
# the second pole, while voltage injection alone reads Tv = A + Zs / Zl, near
# twice the gain with the pole where it was. The current source is placed on
# either side of the break and either way round.
lassign [two_pole 100 1e3 100e3] crossover margin
set finite [two_stage 200 1e3 50e3 -load 100e3]
expect_loop finite/driver_side $finite $crossover $margin 100
expect_loop finite/load_side [two_stage 200 1e3 50e3 -load 100e3 -current {iloop 0 l dc 0}] $crossover $margin 100
expect_loop finite/reversed [two_stage 200 1e3 50e3 -load 100e3 -current {iloop d 0 dc 0}] $crossover $margin 100

# the same loop on a copy of the bench that reads Tv alone
set patched [file join $scratch patched]
file mkdir [file join $patched lib bench]
file copy lib/bench/loop_gain.tcl [file join $patched lib bench]
set failed [catch {exec patch -p1 -d $patched -i [file join $root tests faults loop_gain_voltage_only.patch]} message]
expect_true voltage_only/patch_applies {!$failed} $message
interp create voltage_only
voltage_only eval [list source [file join $patched lib bench loop_gain.tcl]]
if {![catch {bench voltage_only/finite $finite voltage_only} figures]} {
    set read [dict get $figures crossover_hz]
    puts [format "voltage injection alone: %.5g Hz against %.5g Hz by hand" $read $crossover]
    expect_true voltage_only/finite_reads_wrong {abs($read / $crossover - 1) > 0.1} "$read Hz"
} else {
    harness::report voltage_only/finite_runs 0 $figures
}
if {![catch {bench voltage_only/ideal [two_stage 100 1e3 100e3] voltage_only} figures]} {
    expect_near voltage_only/ideal_reads_right [expr {[dict get $figures crossover_hz] / $crossover}] 1.0 0.01
} else {
    harness::report voltage_only/ideal_runs 0 $figures
}
interp delete voltage_only

# loops that must fail
proc expect_bench_error {case pattern netlist} {
    expect_error $case $pattern {bench $case $netlist}
}
expect_bench_error never/below "*never falls through 1 in the sweep*" [two_stage 0.5 1e3 100e3]
expect_bench_error never/above "*never falls through 1 in the sweep*" [two_stage 100 100e6 1e9]
expect_bench_error positive_feedback "*positive feedback*" \
    [string map {"g2 d 0 n1 0" "g2 0 d n1 0"} [two_stage 100 1e3 100e3]]
expect_bench_error floating "*run failed: Warning: singular matrix*" \
    [list {*}[two_stage 100 1e3 100e3] "cfloat1 float l 1p" "cfloat2 float 0 1p"]

# breaks that must be refused
set loop [two_stage 100 1e3 100e3]
expect_error break/no_voltage "*holds no break voltage source 'vloop'*" \
    {loop_gain::control [lsearch -all -inline -not $loop vloop*] vloop iloop}
expect_error break/no_current "*holds no break current source 'iloop'*" \
    {loop_gain::control [lsearch -all -inline -not $loop iloop*] vloop iloop}
expect_error break/twice "*holds the break voltage source 'vloop' 2 times*" \
    {loop_gain::control [list {*}$loop "vloop l d dc 0"] vloop iloop}
expect_error break/not_zero "*holds '1m', not zero*" \
    {loop_gain::control [string map {"vloop l d dc 0" "vloop l d dc 1m"} $loop] vloop iloop}
expect_error break/wrong_letter "*'g1' is no voltage source*" {loop_gain::control $loop g1 iloop}
expect_error break/current_elsewhere "*must run from ground to 'l' or 'd'*" \
    {loop_gain::control [string map {"iloop 0 d" "iloop 0 n1"} $loop] vloop iloop}
expect_error break/no_nodes "*has no two nodes*" \
    {loop_gain::control [string map {"iloop 0 d dc 0" "iloop 0"} $loop] vloop iloop}
expect_error break/own_control "*must hold the circuit alone, not '.control'*" \
    {loop_gain::control [list {*}$loop .control] vloop iloop}
expect_error sweep/reversed "*is not points a decade, first and last frequency*" \
    {loop_gain::control $loop vloop iloop -sweep {20 10e6 10}}
expect_error sweep/garbled "*is not points a decade, first and last frequency*" \
    {loop_gain::control $loop vloop iloop -sweep {20 10meg 10e6}}
expect_error option/unknown "*unknown option*" {loop_gain::control $loop vloop iloop -points 20}

# output that must be refused
set good "dc_gain_db = 4.0e+01\ncrossover_hz        =  7.8e+04\nphase_margin_deg    =  5.2e+01\n"
expect_true output/good {[loop_gain::parse $good] eq {dc_gain_db 4.0e+01 crossover_hz 7.8e+04 phase_margin_deg 5.2e+01}}
expect_error output/missing "*printed no phase_margin_deg*" \
    {loop_gain::parse [string map {"phase_margin_deg    =  5.2e+01" ""} $good]}
expect_error output/garbled "*printed crossover_hz as '7.8e+0x'*" \
    {loop_gain::parse [string map {7.8e+04 7.8e+0x} $good]}
expect_error output/twice "*printed dc_gain_db 2 times*" {loop_gain::parse "$good\ndc_gain_db = 4.1e+01"}
expect_error output/error_line "*run failed: Error: no such vector*" {loop_gain::parse "Error: no such vector v(d)\n$good"}
expect_error output/error_after_number "*run failed:*Error: no such device*" \
    {loop_gain::parse " Reference value :  0.00000e+00Error: no such device\n$good"}
expect_true output/error_in_name {[dict size [loop_gain::parse "va_error = 1e-6\n$good"]] == 3}
expect_error output/empty "*printed no dc_gain_db*" {loop_gain::parse ""}

harness::finish
