# The gm/ID flow's loop crossover against a loop-gain bench of the sized circuit

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl
source lib/bench/loop_gain.tcl
source tests/bandgap_core.tcl
set scratch [file join $root build tests gmid_loop]
file delete -force $scratch
file mkdir $scratch

if {[catch {gmid::size::run blocks/bandgap/roles.tcl build/gmid} state]} {
    harness::report bandgap_loop/flow_runs 0 $state
    harness::finish
    exit
}

set netlist [bandgap_core::netlist $state]
set rs1 [format %.6g [dict get $state resistors values RS1 value]]
set op [list "let branch_current = (v(vdd) - v(s1)) / $rs1" "let va_minus_vb = v(a) - v(b)" \
    "let vcore = v(vcore)" "print branch_current va_minus_vb vcore"]
set lines [list "Loop gain of the sized bandgap core and OTA at tt, 27 C" {*}[gmid::header sky130A tt] \
    ".temp 27" {*}$netlist [bandgap_core::nodesets $state build/gmid] {*}[loop_gain::control $netlist vloop iloop -op $op] .end]
set output [harness::run_lines bandgap_loop $lines]
if {[catch {
    set figures [loop_gain::parse $output]
    foreach name {branch_current va_minus_vb vcore} {
        dict set figures $name [loop_gain::figure $output $name]
    }
} message]} {
    harness::report bandgap_loop/runs 0 $message
    harness::finish
    exit
}

# operating point
set id [dict get $state sized M1 id]
puts [format "bandgap loop at tt, 27 C: M1 branch %.4g uA against a sized id of %.4g uA, VA - VB %.3g uV, VCORE %.4f V" \
    [expr {[dict get $figures branch_current] * 1e6}] [expr {$id * 1e6}] \
    [expr {[dict get $figures va_minus_vb] * 1e6}] [dict get $figures vcore]]
expect_true bandgap_loop/ptat_current {[dict get $figures branch_current] > $id / 3} \
    "[dict get $figures branch_current] A is not above a third of $id A"
expect_true bandgap_loop/balance {abs([dict get $figures va_minus_vb]) < 2e-3} "VA - VB is [dict get $figures va_minus_vb] V"

# crossover against the flow's
set nominal [dict get $state loop nominal]
set crossover [dict get $figures crossover_hz]
puts [format "bandgap loop at tt, 27 C: DC loop gain %.1f dB, crossover %.2f kHz and phase margin %.1f degrees; the flow's crossover %.2f kHz and margin %.1f degrees with CC = %.2f pF" \
    [dict get $figures dc_gain_db] [expr {$crossover / 1e3}] [dict get $figures phase_margin_deg] \
    [expr {[dict get $nominal crossover] / 1e3}] [dict get $nominal phase_margin] [expr {[dict get $state loop cc] * 1e12}]]
expect_true bandgap_loop/crossover {abs($crossover / [dict get $nominal crossover] - 1) <= 0.15} \
    "[format %.4g $crossover] Hz against the flow's [format %.4g [dict get $nominal crossover]] Hz"

harness::finish
