# Sizing of the bandgap's devices from the gm/ID tables:
#   tclsh gmid/size.tcl ROLES TABLES SIZES REPORT

set here [file dirname [file normalize [info script]]]
foreach part {kit table run roles dc noise mismatch pnp core sized_core spectrum tempco array loop filter totals} {
    source [file join $here $part.tcl]
}

namespace eval gmid::size {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # a gm target is met with this margin for parasitics
    variable margin 1.2
    # rounds of device sizing, R2/R1 and filter choice before both choices must repeat
    variable rounds 6
}

proc gmid::size::vt {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# core quantities

# Branch current, R1 and VBE of Q3 at tt and 27 C from the core table, and a
# first R2/R1: the ratio of least box of the ideal-loop core at tt, in whole
# units of R1's. The sized mirror then sets the ratio as drawn. In the core
# bench I R1 is delta-VBE, and VREF - I R2 is VBE of Q3.
proc gmid::size::core {roles tables} {
    set vdd [dict get $roles design vdd]
    set nominal [gmid::core::at $tables tt 27 $vdd]
    set best [gmid::size::least_box [gmid::core::sweep $tables tt]]
    set r1_units [dict get $roles design r1_units]
    if {![string is entier -strict $r1_units] || $r1_units < 1} {
        error "gmid: the role table's r1_units '$r1_units' is not a whole number of at least 1"
    }
    set r2_units [expr {max(1, round([dict get $best ratio] * $r1_units))}]
    set i [dict get $nominal current]
    set core [dict create i $i r1 [dict get $nominal r1] best $best \
        vbe3 [expr {[dict get $nominal vref] - $i * [dict get $nominal r2]}] \
        vt [gmid::size::vt 27] ln_ratio [expr {log([dict get $roles core ratio])}] r2_bench [dict get $nominal r2]]
    return [gmid::size::with_ratio $core [dict create r1_units $r1_units r2_units $r2_units short "" \
        ratio [expr {double($r2_units) / $r1_units}]]]
}

# The core quantities of the role table's expressions at a corner and
# temperature, with R2/R1 as drawn
proc gmid::size::core_at {state corner temp} {
    set core [dict get $state core]
    set row [gmid::core::at [dict get $state tables] $corner $temp [dict get $state roles design vdd]]
    set r1 [dict get $row r1]
    return [dict create vt [gmid::size::vt $temp] i [dict get $row current] r1 $r1 \
        r2 [expr {[dict get $core ratio_r] * $r1}] ln_ratio [dict get $core ln_ratio]]
}

# The scale of every bias current and of every resistor drop at a corner,
# against tt and 27 C
proc gmid::size::scales {roles tables core corner temp vdd} {
    set row [gmid::core::at $tables $corner $temp $vdd]
    set current [expr {[dict get $row current] / [dict get $core i]}]
    set resistance [expr {[dict get $row r1] / [dict get $core r1]}]
    set vbe3 [expr {[dict get $row vref] - [dict get $row current] * [dict get $row r2]}]
    set vref [expr {$vbe3 + [dict get $core ratio_r] * [dict get $row current] * [dict get $row r1]}]
    return [dict create current $current resistance $resistance drop [expr {$current * $resistance}] \
        va [dict get $row va] vref $vref r1 [dict get $row r1] i [dict get $row current]]
}

# The scales of every corner, temperature and supply for the core as it stands
proc gmid::size::scale_all {state} {
    set roles [dict get $state roles]
    set vdd [dict get $roles design vdd]
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            foreach supply [list $vdd 1.62] {
                dict set state scales $corner,$temp,$supply \
                    [gmid::size::scales $roles [dict get $state tables] [dict get $state core] $corner $temp $supply]
            }
        }
    }
    return $state
}

# The array as drawn for the sized core sweep: its unit, the units of R1, R2
# and each mirror device's RS, and R2's short unit
proc gmid::size::drawn {state} {
    set resistors [dict get $state resistors]
    set core [dict get $state core]
    set width [dict get $resistors width]
    set rs {}
    foreach name {M1 M2 M3} {
        set key RS[string range $name 1 end]
        if {![dict exists $resistors values $key]} {
            error "gmid: $name has no degeneration resistor, but the sized core sweep draws one for each of M1, M2 and M3"
        }
        dict set rs $name [dict get $resistors values $key units]
    }
    set vdd [dict get $state roles design vdd]
    return [dict create unit [dict create w $width l [res_array::unit_length $width [dict get $resistors unit]]] \
        r1 [dict get $core r1_units] r2 [dict get $core r2_units] short [dict get $core short] rs $rs \
        ratio [dict get $state roles core ratio] vdd $vdd va [dict get [gmid::core::at [dict get $state tables] tt 27 $vdd] va]]
}

# R2/R1 on the tt sweep of the sized mirror, with the sweeps of every corner
proc gmid::size::choose_ratio {state} {
    variable box_bound
    set sweeps [gmid::sized_core::sweeps $state [gmid::size::drawn $state]]
    set sweep [dict get $sweeps tt]
    lassign [gmid::size::ratio_candidates $state [dict get [gmid::size::least_box $sweep] ratio]] candidates refused
    set choice [gmid::size::ratio_choice $sweep $candidates $box_bound]
    dict set choice refused $refused
    dict set choice sweeps $sweeps
    return $choice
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

# one device at one gate length

# From volts at the gate to the error at VCORE: the role's gain, evaluated
# in the core quantities given, times the factor of its mode. gmid and id
# are the device's at the same bias, pair_gm the gm of its pair for a load.
proc gmid::size::sensitivity {state name core gmid id degeneration pair_gm} {
    set role [dict get $state roles roles $name]
    set loop [expr {$gmid * $degeneration}]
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
            set factor [expr {$gmid * $id / (1.0 + $loop) / $pair_gm}]
            set resistor_factor [expr {$loop / (1.0 + $loop) * $id / $pair_gm}]
        }
        default {
            error "gmid: $name has mode '[dict get $role mode]'; a mode is current, input or load"
        }
    }
    set gain [gmid::size::evaluate "gain of $name" [dict get $role gain] $core [dict get $state sized]]
    return [dict create sensitivity [expr {abs($gain * $factor)}] resistor_factor $resistor_factor gain $gain]
}

# Fingers near the bench width, an even count so that a common-centroid
# pattern puts half on each side, each on the layout grid
proc gmid::size::fingers {w w_tb} {
    set count [expr {max(2, 2 * round($w / (2.0 * $w_tb)))}]
    set finger [expr {round(double($w) / $count / 0.005) * 0.005}]
    return [list $count [format %.3f $finger]]
}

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
        set id [expr {$margin * [dict get $role gm] / $gmid}]
    } else {
        set id [gmid::size::evaluate "current of $name" [dict get $role current] $core [dict get $state sized]]
    }
    set point [gmid::table::at $table $l $gmid]
    set w_tb [dict get $table w_tb]
    # The layout draws W as fingers near the bench width, because the kit's
    # models carry a width effect: a pfet_01v8 at L = 12 um carries 7.5 %
    # less current per um at W = 128 um than at 10 um
    lassign [gmid::size::fingers [expr {$id / [dict get $point id] * $w_tb}] $w_tb] fingers finger_w
    set w [expr {$fingers * $finger_w}]
    set area [expr {$w * $l}]
    set vd [dict get $role degeneration]

    set pair_gm 0.0
    if {[dict get $role mode] eq "load"} {
        set pair [dict get $role pair]
        set pair_gm [expr {[dict get $state sized $pair gmid] * [dict get $state sized $pair id]}]
    }
    set gains [gmid::size::sensitivity $state $name $core $gmid $id $vd $pair_gm]
    set sensitivity [dict get $gains sensitivity]

    set kind [dict get $role kind]
    set avt [gmid::mismatch::avt $tables $kind]
    set offset [expr {$sensitivity * $avt * 1e-3 / sqrt($area)}]

    set spectrum [gmid::size::device_spectrum [gmid::size::noise_table $state $bench 27] $l $gmid $area $sensitivity]
    set pole [dict get $state pole]
    set vn_core [expr {sqrt([gmid::size::integrate $spectrum 0])}]
    set vn_ref [expr {sqrt([gmid::size::integrate $spectrum $pole])}]

    set result [dict create kind $kind bench $bench l $l stack $stack unit $unit \
        w $w fingers $fingers finger_w $finger_w area $area id $id gmid $gmid gm [expr {$gmid * $id}] \
        vgs [dict get $point vgs] vth [dict get $point vth] \
        degeneration $vd sensitivity $sensitivity resistor_factor [dict get $gains resistor_factor] \
        gain [dict get $gains gain] avt $avt offset $offset vn_core $vn_core vn_ref $vn_ref spectrum $spectrum]
    if {$vd > 0} {
        dict set result resistance [expr {$vd / $id}]
    }
    return $result
}

# Input noise density of a gate at VCORE, from a noise table's figures per
# unit area
proc gmid::size::device_spectrum {table l gmid area sensitivity} {
    set noise [gmid::noise::at $table $l $gmid]
    return [lmap decade $gmid::size::decades {
        expr {[dict get $noise sv_$decade] / $area * $sensitivity ** 2}
    }]
}

# A table parsed once per process while its text stays the same, since a
# test may run the flow many times on the same tables
proc gmid::size::cached {path reader} {
    variable cache
    set text {}
    if {[file exists $path]} {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }
    if {$text eq {} || ![dict exists $cache $path] || [lindex [dict get $cache $path] 0] ne $text} {
        dict set cache $path [list $text [{*}$reader $path]]
    }
    return [lindex [dict get $cache $path] 1]
}

proc gmid::size::dc_table {state bench corner temp} {
    return [gmid::size::cached [gmid::roles::dc_path [dict get $state tables] $bench $corner $temp] gmid::table::read_device]
}

proc gmid::size::noise_table {state bench temp} {
    set tables [dict get $state tables]
    return [gmid::size::cached [gmid::noise::path $tables $bench $temp] [list apply {{tables bench temp path} {
        gmid::noise::table $tables $bench $temp
    }} $tables $bench $temp]]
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
    set width [expr {[dict get $size w] / [dict get $table w_tb]}]
    set point [gmid::table::at_current $table [dict get $size l] [expr {$id / $width}]]
    set gmid [dict get $point gmid]
    set vdsat [expr {max(2.0 / $gmid, 4.0 * [gmid::size::vt $temp])}]
    set drop [expr {[dict get $size degeneration] * [dict get $scales drop]}]
    return [dict create vgs [dict get $point vgs] gmid $gmid vdsat $vdsat drop $drop id $id \
        cgg [expr {[dict get $point cgg] * $width}] cdd [expr {[dict get $point cdd] * $width}]]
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

# The least margin of a rule over every corner and temperature at one
# supply; a negative margin refuses the size when refuse is set
proc gmid::size::least_margin {state name rule others vdd refuse} {
    set worst {}
    foreach corner [dict keys $gmid::corners] {
        foreach temp $gmid::temperatures {
            lassign [gmid::size::rule $state $name $rule $others $corner $temp $vdd] margin text
            if {$refuse && $margin < 0} {
                error "gmid: $name is refused: it breaks the $rule headroom rule at $corner, $temp C, $vdd V by [format %.3f [expr {-$margin}]] V ($text)"
            }
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $corner $temp $text]
            }
        }
    }
    return $worst
}

proc gmid::size::headroom {state} {
    set vdd [dict get $state roles design vdd]
    dict for {name role} [dict get $state roles roles] {
        if {![dict exists $role headroom]} {
            continue
        }
        lassign [dict get $role headroom] rule others
        dict set state sized $name headroom [list $rule {*}[gmid::size::least_margin $state $name $rule $others $vdd 1]]
        if {$rule eq "m3"} {
            dict set state sized $name crossing [gmid::size::least_margin $state $name $rule $others 1.62 0]
        }
    }
    return $state
}

# the flow

# Every device's role is checked before any is sized, and the groups are
# returned in the order of their first device
proc gmid::size::groups {roles} {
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
    return $groups
}

proc gmid::size::run {roles_path tables} {
    variable rounds
    set roles [gmid::roles::load $roles_path]
    set design [gmid::roles::section $roles design {units vdd r1_units filter node_x crossover_max phase_margin start_up_current resistor_widths ratio_budget degeneration_tolerance}]
    gmid::roles::section $roles budgets {mismatch noise current}
    set start [gmid::roles::section [gmid::roles::section $design filter {start noise_target capacitors settling_tail rf_width rf_pitch mim_density}] start {rf cf}]
    set core [gmid::size::core $roles $tables]
    set groups [gmid::size::groups $roles]

    set state [dict create roles $roles tables $tables core $core sized {} scales {}]

    # Devices are sized against a filter and an R2/R1, the filter is chosen
    # from the sized devices' noise and R2/R1 from a sweep of the sized
    # mirror, so the three are repeated until both choices hold
    set chosen [dict create rf [dict get $start rf] cf [dict get $start cf]]
    set history {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set state [gmid::size::scale_all $state]
        dict set state pole [gmid::size::pole [dict get $chosen rf] [dict get $chosen cf]]
        dict set state sized {}
        dict for {group members} $groups {
            dict for {name size} [gmid::size::group $state $members] {
                dict set state sized $name $size
            }
        }
        set state [gmid::size::headroom $state]
        dict set state resistors [gmid::size::resistors $state [dict get $chosen rf]]
        set state [gmid::size::realise $state]
        dict set state ratio [gmid::size::choose_ratio $state]
        dict set state points [gmid::size::noise_points $state]
        set choice [gmid::size::filter $state]
        set ratio [dict get $state ratio chosen]
        lappend history [list [dict get $chosen rf] [dict get $chosen cf] [dict get $ratio name]]
        set kept 1
        foreach key {r1_units r2_units short} {
            if {[dict get $ratio $key] ne [dict get $state core $key]} {
                set kept 0
            }
        }
        set repeated [expr {$kept && [dict get $choice rf] == [dict get $chosen rf] && [dict get $choice cf] == [dict get $chosen cf]}]
        set chosen $choice
        if {$repeated} {
            break
        }
        dict set state core [gmid::size::with_ratio [dict get $state core] $ratio]
    }
    if {!$repeated} {
        error "gmid: the filter and R2/R1 did not repeat in $rounds rounds of sizing: [join [lmap item $history {format "%.4g Ohm with %.4g F and %s" {*}$item}] {, then }]"
    }
    dict set state filter $chosen
    dict set state rounds $round
    dict set state loop [gmid::size::loop $state]
    dict set state totals [gmid::size::totals $state]
    return $state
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
        puts [join [gmid::report::ratio $state] \n]
        gmid::report::sizes $state $roles $sizes
        gmid::report::document $state $roles $report
    } message]} {
        puts stderr $message
        exit 1
    }
}
