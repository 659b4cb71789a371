# The resistor bench and the arrays' values against hand values from the kit's model

source tests/harness.tcl
source lib/common.tcl
source lib/res_array.tcl
source lib/cells.tcl
set root [pwd]
set scratch [file join $root build tests res_bench]
file delete -force $scratch
set library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# kit mismatch terms of the body and of each head
set body_mismatch 0.0464
set head_mismatch 0.063

# hand values

# Head and body of one unit at tt, in Ohm. ngspice applies no temperature
# coefficient to the body, whose resistance is an expression, and the
# heads' coefficient moves a unit by under 0.01 % at 27 C.
proc unit_parts {width length} {
    set narrow [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {188.2 / ($narrow + 1.41)}]
    set body [expr {2000.0 * ($length - 0.0592) / $narrow}]
    return [list $head $body]
}

proc unit_ohms {width length} {
    lassign [unit_parts $width $length] head body
    return [expr {$body + 2 * $head}]
}

# sigma / mean of one unit, body and both heads of one instance together
proc unit_spread {width length} {
    lassign [unit_parts $width $length] head body
    set body_sigma [expr {$body * $::body_mismatch / sqrt($width * $length)}]
    set head_sigma [expr {2 * $head * $::head_mismatch / sqrt($width)}]
    return [expr {hypot($body_sigma, $head_sigma) / ($body + 2 * $head)}]
}

proc sigma_over_mean {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1)) / $mean}]
}

# runs

proc run {case lines} {
    return [harness::run_lines $case [linsert $lines 0 "$case for the resistor bench test"]]
}

proc figure {output name} {
    return [harness::figure $output $name]
}

# The bench deck with the cell renamed, after the model and netlist lines
proc bench {case cell section includes} {
    set channel [open lib/bench/res.sp]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [list ".lib $::library $section"]
    foreach include $includes {
        lappend deck ".include $include"
    }
    foreach line $lines {
        lappend deck [regsub {\mres_array$} $line $cell]
    }
    return [run $case $deck]
}

# Drives every resistor of a built cell with a current into its A end, its
# B end and SUB at ground, and returns each resistance in Ohm
proc measure {case cell current} {
    set ports [res_array::ports [res_array::check [dict get $::built $cell]]]
    set deck [list ".lib $::library tt" ".include $::root/build/cells/$cell.spice"]
    set nodes {}
    set names {}
    foreach port $ports {
        if {$port eq "SUB" || [string match *B $port]} {
            lappend nodes 0
            continue
        }
        set name [string range $port 0 end-1]
        lappend nodes [string tolower $port]
        lappend names $name
        lappend deck "i_$name 0 [string tolower $port] dc $current"
    }
    lappend deck "xdut [join $nodes] $cell" .control op
    foreach name $names {
        lappend deck "let ohms_[string tolower $name] = v([string tolower $name]a) / $current"
        lappend deck "print ohms_[string tolower $name]"
    }
    lappend deck .endc .end
    set output [run $case $deck]
    set values {}
    foreach name $names {
        dict set values $name [figure $output ohms_[string tolower $name]]
    }
    return $values
}

foreach {cell generator overrides} $cells {
    if {$generator eq "res_array"} {
        dict set built $cell [dict merge [res_array::defaults] $overrides]
    }
}
set default_params [dict get $built res_array]
set width [dict get $default_params width]
set length [dict get $default_params length]
set unit [unit_ohms $width $length]

# the bench on the default cell: R1 is two units in parallel, R2 twenty in series
set netlist $root/build/cells/res_array.spice
set output [bench nominal res_array tt [list $netlist]]
puts "default cell: [regexp -all -inline -line {^r\S+ = \S+$} $output], hand R1 [expr {$unit / 2}] R2 [expr {$unit * 20}] Ohm"
expect_near bench/r1_kohm [figure $output r1_kohm] [expr {$unit / 2 / 1000}] [expr {$unit / 2 / 1000 * 0.002}]
expect_near bench/r2_kohm [figure $output r2_kohm] [expr {$unit * 20 / 1000}] [expr {$unit * 20 / 1000 * 0.002}]
expect_near bench/ratio [figure $output r2_over_r1] 40.0 0.08

# a missing or garbled array gives no figure
expect_error bench/missing_array "no r2_over_r1 in the run" {figure [bench missing res_array tt {}] r2_over_r1}
expect_error bench/garbled_array "no r2_over_r1 in the run" {
    figure [bench garbled res_garbled tt [list $root/tests/cases/res_garbled.spice]] r2_over_r1
}

# Units of each resistor of a built parameter set
proc unit_counts {params} {
    set counts {}
    foreach row [res_array::resistors [res_array::check $params]] {
        lassign $row name mode numbers
        dict set counts $name [llength $numbers]
    }
    return $counts
}

# values of the bandgap's array and of RF, against the hand value of their
# units and against the sizes
set sizes [bandgap::cells::sizes blocks/bandgap/sizes.tcl]
foreach {cell current} {res_array_bandgap 3e-6 res_array_rf 1e-8} {
    set params [dict get $built $cell]
    set unit_value [unit_ohms [dict get $params width] [dict get $params length]]
    set short {}
    if {[dict exists $params lengths]} {
        set short [dict get $params lengths]
    }
    set parts [measure $cell $cell $current]
    puts "$cell: $parts Ohm, hand unit $unit_value Ohm, short units $short"
    foreach row [res_array::resistors [res_array::check $params]] {
        lassign $row name mode numbers
        set case $cell/[string tolower $name]
        set hand 0.0
        foreach number $numbers {
            if {[dict exists $short $number]} {
                set hand [expr {$hand + [unit_ohms [dict get $params width] [dict get $short $number]]}]
            } else {
                set hand [expr {$hand + $unit_value}]
            }
        }
        expect_near $case [dict get $parts $name] $hand [expr {$hand * 0.003}]
        set want [dict get $sizes resistors $name value]
        expect_near $case/sizes [dict get $parts $name] $want [expr {$want * 0.003}]
    }
}

# the part unit: R2 of res_array_part is four whole units and one short unit
# in series, R1 two whole units
set params [dict get $built res_array_part]
set whole [unit_ohms [dict get $params width] [dict get $params length]]
set short [dict get $params lengths]
set part [unit_ohms [dict get $params width] [lindex $short 1]]
set parts [measure res_array_part res_array_part 3e-6]
puts "res_array_part: $parts Ohm, hand unit $whole Ohm and short unit $part Ohm"
expect_near res_array_part/r1 [dict get $parts R1] [expr {2 * $whole}] [expr {2 * $whole * 0.003}]
expect_near res_array_part/r2 [dict get $parts R2] [expr {4 * $whole + $part}] [expr {(4 * $whole + $part) * 0.003}]

# mismatch: many copies of the bench circuit in one run, each an
# independent draw, against the spread of 2 parallel and 20 series units
set copies 200
set deck [list ".option seed=1" ".include $netlist"]
for {set copy 1} {$copy <= $copies} {incr copy} {
    set nodes {}
    foreach port [res_array::ports [res_array::check $default_params]] {
        lappend nodes [expr {$port in {R1A R2A} ? "[string tolower $port]_$copy" : 0}]
    }
    lappend deck "x$copy [join $nodes] res_array" "i1_$copy 0 r1a_$copy dc 6e-6" "i2_$copy 0 r2a_$copy dc 3e-6"
}
lappend deck .control op
for {set copy 1} {$copy <= $copies} {incr copy} {
    lappend deck "let ratio_$copy = 2 * v(r2a_$copy) / v(r1a_$copy)" "print ratio_$copy"
}
lappend deck .endc .end
set hand [expr {[unit_spread $width $length] * sqrt(1 / 2.0 + 1 / 20.0)}]
foreach {section case} {tt_mm spread tt no_spread} {
    set output [run $case [linsert $deck 0 ".lib $library $section"]]
    set ratios {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {[catch {figure $output ratio_$copy} value]} {
            break
        }
        lappend ratios $value
    }
    dict set spread $section [expr {[llength $ratios] == $copies ? [sigma_over_mean $ratios] : "missing"}]
}
puts "sigma/mean of R2/R1 over $copies copies: [dict get $spread tt_mm], hand value $hand"
expect_near mismatch/against_hand [dict get $spread tt_mm] $hand [expr {0.2 * $hand}]
expect_near mismatch/off_at_tt [dict get $spread tt] 0.0 1e-6

# The bandgap's mismatch budget allows 0.1 % for R2/R1. Its array spreads by
# the kit's formula for its unit counts, which the case above ties to a
# simulation.
set params [dict get $built res_array_bandgap]
set counts [unit_counts $params]
set bandgap_spread [expr {[unit_spread [dict get $params width] [dict get $params length]]
    * sqrt(1.0 / [dict get $counts R1] + 1.0 / [dict get $counts R2])}]
puts "sigma/mean of R2/R1 in res_array_bandgap by hand: $bandgap_spread, R1 [dict get $counts R1] and R2 [dict get $counts R2] units"
expect_true budget/bandgap_r2_over_r1 {$bandgap_spread <= 0.001} "R2/R1 spreads by [format %.3f [expr {100 * $bandgap_spread}]] %, above the budget's 0.1 %"

# One unit of each width at the length res_array::unit_length gives for a
# value, in one run, against that value
set cases {0.35 1.45e6 0.35 50e3 0.69 20e3 1.41 9000 2.85 50e3 5.73 4495 5.73 6e4}
set deck [list ".lib $library tt"]
set index 0
foreach {width ohms} $cases {
    incr index
    set length [res_array::unit_length $width $ohms]
    lappend deck "x$index u$index 0 0 [res_array::device $width] l=$length" "i$index 0 u$index dc 1e-7"
}
lappend deck .control op
for {set i 1} {$i <= $index} {incr i} {
    lappend deck "let ohms_$i = v(u$i) / 1e-7" "print ohms_$i"
}
lappend deck .endc .end
set output [run unit_length $deck]
set index 0
foreach {width ohms} $cases {
    incr index
    set case unit_length/${width}_$ohms
    if {[catch {figure $output ohms_$index} value]} {
        harness::report $case 0 $value
        continue
    }
    puts "$case: l [res_array::unit_length $width $ohms] um, $value Ohm"
    expect_near $case $value $ohms [expr {0.002 * $ohms}]
}

# lengths on the grid, and values that no unit can give
foreach {width ohms} $cases {
    expect_true unit_length/grid_${width}_$ohms {[pohaku::on_grid [res_array::unit_length $width $ohms]]}
}
set heads [res_array::unit_ohms 1.41 0.0592]
expect_error unit_length/heads_only "res_array: * Ohm is no more than the two heads of a 1.41 um unit*" \
    {res_array::unit_length 1.41 $heads}
expect_true unit_length/just_above_heads {[res_array::unit_length 1.41 [expr {$heads * 1.01}]] < 0.1}
expect_error unit_length/garbled "res_array: a unit's value must be a number of Ohm, not '9k'" {res_array::unit_length 1.41 9k}
expect_error unit_length/width_garbled "res_array: a unit's width and length must be numbers*" {res_array::unit_length wide 9000}
expect_true unit_length/longer_more {[res_array::unit_length 1.41 18000] > [res_array::unit_length 1.41 9000]}
expect_true unit_length/wider_longer {[res_array::unit_length 5.73 9000] > [res_array::unit_length 1.41 9000]}

# the kit's model: a missing folder, a garbled head term, a missing corner
set kit_folder $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
expect_error model/missing_folder "res_array: the kit's model file * cannot be read" {res_array::read_model [file join $scratch nokit]}
proc kit_copy {case from} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    foreach path [glob -directory $::kit_folder *.spice] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[file tail $path] eq [lindex $from 0]} {
            set text [string map [lrange $from 1 end] $text]
        }
        set channel [open [file join $folder [file tail $path]] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}
set folder [kit_copy head_garbled [list models_resistors.spice "+ rhead0 = \{188.2/" "+ rhead0 = \{188.2*"]]
expect_error model/head_garbled "res_array: the kit's sky130_fd_pr__res_xhigh_po has no head term*" {res_array::read_model $folder}
set folder [kit_copy no_xhigh [list models_resistors.spice ".subckt  sky130_fd_pr__res_xhigh_po " ".subckt  sky130_fd_pr__res_other_po "]]
expect_error model/no_xhigh "res_array: the kit's models_resistors.spice holds no sky130_fd_pr__res_xhigh_po" {res_array::read_model $folder}
set folder [kit_copy no_tt [list sky130.lib.spice ".lib tt\n" ".lib typical\n"]]
expect_error model/no_tt "res_array: the kit's sky130.lib.spice has no tt section" {res_array::read_model $folder}
set folder [kit_copy sheet_garbled [list parameters_res_nom.spice "res_xhigh_po_rs = \{2000.0+" "res_xhigh_po_rs = \{2k+"]]
expect_error model/sheet_garbled "res_array: the kit's tt parameters set no sw_sky130_fd_pr__res_xhigh_po_rs*" {res_array::read_model $folder}
set folder [kit_copy sheet_changed [list parameters_res_nom.spice "res_xhigh_po_rs = \{2000.0+" "res_xhigh_po_rs = \{2200.0+"]]
set model [res_array::read_model $folder]
expect_near model/sheet_followed [expr {[res_array::unit_length 5.73 4495 $model] - 0.0592}] \
    [expr {([res_array::unit_length 5.73 4495] - 0.0592) / 1.1}] 0.01

# the statistic itself
expect_near stats/known [sigma_over_mean {1 2 3 4 5}] [expr {sqrt(2.5) / 3}] 1e-9
expect_near stats/order [sigma_over_mean {5 4 3 2 1}] [expr {sqrt(2.5) / 3}] 1e-9
expect_error stats/one_value "sigma needs two values or more, not 1" {sigma_over_mean {3}}
expect_error stats/garbled "*" {sigma_over_mean {1 a}}

# the hand values: a unit of twice the length has about twice the body
lassign [unit_parts 1.41 10.0] head body
lassign [unit_parts 1.41 20.0] head_long body_long
expect_near hand/body_scales [expr {$body_long / $body}] 2.0 0.02
expect_true hand/head_small {$head < 0.01 * $body}

harness::finish
