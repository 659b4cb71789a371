# Choices of the sizing against hand cases: R2/R1 by box, the filter, fingers and drawn degeneration

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source gmid/size.tcl

# box tempco

# A parabola VREF = V0 + (ratio - r0) s T - c (T - Tp)^2 over -40 to 125 C,
# with delta-VBE = s T in kelvin. The least box puts the vertex in the
# middle of the span, at 42.5 C, so ratio = r0 + 2 c (42.5 - Tp) / s, and
# the box is c 82.5^2 over VREF at 27 C times 165 C.
proc parabola {peak {reverse 0}} {
    set s 0.18e-3
    set r0 10.0
    set c 2.0e-7
    set sweep {}
    for {set temp -40} {$temp <= 125} {incr temp} {
        set kelvin [expr {$temp + 273.15}]
        set dvbe [expr {$s * $kelvin}]
        set vbe3 [expr {1.2 - $r0 * $dvbe - $c * ($temp - $peak) ** 2}]
        lappend sweep [dict create temp $temp current 3e-6 vbe3 $vbe3 dvbe $dvbe ptat $dvbe]
    }
    return $sweep
}

foreach peak {0 60} {
    set sweep [parabola $peak]
    set best [gmid::size::least_box $sweep]
    set ratio [expr {10.0 + 2 * 2.0e-7 * (42.5 - $peak) / 0.18e-3}]
    set vref [expr {1.2 + ($ratio - 10.0) * 0.18e-3 * 300.15 - 2.0e-7 * (27 - 42.5) ** 2}]
    set box [expr {2.0e-7 * 82.5 ** 2 / ($vref * 165) * 1e6}]
    puts "parabola peaking at $peak C: ratio [dict get $best ratio] against $ratio, box [dict get $best box] against $box ppm/C, peak [dict get $best peak] C"
    expect_near box/ratio_peak_$peak [dict get $best ratio] $ratio 0.002
    expect_near box/box_peak_$peak [dict get $best box] $box [expr {0.01 * $box}]
    expect_true box/vertex_peak_$peak {abs([dict get $best peak] - 42.5) <= 1}
    # a ratio 1 % off either way widens the box
    foreach factor {0.99 1.01} {
        expect_true box/wider_${peak}_$factor {[dict get [gmid::size::box $sweep [expr {$factor * $ratio}]] box] > [dict get $best box]}
    }
}

# the box of a known ratio by hand, from the ends and the vertex
set sweep [parabola 0]
set box [gmid::size::box $sweep 10.0]
set vref [expr {1.2 - 2.0e-7 * 27 ** 2}]
set spread [expr {2.0e-7 * 125 ** 2}]
expect_near box/hand [dict get $box box] [expr {$spread / ($vref * 165) * 1e6}] 1e-6
expect_true box/hand_peak {[dict get $box peak] == 0}

# garbled sweeps
expect_error box/no_27 {*no point at 27 C*} {gmid::size::box [lrange $sweep 0 10] 10.0}
expect_error box/one_point {*holds 1 points*} {gmid::size::box [lrange $sweep 0 0] 10.0}
set falling [lmap record $sweep {dict set record ptat [expr {1.0 - [dict get $record ptat]}]}]
expect_error box/falling_ptat {*does not rise with temperature*} {gmid::size::least_box $falling}

# R2/R1 choice among drawable candidates

# The ratio above the least box at which the box exceeds the least by
# excess ppm/C, by bisection on the parabola's box
proc ratio_past {sweep excess} {
    set best [gmid::size::least_box $sweep]
    set low [dict get $best ratio]
    set high [expr {$low + 0.5}]
    for {set n 0} {$n < 60} {incr n} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [gmid::size::box $sweep $middle] box] - [dict get $best box] > $excess} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc candidate {name ratio area} {
    return [dict create name $name ratio $ratio area $area]
}

set sweep [parabola 0]
set least [dict get [gmid::size::least_box $sweep] ratio]

# whole units within the bound are kept, though another choice is smaller
set choice [gmid::size::ratio_choice $sweep [list [candidate whole [ratio_past $sweep 0.5] 100] [candidate part $least 90]] 1.0]
expect_true ratio/whole_kept {[dict get $choice chosen name] eq "whole" && ![dict get $choice unmet]} [dict get $choice chosen]
expect_near ratio/whole_excess [dict get [lindex [dict get $choice candidates] 0] excess] 0.5 1e-6

# whole units past the bound give way to the least area within it, in both orders
set within_large [candidate large [ratio_past $sweep 0.2] 120]
set within_small [candidate small $least 110]
set outside [candidate outside [ratio_past $sweep 0.5] 50]
foreach {order rest} [list first [list $within_large $within_small $outside] second [list $outside $within_small $within_large]] {
    set choice [gmid::size::ratio_choice $sweep [list [candidate whole [ratio_past $sweep 3.0] 100] {*}$rest] 0.4]
    expect_true ratio/least_area_$order {[dict get $choice chosen name] eq "small"} [dict get $choice chosen]
}

# just past and just inside the bound of 1 ppm/C
foreach {case excess name} {just_past 1.01 part just_inside 0.99 whole} {
    set choice [gmid::size::ratio_choice $sweep [list [candidate whole [ratio_past $sweep $excess] 100] [candidate part $least 110]] 1.0]
    expect_true ratio/$case {[dict get $choice chosen name] eq $name} [dict get $choice chosen]
}

# with none within the bound the least box is taken and marked unmet, in both orders
set near [candidate near [ratio_past $sweep 2.0] 200]
set far [candidate far [ratio_past $sweep 4.0] 100]
foreach {order list} [list first [list $far $near] second [list $near $far]] {
    set choice [gmid::size::ratio_choice $sweep $list 1.0]
    expect_true ratio/none_within_$order {[dict get $choice chosen name] eq "near" && [dict get $choice unmet]} [dict get $choice chosen]
}

# garbled candidates
expect_error ratio/none {*no drawable R2/R1*} {gmid::size::ratio_choice $sweep {} 1.0}
expect_error ratio/no_area {*candidate has no 'area'*} {gmid::size::ratio_choice $sweep [list [dict create name whole ratio $least]] 1.0}

# worst noise

set quiet [dict create corner tt temp 27 vref 50e-6 vcore 90e-6]
set loud [dict create corner sf temp -40 vref 60e-6 vcore 80e-6]
foreach {order figures} [list first [list $loud $quiet] second [list $quiet $loud]] {
    expect_true worst/$order {[dict get [gmid::size::worst_noise $figures] corner] eq "sf"}
}
expect_error worst/none {*no corner gives a noise figure*} {gmid::size::worst_noise {}}

# A flat density S0 at VCORE through the pole p integrates to S0 p
# (atan(fh / p) - atan(fl / p)), and RF adds 4 kT RF over the same band
set count [llength [gmid::size::frequencies]]
set kt [expr {1.380649e-23 * 300.15}]
proc flat_point {corner temp density} {
    global count kt
    return [dict create corner $corner temp $temp kt $kt samples [lrepeat $count $density] terms {}]
}
set rf 100e6
set cf 30e-12
set pole [gmid::size::pole $rf $cf]
set band [expr {$pole * (atan(1e5 / $pole) - atan(10 / $pole))}]
set figure [gmid::size::noise_at [flat_point tt 27 1e-12] $rf $cf]
expect_near filter/flat_vref [dict get $figure vref] [expr {sqrt((1e-12 + 4 * $kt * $rf) * $band)}] [expr {0.005 * [dict get $figure vref]}]
expect_near filter/flat_vcore [dict get $figure vcore] [expr {sqrt(1e-12 * (1e5 - 10))}] [expr {0.001 * [dict get $figure vcore]}]

# the filter choice on two flat points, in both orders
proc filter_state {points} {
    return [dict create points $points resistors {model {sheet 2000} values {R2 {value 173385}}} roles {design {filter {
        noise_target 20e-6 capacitors {10e-12 40e-12 5e-12} settling_tail 1 rf_width 0.35 rf_pitch 0.83 mim_density 2e-15
    }}}]
}
set low [flat_point tt 27 1e-13]
set high [flat_point sf -40 4e-13]
foreach {order points} [list first [dict create a $high b $low] second [dict create b $low a $high]] {
    set state [filter_state $points]
    set chosen [gmid::size::filter $state]
    set worst [dict get $chosen worst]
    expect_true filter/meets_$order {[dict get $worst vref] <= 20e-6} "[dict get $worst vref] V"
    expect_true filter/worst_point_$order {[dict get $worst corner] eq "sf"}
    # 0.1 MOhm less misses the target, so RF is the smallest that meets it
    set less [gmid::size::worst_at $points [expr {[dict get $chosen rf] - 1e5}] [dict get $chosen cf]]
    expect_true filter/smallest_rf_$order {[dict get $less vref] > 20e-6} "[dict get $less vref] V"
    set least [tcl::mathfunc::min {*}[lmap candidate [dict get $chosen candidates] {dict get $candidate area}]]
    expect_true filter/least_area_$order {[dict get $chosen area] == $least}
    # area of RF as 0.35 um bodies across a 0.83 um pitch, and of CF at 2 fF/um2,
# 500 um2 a pF
    set squares [expr {[dict get $chosen rf] / 2000}]
    expect_near filter/rf_area_$order [dict get $chosen rf_area] [expr {$squares * 0.35 * 0.83}] 1e-6
    expect_near filter/cf_area_$order [dict get $chosen cf_area] [expr {round([dict get $chosen cf] * 1e12) * 500.0}] 1e-6
}
# the settling tail: ln(100) R2 CF of 20 pF, just met and just missed
set points [dict create a $high b $low]
set tail [expr {log(100) * 173385 * 20e-12}]
foreach {case factor most} {met 1.001 20e-12 missed 0.999 15e-12} {
    set state [filter_state $points]
    dict set state roles design filter settling_tail [expr {$tail * $factor}]
    set largest [tcl::mathfunc::max {*}[lmap candidate [dict get [gmid::size::filter $state] candidates] {dict get $candidate cf}]]
    expect_near filter/settling_$case $largest $most 1e-15
}
set state [filter_state $points]
dict set state roles design filter settling_tail [expr {$tail * 0.1}]
expect_error filter/settling_unreachable {*allows a CF of at most 2e-12 F, below the first of 1e-11 F*} {gmid::size::filter $state}
dict set state roles design filter settling_tail 0
expect_error filter/settling_garbled {*must both be above zero*} {gmid::size::filter $state}

set state [filter_state [dict create a $high]]
dict set state roles design filter noise_target 1e-9
expect_error filter/unreachable {*no CF from 1e-11 to 4e-11 F*} {gmid::size::filter $state}
dict set state roles design filter capacitors {40e-12 10e-12 5e-12}
expect_error filter/garbled_capacitors {*are not a first, last and step*} {gmid::size::filter $state}

# fingers: an even count near the bench width, each on the 5 nm grid

foreach {w want} {127.7 {12 10.640} 90 {10 9.000} 9 {2 4.500} 220.4 {22 10.020}} {
    lassign [gmid::size::fingers $w 10] count finger
    expect_true fingers/$w {$count == [lindex $want 0] && abs($finger - [lindex $want 1]) < 1e-9} "$count x $finger"
}

# drawn degeneration: whole units must keep I RS within the tolerance

proc drawn_state {value} {
    return [dict create roles {design {degeneration_tolerance 0.1}} \
        sized {M1 {id 3e-6 degeneration 0.054}} \
        resistors [dict create unit 4500.0 values [dict create RS1 [dict create value $value units 4 device M1]]]]
}
foreach {name factor ok} {just_past_high 1.101 0 just_inside_high 1.099 1 just_past_low 0.899 0 just_inside_low 0.901 1} {
    set value [expr {$factor * 0.054 / 3e-6}]
    set code [catch {gmid::size::realise [drawn_state $value]} result]
    expect_true degeneration/$name {($code == 0) == $ok} $result
    if {$ok && $code == 0} {
        expect_near degeneration/${name}_drop [dict get $result sized M1 drawn_degeneration] [expr {$factor * 0.054}] 1e-9
        expect_near degeneration/${name}_resistance [dict get $result sized M1 resistance] $value 1e-6
    }
}
expect_error degeneration/message {*RS1 of 4 units of 4500 Ohm gives M1 0.0595 V*10.1 %*} {gmid::size::realise [drawn_state [expr {1.101 * 0.054 / 3e-6}]]}

harness::finish
