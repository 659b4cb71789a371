# Sizing of the bandgap's devices from the gm/ID tables:
#   tclsh gmid/size.tcl ROLES TABLES SIZES REPORT

set here [file dirname [file normalize [info script]]]
foreach part {kit table run roles dc noise mismatch pnp core} {
    source [file join $here $part.tcl]
}

namespace eval gmid::size {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # a gm target is met with this margin for parasitics
    variable margin 1.2
    variable band {10.0 100e3}
    variable decades {10 100 1k 10k 100k}
}

proc gmid::size::vt {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# core quantities

# Branch current, R1 and the ratio R2/R1 that gives VREF equal ends at -40
# and 125 C, all from the core table. In the core bench I R1 is delta-VBE,
# and VREF - I R2 is VBE of Q3.
proc gmid::size::core {roles tables} {
    set vdd [dict get $roles design vdd]
    set ratio [dict get $roles core ratio]
    set nominal [gmid::core::at $tables tt 27 $vdd]
    foreach temp {-40 125} {
        set row [gmid::core::at $tables tt $temp $vdd]
        set vbe($temp) [expr {[dict get $row vref] - [dict get $row current] * [dict get $row r2]}]
        set dvbe($temp) [expr {[dict get $row current] * [dict get $row r1]}]
    }
    if {$dvbe(125) <= $dvbe(-40)} {
        error "gmid: delta-VBE of the core table does not rise with temperature"
    }
    set r1 [dict get $nominal r1]
    set gain [expr {($vbe(-40) - $vbe(125)) / ($dvbe(125) - $dvbe(-40))}]
    set i [dict get $nominal current]
    set vt [gmid::size::vt 27]
    set vbe3 [expr {[dict get $nominal vref] - $i * [dict get $nominal r2]}]
    return [dict create i $i r1 $r1 r2 [expr {$gain * $r1}] ratio_r $gain \
        vt $vt ln_ratio [expr {log($ratio)}] \
        vref [expr {$vbe3 + $gain * $i * $r1}] r2_bench [dict get $nominal r2]]
}

# The scale of every bias current and of every resistor drop at a corner,
# against tt and 27 C
proc gmid::size::scales {roles tables core corner temp vdd} {
    set row [gmid::core::at $tables $corner $temp $vdd]
    set current [expr {[dict get $row current] / [dict get $core i]}]
    set resistance [expr {[dict get $row r1] / [dict get $core r1]}]
    set vbe3 [expr {[dict get $row vref] - [dict get $row current] * [dict get $row r2]}]
    set vref [expr {$vbe3 + [dict get $core ratio_r] * [dict get $row current] * [dict get $row r1]}]
    return [dict create current $current drop [expr {$current * $resistance}] \
        va [dict get $row va] vref $vref r1 [dict get $row r1] i [dict get $row current]]
}

# expressions of the role table

proc gmid::size::evaluate {what text core sized} {
    set expression [regsub -all {\m(vt|i|r1|r2|ln_ratio)\M} $text {$\1}]
    set expression [regsub -all {id\((\w+)\)} $expression {[gmid::size::sized_current {\1}]}]
    set ::gmid::size::sized $sized
    if {[catch {
        set value [apply [list {vt i r1 r2 ln_ratio} [list expr $expression]] \
            [dict get $core vt] [dict get $core i] [dict get $core r1] [dict get $core r2] [dict get $core ln_ratio]]
    } message]} {
        error "gmid: $what '$text' cannot be evaluated: $message"
    }
    if {![string is double -strict $value]} {
        error "gmid: $what '$text' is not a number"
    }
    return $value
}

proc gmid::size::sized_current {name} {
    variable sized
    if {![dict exists $sized $name]} {
        error "id($name) names no device sized before this one"
    }
    return [dict get $sized $name id]
}

# noise spectra

# Integral of a spectrum given at the decades from 10 Hz to 100 kHz, read
# between them as straight lines on log-log axes, through a first-order low
# pass at pole (0 for none)
proc gmid::size::integrate {spectrum pole} {
    variable band
    lassign $band low high
    set steps 400
    set total 0.0
    set previous {}
    for {set n 0} {$n <= $steps} {incr n} {
        set f [expr {$low * pow($high / $low, double($n) / $steps)}]
        set s [gmid::size::density $spectrum $f]
        if {$pole > 0} {
            set s [expr {$s / (1.0 + ($f / $pole) ** 2)}]
        }
        if {$previous ne {}} {
            lassign $previous f0 s0
            set total [expr {$total + 0.5 * ($s + $s0) * ($f - $f0)}]
        }
        set previous [list $f $s]
    }
    return $total
}

proc gmid::size::density {spectrum f} {
    set frequencies {10.0 100.0 1e3 1e4 1e5}
    set index [expr {min(3, max(0, int(floor(log10($f) + 1e-12)) - 1))}]
    set f0 [lindex $frequencies $index]
    set s0 [lindex $spectrum $index]
    set s1 [lindex $spectrum [expr {$index + 1}]]
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {$s0 + ($s1 - $s0) * log10($f / $f0)}]
    }
    return [expr {$s0 * pow($s1 / $s0, log10($f / $f0))}]
}

# one device at one gate length

# The device's width, area, and its sigma and rms noise at VCORE and VREF.
# gate is a {l stack unit} row of gmid::roles::gates.
proc gmid::size::device {state name gate} {
    variable margin
    set roles [dict get $state roles]
    set tables [dict get $state tables]
    set core [dict get $state core]
    set role [dict get $roles roles $name]
    lassign $gate l stack unit
    set bench [dict get $role bench]
    set table [gmid::size::dc_table $state $bench tt 27]
    set gmid [dict get $role gmid]

    if {[dict exists $role gm]} {
        set gm_target [dict get $role gm]
        set id [expr {$margin * $gm_target / $gmid}]
    } else {
        set id [gmid::size::evaluate "current of $name" [dict get $role current] $core [dict get $state sized]]
    }
    set point [gmid::table::at $table $l $gmid]
    set w [expr {$id / [dict get $point id] * [dict get $table w_tb]}]
    set area [expr {$w * $l}]
    # The layout draws W as fingers near the bench width, because the kit's
    # models carry a width effect: a pfet_01v8 at L = 12 um carries 7.5 %
    # less current per um at W = 128 um than at 10 um
    set fingers [expr {max(1, int(round($w / [dict get $table w_tb])))}]
    set vd [dict get $role degeneration]
    set loop [expr {$gmid * $vd}]

    # volts at the gate to the quantity the gain acts on
    switch -- [dict get $role mode] {
        current {
            set factor [expr {$gmid / (1.0 + $loop)}]
            set resistor_factor [expr {$loop / (1.0 + $loop)}]
        }
        input {
            set factor 1.0
            set resistor_factor 0.0
        }
        load {
            set pair [dict get $role pair]
            set pair_gm [expr {[dict get $state sized $pair gmid] * [dict get $state sized $pair id]}]
            set factor [expr {$gmid * $id / (1.0 + $loop) / $pair_gm}]
            set resistor_factor [expr {$loop / (1.0 + $loop) * $id / $pair_gm}]
        }
        default {
            error "gmid: $name has mode '[dict get $role mode]'; a mode is current, input or load"
        }
    }
    set gain [gmid::size::evaluate "gain of $name" [dict get $role gain] $core [dict get $state sized]]
    set sensitivity [expr {abs($gain * $factor)}]

    set kind [dict get $role kind]
    set avt [gmid::mismatch::avt $tables $kind]
    set offset [expr {$sensitivity * $avt * 1e-3 / sqrt($area)}]

    set noise [gmid::noise::at [gmid::size::noise_table $state $bench] $l $gmid]
    set spectrum {}
    foreach decade $gmid::size::decades {
        lappend spectrum [expr {[dict get $noise sv_$decade] / $area * $sensitivity ** 2}]
    }
    set pole [dict get $state pole]
    set vn_core [expr {sqrt([gmid::size::integrate $spectrum 0])}]
    set vn_ref [expr {sqrt([gmid::size::integrate $spectrum $pole])}]

    set result [dict create kind $kind bench $bench l $l stack $stack unit $unit \
        w $w fingers $fingers finger_w [expr {$w / $fingers}] area $area id $id gmid $gmid gm [expr {$gmid * $id}] \
        vgs [dict get $point vgs] vth [dict get $point vth] \
        degeneration $vd sensitivity $sensitivity resistor_factor $resistor_factor \
        gain $gain avt $avt offset $offset vn_core $vn_core vn_ref $vn_ref spectrum $spectrum]
    if {$vd > 0} {
        dict set result resistance [expr {$vd / $id}]
    }
    return $result
}

proc gmid::size::dc_table {state bench corner temp} {
    set path [gmid::roles::dc_path [dict get $state tables] $bench $corner $temp]
    if {![dict exists $::gmid::size::cache $path]} {
        dict set ::gmid::size::cache $path [gmid::table::read_device $path]
    }
    return [dict get $::gmid::size::cache $path]
}

proc gmid::size::noise_table {state bench} {
    set path [gmid::noise::path [dict get $state tables] $bench 27]
    if {![dict exists $::gmid::size::cache $path]} {
        dict set ::gmid::size::cache $path [gmid::noise::table [dict get $state tables] $bench 27]
    }
    return [dict get $::gmid::size::cache $path]
}

set gmid::size::cache {}

# groups

# The shortest gate of the group's bench lengths at which every member meets
# its mismatch and noise budgets. Lengths whose gm/ID lies outside the table
# are passed over and recorded. With no length meeting the budgets, the
# longest that sized is taken and the group is marked unmet.
proc gmid::size::group {state members} {
    set roles [dict get $state roles]
    set first [lindex $members 0]
    set bench [dict get $roles roles $first bench]
    set passed {}
    set chosen {}
    set last {}
    foreach gate [gmid::roles::gates $roles $bench] {
        set sizes {}
        set state_here $state
        set failed 0
        foreach name $members {
            if {[catch {gmid::size::device $state_here $name $gate} size]} {
                lappend passed [list [lindex $gate 0] $size]
                set failed 1
                break
            }
            dict set sizes $name $size
            dict set state_here sized $name $size
        }
        if {$failed} {
            continue
        }
        set last $sizes
        set met 1
        foreach name $members {
            set role [dict get $roles roles $name]
            foreach {budget figure} {mismatch offset noise vn_ref} {
                set limit [dict get $role $budget]
                if {$limit ne "none" && [dict get $sizes $name $figure] > $limit} {
                    set met 0
                }
            }
        }
        if {$met} {
            set chosen $sizes
            break
        }
    }
    if {$chosen eq {}} {
        if {$last eq {}} {
            error "gmid: no bench length sizes the group of [join $members {, }]: [join [lsort -unique [lmap item $passed {lindex $item 1}]] {; }]"
        }
        dict for {name size} $last {
            dict set last $name unmet 1
        }
        set chosen $last
    }
    dict for {name size} $chosen {
        dict set chosen $name passed $passed
    }
    return $chosen
}

# headroom rules

# The bias of a sized device at a corner: its scaled current through the
# corner's table at its length and width
proc gmid::size::bias {state name corner temp vdd} {
    set size [dict get $state sized $name]
    set scales [dict get $state scales $corner,$temp,$vdd]
    set table [gmid::size::dc_table $state [dict get $size bench] $corner $temp]
    set id [expr {[dict get $size id] * [dict get $scales current]}]
    set point [gmid::table::at_current $table [dict get $size l] [expr {$id * [dict get $table w_tb] / [dict get $size w]}]]
    set gmid [dict get $point gmid]
    set vdsat [expr {max(2.0 / $gmid, 4.0 * [gmid::size::vt $temp])}]
    set drop [expr {[dict get $size degeneration] * [dict get $scales drop]}]
    set cgg [expr {[dict get $point cgg] * [dict get $size w] / [dict get $table w_tb]}]
    return [dict create vgs [dict get $point vgs] gmid $gmid vdsat $vdsat drop $drop id $id cgg $cgg]
}

# Each rule returns its margin in V, which must not be negative, and a line
# that gives its terms
proc gmid::size::rule {state name rule others corner temp vdd} {
    set scales [dict get $state scales $corner,$temp,$vdd]
    set self [gmid::size::bias $state $name $corner $temp $vdd]
    switch -- $rule {
        tail {
            set pair [gmid::size::bias $state [dict get $others pair] $corner $temp $vdd]
            set source [expr {[dict get $scales va] + [dict get $pair vgs]}]
            set top [expr {$vdd - [dict get $self drop] - [dict get $self vdsat]}]
            return [list [expr {$top - $source}] [format "pair source %.3f V against VDD - I RS - VDSsat = %.3f V" $source $top]]
        }
        pair {
            set load [gmid::size::bias $state [dict get $others load] $corner $temp $vdd]
            set source [expr {[dict get $scales va] + [dict get $self vgs]}]
            set output [expr {[dict get $load vgs] + [dict get $load drop]}]
            return [list [expr {$source - $output - 0.15}] [format "pair source %.3f V, first-stage output %.3f V, source-drain %.3f V against 0.15 V" $source $output [expr {$source - $output}]]]
        }
        m3 {
            set room [expr {$vdd - [dict get $self drop] - [dict get $scales vref]}]
            return [list [expr {$room - [dict get $self vdsat]}] [format "VDD - I RS - VREF = %.3f V against VDSsat %.3f V" $room [dict get $self vdsat]]]
        }
        second {
            set master [gmid::size::bias $state [dict get $others master] $corner $temp $vdd]
            set gate [expr {$vdd - [dict get $master vgs] - [dict get $master drop]}]
            set floor [expr {[dict get $self drop] + [dict get $self vdsat]}]
            return [list [expr {$gate - $floor}] [format "G at %.3f V against its source drop and VDSsat, %.3f V" $gate $floor]]
        }
        default {
            error "gmid: $name has headroom rule '$rule'; the rules are tail, pair, m3 and second"
        }
    }
}

# the flow

proc gmid::size::run {roles_path tables} {
    set ::gmid::size::cache {}
    set roles [gmid::roles::load $roles_path]
    gmid::roles::section $roles design {units vdd filter crossover_max phase_margin start_up_current resistor_widths ratio_budget}
    gmid::roles::section $roles budgets {mismatch noise current}
    set core [gmid::size::core $roles $tables]
    set filter [dict get $roles design filter]
    set pole [expr {1.0 / (2 * acos(-1) * [dict get $filter rf] * [dict get $filter cf])}]
    set vdd [dict get $roles design vdd]

    set state [dict create roles $roles tables $tables core $core pole $pole sized {} scales {}]
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            foreach supply [list $vdd 1.62] {
                dict set state scales $corner,$temp,$supply [gmid::size::scales $roles $tables $core $corner $temp $supply]
            }
        }
    }

    # groups in the order of their first device
    set groups {}
    dict for {name role} [dict get $roles roles] {
        foreach key {kind bench group gmid degeneration mode gain mismatch noise} {
            if {![dict exists $role $key]} {
                error "gmid: device $name of the role table has no '$key'"
            }
        }
        gmid::kind [dict get $role kind]
        if {![dict exists $roles benches [dict get $role bench]]} {
            error "gmid: device $name names bench '[dict get $role bench]', which the role table does not have"
        }
        if {[dict get $roles benches [dict get $role bench] kind] ne [dict get $role kind]} {
            error "gmid: device $name is a [dict get $role kind] on a bench of [dict get $roles benches [dict get $role bench] kind]"
        }
        # the bench's source sits I RS from the bulk, as the device's does
        set vsb [dict get $roles benches [dict get $role bench] vsb]
        if {abs($vsb - [dict get $role degeneration]) > 1e-9} {
            error "gmid: device $name has [dict get $role degeneration] V of degeneration, but its bench [dict get $role bench] has a VSB of $vsb V"
        }
        dict lappend groups [dict get $role group] $name
    }
    dict for {group members} $groups {
        dict for {name size} [gmid::size::group $state $members] {
            dict set state sized $name $size
        }
    }

    # headroom at every corner and temperature
    dict for {name role} [dict get $roles roles] {
        if {![dict exists $role headroom]} {
            continue
        }
        lassign [dict get $role headroom] rule others
        set worst {}
        foreach corner [dict keys $gmid::corners] {
            foreach temp $gmid::temperatures {
                lassign [gmid::size::rule $state $name $rule $others $corner $temp $vdd] margin text
                if {$margin < 0} {
                    error "gmid: $name is refused: it breaks the $rule headroom rule at $corner, $temp C, $vdd V by [format %.3f [expr {-$margin}]] V ($text)"
                }
                if {$worst eq {} || $margin < [lindex $worst 0]} {
                    set worst [list $margin $corner $temp $text]
                }
            }
        }
        dict set state sized $name headroom [list $rule {*}$worst]
        if {$rule eq "m3"} {
            set crossing {}
            foreach corner [dict keys $gmid::corners] {
                foreach temp $gmid::temperatures {
                    lassign [gmid::size::rule $state $name $rule $others $corner $temp 1.62] margin text
                    if {$crossing eq {} || $margin < [lindex $crossing 0]} {
                        set crossing [list $margin $corner $temp $text]
                    }
                }
            }
            dict set state sized $name crossing $crossing
        }
    }

    dict set state resistors [gmid::size::resistors $state]
    dict set state loop [gmid::size::loop $state]
    dict set state totals [gmid::size::totals $state]
    return $state
}

# resistors

# Relative sigma of a res_xhigh_po body of value R and width w, from the
# kit's mismatch coefficient and sheet resistance. The heads are left out,
# because at these lengths they are under 1 % of the value.
proc gmid::size::resistor_sigma {state value width} {
    set parameters [dict get $state resistor_model]
    set squares [expr {$value / [dict get $parameters sheet]}]
    set area [expr {$squares * $width * $width}]
    return [list [expr {[dict get $parameters mismatch] / sqrt($area)}] $area]
}

proc gmid::size::resistor_model {kit} {
    set folder [gmid::models $kit]
    set model {}
    foreach {file key name} [list \
            [file join $folder models_global.spice] mismatch sw_mm_sky130_fd_pr__res_xhigh_po \
            [file join $folder parameters_res_nom.spice] sheet sw_sky130_fd_pr__res_xhigh_po_rs] {
        set channel [open $file]
        set text [read $channel]
        close $channel
        # the number alone: the sheet value is written {2000.0+corner_factor*0.0}
        set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "\\m$name\\s*=\\s*\\x7b?($number)" $text -> value]} {
            error "gmid: no $name in $file"
        }
        dict set model $key $value
    }
    return $model
}

# The narrowest width of the resistor array whose R2/R1 term at VREF meets
# its budget, or the widest with the term marked unmet. The degeneration
# resistors are drawn at the same width in the same array.
proc gmid::size::resistors {state} {
    set roles [dict get $state roles]
    set core [dict get $state core]
    set design [dict get $roles design]
    dict set state resistor_model [gmid::size::resistor_model [dict get $roles kit]]
    set slope [expr {[dict get $core vref] - [gmid::size::vbe3 $state]}]
    set chosen {}
    foreach width [dict get $design resistor_widths] {
        set s1 [lindex [gmid::size::resistor_sigma $state [dict get $core r1] $width] 0]
        set s2 [lindex [gmid::size::resistor_sigma $state [dict get $core r2] $width] 0]
        set ratio [expr {sqrt($s1 ** 2 + $s2 ** 2)}]
        set chosen [list $width $ratio [expr {$slope * $ratio}]]
        if {[lindex $chosen 2] <= [dict get $design ratio_budget]} {
            break
        }
    }
    lassign $chosen width ratio offset
    set result [dict create width $width ratio_sigma $ratio ratio_offset $offset \
        unmet [expr {$offset > [dict get $design ratio_budget]}] model [dict get $state resistor_model]]
    foreach {name value} [list R1 [dict get $core r1] R2 [dict get $core r2] \
            RF [dict get $design filter rf]] {
        set w [expr {$name eq "RF" ? 0.35 : $width}]
        lassign [gmid::size::resistor_sigma $state $value $w] sigma area
        dict set result values $name [dict create value $value width $w area $area sigma $sigma]
    }
    dict for {name size} [dict get $state sized] {
        if {[dict exists $size resistance]} {
            lassign [gmid::size::resistor_sigma $state [dict get $size resistance] $width] sigma area
            dict set result values RS[string range $name 1 end] [dict create value [dict get $size resistance] width $width area $area sigma $sigma \
                offset [expr {abs([dict get $size gain]) * [dict get $size resistor_factor] * $sigma}]]
        }
    }
    return $result
}

proc gmid::size::vbe3 {state} {
    set core [dict get $state core]
    return [expr {[dict get $core vref] - [dict get $core ratio_r] * [dict get $core i] * [dict get $core r1]}]
}

# loop

# The two poles after CC's: node G, where M8's degenerated gm drives the
# gates of the PMOS array, and the diode of the first-stage load, where M10's
# degenerated gm drives the gates of M10 and M11. Gate capacitances are the
# tables' cgg at each device's bias.
proc gmid::size::poles {state corner temp vdd} {
    set roles [dict get $state roles]
    set two_pi [expr {2 * acos(-1)}]
    set group [dict get $roles roles M8 group]
    set gate 0.0
    dict for {name role} [dict get $roles roles] {
        if {[dict get $role group] eq $group} {
            set gate [expr {$gate + [dict get [gmid::size::bias $state $name $corner $temp $vdd] cgg]}]
        }
    }
    set master [gmid::size::bias $state M8 $corner $temp $vdd]
    set load [gmid::size::bias $state M10 $corner $temp $vdd]
    set other [gmid::size::bias $state M11 $corner $temp $vdd]
    set gm8 [gmid::size::degenerated $master]
    set gm10 [gmid::size::degenerated $load]
    return [dict create g [expr {$gm8 / ($two_pi * $gate)}] load [expr {$gm10 / ($two_pi * ([dict get $load cgg] + [dict get $other cgg]))}] \
        gate_capacitance $gate load_capacitance [expr {[dict get $load cgg] + [dict get $other cgg]}]]
}

proc gmid::size::degenerated {bias} {
    set gm [expr {[dict get $bias gmid] * [dict get $bias id]}]
    return [expr {$gm / (1.0 + [dict get $bias gmid] * [dict get $bias drop])}]
}

# Phase margin of a loop whose dominant pole gives 90 degrees, at crossover f
proc gmid::size::phase_margin {f poles} {
    set margin 90.0
    foreach pole $poles {
        set margin [expr {$margin - atan($f / $pole) * 180.0 / acos(-1)}]
    }
    return $margin
}

# The highest crossover up to crossover_max with the role table's phase
# margin, found by bisection, since the margin falls as the crossover rises
proc gmid::size::crossover {limit target poles} {
    if {[gmid::size::phase_margin $limit $poles] >= $target} {
        return $limit
    }
    set low 0.0
    set high $limit
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[gmid::size::phase_margin $middle $poles] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# The CC that every row of corner, temperature, loop transconductance and
# poles needs, and the row that sets it: the largest of gm_loop / (2 pi f),
# with f the row's crossover from gmid::size::crossover
proc gmid::size::capacitor {rows limit target} {
    set cc 0.0
    set setting {}
    foreach row $rows {
        lassign $row corner temp gm_loop poles
        set f [gmid::size::crossover $limit $target $poles]
        if {$f <= 0} {
            error "gmid: no crossover gives $target degrees of phase margin at $corner, $temp C"
        }
        set need [expr {$gm_loop / (2 * acos(-1) * $f)}]
        if {$need > $cc} {
            set cc $need
            set setting [list $corner $temp]
        }
    }
    if {$setting eq {}} {
        error "gmid: no corner gives the loop a transconductance to size CC from"
    }
    return [list $cc $setting]
}

# CC to ground sets the crossover gm5 A2 k / (2 pi CC). At each corner and
# temperature the crossover may rise to crossover_max or to where the phase
# margin falls to its target, whichever is lower, and CC is the largest that
# any corner needs.
proc gmid::size::loop {state} {
    set roles [dict get $state roles]
    set design [dict get $roles design]
    set vdd [dict get $design vdd]
    set limit [dict get $design crossover_max]
    set target [dict get $design phase_margin]
    set two_pi [expr {2 * acos(-1)}]
    set rows {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            set scales [dict get $state scales $corner,$temp,$vdd]
            set pair [gmid::size::bias $state M5 $corner $temp $vdd]
            set mirror [gmid::size::bias $state M1 $corner $temp $vdd]
            set second [gmid::size::bias $state M7 $corner $temp $vdd]
            set master [gmid::size::bias $state M8 $corner $temp $vdd]
            set gm5 [expr {[dict get $pair gmid] * [dict get $pair id]}]
            set k [expr {[gmid::size::degenerated $mirror] * [dict get $scales r1]}]
            set a2 [expr {[gmid::size::degenerated $second] / [gmid::size::degenerated $master]}]
            set gm_loop [expr {$gm5 * $a2 * $k}]
            set poles [gmid::size::poles $state $corner $temp $vdd]
            lappend rows [list $corner $temp $gm_loop $gm5 $a2 $k $poles]
        }
    }
    lassign [gmid::size::capacitor [lmap row $rows {
        lassign $row corner temp gm_loop gm5 a2 k poles
        list $corner $temp $gm_loop [list [dict get $poles g] [dict get $poles load]]
    }] $limit $target] cc setting
    set worst {}
    set nominal {}
    foreach row $rows {
        lassign $row corner temp gm_loop gm5 a2 k poles
        set f [expr {$gm_loop / ($two_pi * $cc)}]
        set margin [gmid::size::phase_margin $f [list [dict get $poles g] [dict get $poles load]]]
        set entry [dict create corner $corner temp $temp crossover $f phase_margin $margin \
            gm5 $gm5 a2 $a2 k $k pole_g [dict get $poles g] pole_load [dict get $poles load] \
            gate_capacitance [dict get $poles gate_capacitance] load_capacitance [dict get $poles load_capacitance]]
        if {$worst eq {} || $margin < [dict get $worst phase_margin]} {
            set worst $entry
        }
        if {$corner eq "tt" && $temp == 27} {
            set nominal $entry
        }
    }
    return [dict create cc $cc set_at $setting nominal $nominal worst $worst]
}

# totals

proc gmid::size::totals {state} {
    variable boltzmann
    set roles [dict get $state roles]
    set core [dict get $state core]
    set design [dict get $roles design]
    set pole [dict get $state pole]
    set tables [dict get $state tables]
    set input_gain [expr {([dict get $core r2] + [dict get $core vt] / [dict get $core i]) / [dict get $core r1]}]

    # mismatch
    set terms {}
    dict for {name size} [dict get $state sized] {
        lappend terms $name [dict get $size offset]
    }
    set resistors [dict get $state resistors]
    lappend terms R2/R1 [dict get $resistors ratio_offset]
    dict for {name value} [dict get $resistors values] {
        if {[dict exists $value offset]} {
            lappend terms $name [dict get $value offset]
        }
    }
    set sum 0.0
    foreach {name value} $terms {
        set sum [expr {$sum + $value ** 2}]
    }
    set mismatch [dict create terms $terms total [expr {sqrt($sum)}] limit [dict get $roles budgets mismatch]]

    # noise at VREF, 27 C
    set pnp_table [gmid::pnp::table $tables tt 27]
    set units [dict get $design units]
    set pnp [gmid::pnp::at $pnp_table $units [dict get $core i]]
    set pnp_double [gmid::pnp::at $pnp_table [expr {$units * 2}] [dict get $core i]]
    set af [expr {1.0 - log([dict get $pnp_double sv_10] / [dict get $pnp sv_10]) / log(2.0)}]
    set single [expr {1.0 / (1.0 + pow([dict get $roles core ratio], 1.0 - $af))}]
    set spectrum {}
    set q3 {}
    foreach decade $gmid::size::decades {
        lappend spectrum [expr {[dict get $pnp sv_$decade] * $input_gain ** 2}]
        lappend q3 [expr {[dict get $pnp sv_$decade] * $single}]
    }
    set kt [expr {$boltzmann * 300.15}]
    set noise [dict create]
    dict set noise PNP [list [expr {sqrt([gmid::size::integrate $spectrum 0])}] [expr {sqrt([gmid::size::integrate $spectrum $pole])}]]
    dict set noise Q3 [list [expr {sqrt([gmid::size::integrate $q3 0])}] [expr {sqrt([gmid::size::integrate $q3 $pole])}]]
    dict for {name size} [dict get $state sized] {
        dict set noise $name [list [dict get $size vn_core] [dict get $size vn_ref]]
    }

    # thermal noise of the core's resistors, white at VCORE
    set white [expr {4 * $kt * [dict get $core r2] + 4 * $kt * [dict get $core r1] * $input_gain ** 2}]
    dict for {name size} [dict get $state sized] {
        if {[dict exists $size resistance]} {
            set factor [expr {[dict get $size sensitivity] / 1.0}]
            set white [expr {$white + 4 * $kt * [dict get $size resistance] * $factor ** 2}]
        }
    }
    set flat [lrepeat 5 $white]
    dict set noise resistors [list [expr {sqrt([gmid::size::integrate $flat 0])}] [expr {sqrt([gmid::size::integrate $flat $pole])}]]
    set rf [dict get $design filter rf]
    set filter [lrepeat 5 [expr {4 * $kt * $rf}]]
    dict set noise RF [list 0.0 [expr {sqrt([gmid::size::integrate $filter $pole])}]]

    set core_sum 0.0
    set ref_sum 0.0
    dict for {name pair} $noise {
        lassign $pair at_core at_ref
        set core_sum [expr {$core_sum + $at_core ** 2}]
        set ref_sum [expr {$ref_sum + $at_ref ** 2}]
    }
    set kt_hot [expr {$boltzmann * 398.15}]
    set noise_result [dict create terms $noise vcore [expr {sqrt($core_sum)}] total [expr {sqrt($ref_sum)}] \
        limit [dict get $roles budgets noise] pole $pole af $af \
        rf_hot [expr {sqrt($kt_hot / [dict get $design filter cf])}]]

    # supply current, worst corner
    set worst {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            set scale [dict get $state scales $corner,$temp,[dict get $design vdd] current]
            set total [dict get $design start_up_current]
            dict for {name size} [dict get $state sized] {
                if {[dict exists $roles roles $name supply]} {
                    set total [expr {$total + [dict get $size id] * $scale}]
                }
            }
            if {$corner eq "tt" && $temp == 27} {
                set nominal $total
            }
            if {$worst eq {} || $total > [lindex $worst 0]} {
                set worst [list $total $corner $temp]
            }
        }
    }
    set current [dict create nominal $nominal worst $worst limit [dict get $roles budgets current]]
    return [dict create mismatch $mismatch noise $noise_result current $current]
}

if {[info script] eq $::argv0} {
    source [file join $here report.tcl]
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh gmid/size.tcl ROLES TABLES SIZES REPORT"
        exit 2
    }
    lassign $argv roles tables sizes report
    if {[catch {
        set state [gmid::size::run $roles $tables]
        gmid::report::sizes $state $roles $sizes
        gmid::report::document $state $roles $report
    } message]} {
        puts stderr $message
        exit 1
    }
}
