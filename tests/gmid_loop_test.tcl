# The gm/ID flow's loop crossover against a loop-gain bench of the sized circuit

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl
source lib/bench/loop_gain.tcl
set scratch [file join $root build tests gmid_loop]
file delete -force $scratch
file mkdir $scratch

if {[catch {gmid::size::run blocks/bandgap/roles.tcl build/gmid} state]} {
    harness::report bandgap_loop/flow_runs 0 $state
    harness::finish
    exit
}

# A sized device as its fingers, each one kit device or a stack of them in
# series from drain to source
proc device {state name drain gate source bulk} {
    set size [dict get $state sized $name]
    set kind [dict get $size kind]
    set stack [dict get $size stack]
    set length [dict get $size [expr {$stack == 1 ? "l" : "unit"}]]
    set width [format %.6g [dict get $size finger_w]]
    set lines {}
    for {set finger 1} {$finger <= [dict get $size fingers]} {incr finger} {
        set from $drain
        for {set part 1} {$part <= $stack} {incr part} {
            set to [expr {$part == $stack ? $source : "[string tolower $name]_${finger}_$part"}]
            lappend lines "x[string tolower $name]_${finger}_$part $from $gate $to $bulk [gmid::subckt $kind] w=$width l=$length"
            set from $to
        }
    }
    return $lines
}

proc resistor {state name first second} {
    return "r[string tolower $name] $first $second [format %.6g [dict get $state resistors values $name value]]"
}

# The core and the OTA with the loop broken between the driver side of G,
# at M7 and M8, and the gates of M1, M2, M3 and M9
proc netlist {state} {
    set pnp $gmid::core::pnp
    set lines [list "vdd vdd 0 dc [dict get $state roles design vdd]"]
    foreach {name drain} {M1 a M2 b M3 vcore M9 tail} {
        set source s[string range [string tolower $name] 1 end]
        lappend lines [resistor $state RS[string range $name 1 end] vdd $source] \
            {*}[device $state $name $drain g $source vdd]
    }
    lappend lines [resistor $state RS8 vdd s8] {*}[device $state M8 gd gd s8 vdd]
    lappend lines "xq1 0 0 a $pnp m=1" \
        [resistor $state R1 b e8] "xq8 0 0 e8 $pnp m=[dict get $state roles core ratio]" \
        [resistor $state R2 vcore e3] "xq3 0 0 e3 $pnp m=1" \
        "cvcore vcore 0 1p"
    lappend lines {*}[device $state M5 y a tail tail] {*}[device $state M6 x b tail tail]
    lappend lines [resistor $state RS10 s10 0] {*}[device $state M10 y y s10 0]
    lappend lines [resistor $state RS11 s11 0] {*}[device $state M11 x y s11 0]
    lappend lines [resistor $state RS7 s7 0] {*}[device $state M7 gd x s7 0]
    lappend lines "ccc x 0 [format %.6g [dict get $state loop cc]]" \
        "vloop g gd dc 0" "iloop 0 gd dc 0"
    return $lines
}

# near the PTAT state, since the bench has no start-up
proc nodesets {state} {
    set vdd [dict get $state roles design vdd]
    set va [dict get [gmid::core::at build/gmid tt 27 $vdd] va]
    set sized [dict get $state sized]
    set g [expr {$vdd - [dict get $sized M8 degeneration] - [dict get $sized M8 vgs]}]
    set load [expr {[dict get $sized M10 degeneration] + [dict get $sized M10 vgs]}]
    set tail [expr {$va + [dict get $sized M5 vgs]}]
    set values {}
    foreach {node value} [list g $g a $va b $va x $load y $load tail $tail] {
        lappend values "v($node)=[format %.4f $value]"
    }
    return ".nodeset [join $values]"
}

set netlist [netlist $state]
set rs1 [format %.6g [dict get $state resistors values RS1 value]]
set op [list "let branch_current = (v(vdd) - v(s1)) / $rs1" "let va_minus_vb = v(a) - v(b)" \
    "let vcore = v(vcore)" "print branch_current va_minus_vb vcore"]
set lines [list "Loop gain of the sized bandgap core and OTA at tt, 27 C" {*}[gmid::header sky130A tt] \
    ".temp 27" {*}$netlist [nodesets $state] {*}[loop_gain::control $netlist vloop iloop -op $op] .end]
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
