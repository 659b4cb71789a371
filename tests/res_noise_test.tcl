# The plain-resistor copy and the resistor-noise bench against hand calculations

source tests/harness.tcl
source lib/bench/res_noise.tcl
set root [pwd]
set scratch [file join $root build tests res_noise]
file delete -force $scratch
file mkdir $scratch
set boltzmann 1.380649e-23
set figures_file [file join $scratch figures.txt]

# A figure for the documentation, printed and kept in the build folder
proc record {text} {
    puts "  $text"
    set channel [open $::figures_file a]
    puts $channel $text
    close $channel
}

# A tt header of the kit's continuous models at one temperature, in the
# shape of the header that signoff hands a bench
proc header {name temperature {models true}} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* tt at $temperature C, written by tests/res_noise_test.tcl"]
    if {$models} {
        foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
            lappend lines ".param $param"
        }
        foreach file {
            continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
            continuous/parameters_cap_nom.spice continuous/models_global.spice
            continuous/models_fet.spice continuous/models_bjt.spice
            continuous/models_diodes.spice continuous/models_resistors.spice
            continuous/models_capacitors.spice corners/tt.spice
            corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
            rescap/res_typical__cap_typical__lin.spice
        } {
            lappend lines ".include [file join $kit $file]"
        }
    }
    lappend lines ".temp $temperature"
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The kit resistor's DC value for each length, by a second method: 10 mV
# across a lone 0p35 instance and the current read back
proc kit_values {header lengths} {
    set deck [list "kit res_xhigh_po values" ".include $header"]
    set index 0
    foreach length $lengths {
        incr index
        lappend deck "x$index n$index 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length" "v$index n$index 0 dc 10m"
    }
    lappend deck .control op
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend deck "let r$index = -10m / i(v$index)" "print r$index"
    }
    lappend deck .endc .end
    set path [file join $::scratch kit_values_[file rootname [file tail $header]].sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set values {}
    set index 0
    foreach length $lengths {
        incr index
        if {![regexp -line "^r$index = (\\S+)" $output -> value]} {
            error "no kit value for l = $length:\n$output"
        }
        dict set values $length $value
    }
    return $values
}

# Runs the bench as signoff does and returns {exit figures output}
proc bench {case header netlist temperature args} {
    global env root
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) [file join $root tests cases $netlist]
    set env(SIGNOFF_DIR) [file join $::scratch $case]
    set env(SIGNOFF_TEMP) $temperature
    set script lib/bench/res_noise.tcl
    if {[dict exists $args -script]} {
        set script [dict get $args -script]
        dict unset args -script
    }
    if {[dict exists $args -unset]} {
        unset env([dict get $args -unset])
        dict unset args -unset
    }
    set code [catch {exec tclsh $script res_array {*}[dict get $args -ports] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    set figures {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $code $figures $output]
}

proc thermal_nv {resistance temperature} {
    return [expr {sqrt(4 * $::boltzmann * ($temperature + 273.15) * $resistance) * 1e9}]
}

proc relative {value want} {
    return [expr {abs($value / $want - 1)}]
}

# The value of each Rplain line in a copy, by instance name
proc plain_values {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach {-> name value} [regexp -all -line -inline {^Rplain_(\S+) \S+ \S+ (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

set header27 [header tt27 27]
set header125 [header tt125 125]
set lengths {10 13.5 20 30 40}
set kit27 [kit_values $header27 $lengths]
set kit125 [kit_values $header125 $lengths]

# kit body against the plain copy, about 100 kOhm
set kit_folder [file join $scratch kit_single]
set kit [res_noise::measure $header27 [file join tests cases res_single.spice] res_array {} $kit_folder]
set r_kit [dict get $kit r_kohm]
set thermal [thermal_nv [expr {$r_kit * 1e3}] 27]
record [format "kit body, l = 13.5 um at 27 C: %.2f nV/rtHz at %.3f kOhm against sqrt(4kTR) = %.2f nV/rtHz, ratio %.4f" \
    [dict get $kit density_nv] $r_kit $thermal [dict get $kit ratio]]
expect_true kit_body/far_below {[dict get $kit ratio] < 0.1} "ratio [dict get $kit ratio]"
lassign [bench plain_single $header27 res_single.spice 27 -ports {}] code figures output
record [format "plain copy, l = 13.5 um at 27 C: %s nV/rtHz at %s kOhm, ratio %s" \
    [dict get $figures density_nv] [dict get $figures r_kohm] [dict get $figures ratio]]
expect_true plain_single/exit {$code == 0} $output
expect_true plain_single/density {[relative [dict get $figures density_nv] [thermal_nv [expr {[dict get $kit27 13.5]}] 27]] < 0.02} $output
expect_near plain_single/ratio [dict get $figures ratio] 1.0 0.02

# substituted value against the kit's DC value, and the kit's sheet by hand:
# 2000 ohm per square over 0.27115 um of effective width, 13.4408 um long,
# and two heads of 188.2 / (0.27115 + 1.41) ohm at tc1 -4.3e-4 from 25 C
set copy [plain_values [file join $scratch plain_single plain.spice]]
set width [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
set hand [expr {2000 * (13.5 - 0.0592) / $width + 2 * 188.2 / ($width + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
record [format "substituted value, l = 13.5 um at 27 C: %s ohm, kit at 10 mV %s ohm, kit sheet by hand %.1f ohm" \
    [dict get $copy X0] [dict get $kit27 13.5] $hand]
expect_true substituted/against_kit {[relative [dict get $copy X0] [dict get $kit27 13.5]] < 0.001} \
    "[dict get $copy X0] against [dict get $kit27 13.5]"
expect_true substituted/against_hand {[relative [dict get $copy X0] $hand] < 0.002} \
    "[dict get $copy X0] against $hand by hand"
expect_true substituted/kit_r_at_1u {[relative [expr {$r_kit * 1e3}] $hand] < 0.002} "$r_kit kOhm against $hand"
set channel [open [file join $scratch plain_single plain.spice]]
set first [gets $channel]
close $channel
expect_true plain_single/header {[string match "* 1 res_xhigh_po instances replaced by plain resistors*" $first]} $first

# 27 and 125 C
foreach {temperature header values} [list 27 $header27 $kit27 125 $header125 $kit125] {
    lassign [bench single_$temperature $header res_single.spice $temperature -ports {}] code figures output
    set want [thermal_nv [dict get $values 13.5] $temperature]
    expect_true temperature_$temperature/exit {$code == 0} $output
    expect_true temperature_$temperature/density {[relative [dict get $figures density_nv] $want] < 0.01} \
        "[dict get $figures density_nv] nV/rtHz against $want by hand"
    expect_true temperature_$temperature/r {[relative [dict get $figures r_kohm] [expr {[dict get $values 13.5] / 1e3}]] < 0.001} $output
    expect_near temperature_$temperature/temp [dict get $figures temp_c] $temperature 0.01
    dict set density $temperature [dict get $figures density_nv]
    record [format "plain copy at %s C: %s nV/rtHz at %s kOhm against %.4f nV/rtHz by hand" \
        $temperature [dict get $figures density_nv] [dict get $figures r_kohm] $want]
}
set want [expr {sqrt(398.15 / 300.15 * [dict get $kit125 13.5] / [dict get $kit27 13.5])}]
expect_true temperature/ratio_125_27 {[relative [expr {[dict get $density 125] / [dict get $density 27]}] $want] < 0.005}

# series and parallel, unequal lengths in both orders
proc series {values a b} {
    return [expr {[dict get $values $a] + [dict get $values $b]}]
}
proc parallel {values a b} {
    set ra [dict get $values $a]
    set rb [dict get $values $b]
    return [expr {$ra * $rb / ($ra + $rb)}]
}
foreach {case ports want} [list \
    series_10_30   {R1A R1B} [series $kit27 10 30] \
    series_30_10   {R2A R2B} [series $kit27 30 10] \
    parallel_20_40 {R3A R3B} [parallel $kit27 20 40] \
    parallel_40_20 {R4A R4B} [parallel $kit27 40 20] \
    series_reversed {R1B R1A} [series $kit27 10 30] \
] {
    lassign [bench $case $header27 res_array_networks.spice 27 -ports $ports] code figures output
    expect_true $case/exit {$code == 0} $output
    expect_true $case/r {[relative [dict get $figures r_kohm] [expr {$want / 1e3}]] < 0.001} \
        "[dict get $figures r_kohm] kOhm against [expr {$want / 1e3}] by hand"
    expect_true $case/density {[relative [dict get $figures density_nv] [thermal_nv $want 27]] < 0.005} \
        "[dict get $figures density_nv] nV/rtHz against [thermal_nv $want 27] by hand"
    record [format "%s: %s kOhm against %.4f by hand, %s nV/rtHz against %.4f by hand" \
        $case [dict get $figures r_kohm] [expr {$want / 1e3}] [dict get $figures density_nv] [thermal_nv $want 27]]
}
set copy [plain_values [file join $scratch series_10_30 plain.spice]]
foreach {instance length} {X0 10 X1 30 X2 30 X3 10 X4 20 X5 40 X6 40 X7 20} {
    expect_true networks/value_$instance {[relative [dict get $copy $instance] [dict get $kit27 $length]] < 0.001} \
        "$instance: [dict get $copy $instance] against [dict get $kit27 $length] for l = $length"
}

# the first pair when none is named, with the longer resistor first and last
lassign [bench first_pair $header27 res_array_order.spice 27 -ports {}] code figures output
expect_true first_pair/longer_first {[relative [dict get $figures r_kohm] [expr {[dict get $kit27 30] / 1e3}]] < 0.001} $output
lassign [bench first_pair_networks $header27 res_array_networks.spice 27 -ports {}] code figures output
expect_true first_pair/series_first {[relative [dict get $figures r_kohm] [expr {[series $kit27 10 30] / 1e3}]] < 0.001} $output

# our schematic form: the generic model with w, a continuation line with
# m = 2, and the fixed-width model with m = 1 and an inline comment
foreach {case ports want} [list \
    generic {R1A R1B} [dict get $kit27 10] \
    generic_m2 {R2A R2B} [expr {[dict get $kit27 10] / 2}] \
    fixed_m1 {R3A R3B} [dict get $kit27 10] \
] {
    lassign [bench schematic_$case $header27 res_array_schematic.spice 27 -ports $ports] code figures output
    expect_true schematic/$case {$code == 0 && [relative [dict get $figures r_kohm] [expr {$want / 1e3}]] < 0.001} $output
}

# the temperature check just inside and just past 0.1 C
lassign [bench temp_inside [header tt27p09 27.09] res_single.spice 27 -ports {}] code figures output
expect_true temperature_check/inside {$code == 0 && [dict exists $figures ratio]} $output
lassign [bench temp_past [header tt27p11 27.11] res_single.spice 27 -ports {}] code figures output
expect_true temperature_check/past {$code != 0 && ![dict exists $figures ratio]
    && [string match "*ran at 27.11 C, not at SIGNOFF_TEMP = 27 C*" $output]} $output

# ngspice drops m on a fixed-width model unless a generic instance in the
# same deck carries m too
proc kit_m_values {name lines} {
    set deck [list "kit m" ".include $::header27" {*}$lines "i1 0 n1 dc 1n" .control op "print v(n1) / 1n" .endc .end]
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    if {![regexp -line {^v\(n1\) / 1n = (\S+)} $output -> value]} {
        error "no value in $name:\n$output"
    }
    return $value
}
set alone [kit_m_values kit_m_alone {"x1 n1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10 m=2"}]
set beside [kit_m_values kit_m_beside {"x1 n1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10 m=2"
    "x2 n2 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10 m=2" "v2 n2 0 dc 0"}]
record [format "kit 0p35 l = 10 um with m = 2 at 27 C: %s ohm alone, %s ohm beside a generic instance with m = 2, one instance %s ohm" \
    $alone $beside [dict get $kit27 10]]
expect_true kit_m/ignored_alone {[relative $alone [dict get $kit27 10]] < 0.001} $alone
expect_true kit_m/applied_beside_generic {[relative $beside [expr {[dict get $kit27 10] / 2}]] < 0.001} $beside

# instance lines, read alone
set parsed [plain_resistors::parse_instance "X0 a b SUB sky130_fd_pr__res_xhigh_po_0p35 l = 20 \$ comment"]
expect_true parse/good {[dict get $parsed nodes] eq {a b SUB} && [dict get $parsed params] eq {l 20}}
expect_true parse/other_device {[plain_resistors::parse_instance "X1 a b c sky130_fd_pr__res_high_po_0p35 l=20"] eq {}}
expect_true parse/own_cell_name {[plain_resistors::parse_instance "X1 a b c res_xhigh_po_array"] eq {}}
expect_error parse/two_nodes "*X0 has 2 nodes*" {plain_resistors::parse_instance "X0 a b sky130_fd_pr__res_xhigh_po_0p35 l=20"}
expect_error parse/four_nodes "*X0 has 4 nodes*" {plain_resistors::parse_instance "X0 a b c d sky130_fd_pr__res_xhigh_po_0p35 l=20"}
expect_error parse/unknown_key "*unknown parameter 'r'*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p35 r=20"}
expect_error parse/twice "*gives 'l' twice*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p35 l=20 l=30"}
expect_error parse/expression "*'l=\{len\}', which is not a number*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p35 l={len}"}
expect_error parse/no_value "*'l=', which is not a number*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p35 l="}
expect_error parse/bare_word "*'long' of X0 is not KEY=VALUE*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p35 long"}
expect_error parse/not_instance "*is no subcircuit instance*" {plain_resistors::parse_instance "R0 a b sky130_fd_pr__res_xhigh_po_0p35"}
expect_error parse/definition "*defines a kit res_xhigh_po subcircuit*" {plain_resistors::parse_instance ".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub"}
expect_error parse/wrong_width "*is no res_xhigh_po model*" {plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po_0p5x l=20"}
set parsed [plain_resistors::parse_instance "X0 a b c sky130_fd_pr__res_xhigh_po w=0.69 l=20 m=3"]
expect_true parse/generic_m {[dict get $parsed params] eq {w 0.69 l 20 m 3}}

# ports and pairs, read alone
set path [file join $scratch continued.spice]
set channel [open $path w]
puts $channel "* continued port list\n.subckt res_array R1A\n+ R1B SUB\nX0 R1A R1B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10\n.ends"
close $channel
expect_true ports/continuation {[res_noise::ports $path res_array] eq {R1A R1B SUB}}
expect_error ports/no_cell "*holds no subcircuit 'res_array'*" {res_noise::ports tests/cases/res_includes.spice res_array}
expect_true pair/case {[res_noise::pair {R1A R1B SUB} {r1b r1a}] eq {R1B R1A}}
expect_error pair/no_pair "*no pair of resistor ports*" {res_noise::pair {R1A SUB} {}}
expect_error pair/one_port "*name two ports*" {res_noise::pair {R1A R1B SUB} {R1A}}

# copies that must fail and leave nothing behind
proc refused {name netlist pattern {header ""}} {
    if {$header eq ""} {
        set header $::header27
    }
    set output [file join $::scratch $name copy.spice]
    file mkdir [file dirname $output]
    expect_error $name $pattern {plain_resistors::convert $header $netlist $output}
    expect_true $name/no_copy {![file exists $output]}
}
refused missing_netlist tests/cases/res_absent.spice "*cannot read the netlist*res_absent.spice*"
refused missing_header tests/cases/res_single.spice "*cannot read the header*" [file join $scratch absent.spice]
refused garbled_nodes tests/cases/res_garbled_nodes.spice "*garbled instance, X0 has 2 nodes*"
refused garbled_value tests/cases/res_garbled_value.spice "*garbled instance, X1 has 'l=ten', which is not a number*"
refused no_resistor tests/cases/res_none.spice "*holds no res_xhigh_po instance*"
refused includes tests/cases/res_includes.spice "*includes another file*"
refused m_on_fixed_width tests/cases/res_m_wrapper.spice "*X0 puts m=2 on sky130_fd_pr__res_xhigh_po_0p35, which ngspice may ignore*"
refused ngspice_fails tests/cases/res_single.spice "*ngspice run of the resistor values failed*" [header no_models 27 false]

# a stale copy is removed by a failing run
set stale [file join $scratch stale copy.spice]
file mkdir [file dirname $stale]
close [open $stale w]
catch {plain_resistors::convert $header27 tests/cases/res_none.spice $stale}
expect_true stale_copy/removed {![file exists $stale]}

# the command line
set code [catch {exec tclsh lib/bench/plain_resistors.tcl $header27 tests/cases/res_garbled_nodes.spice [file join $scratch cli copy.spice] 2>@1} output]
expect_true command_line/garbled {$code != 0 && [string match "*garbled instance*" $output]} $output
set code [catch {exec tclsh lib/bench/plain_resistors.tcl $header27 tests/cases/res_array_networks.spice [file join $scratch cli copy.spice] 2>@1} output]
expect_true command_line/networks {$code == 0 && [string match "replaced 8 res_xhigh_po instances*" $output]} $output

# benches that must fail without a ratio
proc bench_fails {name pattern args} {
    lassign [bench $name {*}$args] code figures output
    expect_true $name {$code != 0 && ![dict exists $figures ratio] && [string match $pattern $output]} $output
}
bench_fails bench/ngspice_fails "*ngspice run of the resistor values failed*" [header no_models_bench 27 false] res_single.spice 27 -ports {}
bench_fails bench/floating_dummy "*noise bench failed: Warning: singular matrix:  check node xdut.a_410_*" $header27 res_floating_dummy.spice 27 -ports {}
bench_fails bench/no_resistor "*holds no res_xhigh_po*" $header27 res_none.spice 27 -ports {}
bench_fails bench/missing_netlist "*cannot read the netlist*" $header27 res_absent.spice 27 -ports {}
bench_fails bench/no_netlist_variable "*SIGNOFF_NETLIST is not set*" $header27 res_single.spice 27 -ports {} -unset SIGNOFF_NETLIST
bench_fails bench/no_temperature_variable "*SIGNOFF_TEMP is not set*" $header27 res_single.spice 27 -ports {} -unset SIGNOFF_TEMP
bench_fails bench/garbled_temperature "*SIGNOFF_TEMP = 'warm' is not a temperature*" $header27 res_single.spice warm -ports {}
bench_fails bench/no_sub "*no SUB port*" $header27 res_no_sub.spice 27 -ports {}
bench_fails bench/unknown_port "*no port 'R9A'*" $header27 res_array_networks.spice 27 -ports {R9A R9B}
bench_fails bench/same_port "*both 'R1A'*" $header27 res_array_networks.spice 27 -ports {R1A R1A}
bench_fails bench/sub_port "*SUB is the substrate*" $header27 res_array_networks.spice 27 -ports {R1A SUB}

# missing figure: a copy of the bench with the density print taken out
set patched [file join $scratch patched]
file mkdir [file join $patched lib bench]
foreach file [glob lib/bench/*.tcl] {
    file copy $file [file join $patched lib bench]
}
set applied [catch {exec patch -p1 -d $patched -i [file join $root tests faults res_noise_no_density.patch]} message]
expect_true missing_figure/patch_applies {!$applied} $message
bench_fails missing_figure/no_density "*printed no density*" $header27 res_single.spice 27 -ports {} \
    -script [file join $patched lib bench res_noise.tcl]

harness::finish
