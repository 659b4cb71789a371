# The loop: poles after X, the capacitance at X, CC and the phase margin

# The two poles after X's: node G, where M8's degenerated gm drives the
# gates of the PMOS array, and the diode of the first-stage load, where
# M10's degenerated gm drives the gates of M10 and M11. Gate capacitances
# are the tables' cgg at each device's bias.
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

# Node X's capacitance besides CC: the gates and the drains that the role
# table puts on it, each at its bias
proc gmid::size::x_parts {state corner temp vdd} {
    set node [dict get $state roles design node_x]
    set parts [dict create gates 0.0 drains 0.0]
    foreach {key column} {gates cgg drains cdd} {
        foreach name [dict get $node $key] {
            if {![dict exists $state sized $name]} {
                error "gmid: node X names $name among its $key, which the role table does not size"
            }
            dict set parts $key [expr {[dict get $parts $key] + [dict get [gmid::size::bias $state $name $corner $temp $vdd] $column]}]
        }
    }
    dict set parts total [expr {[dict get $parts gates] + [dict get $parts drains]}]
    return $parts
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

# The CC that every row of corner, temperature, loop transconductance,
# poles and the other capacitance at X needs, and the row that sets it:
# the largest of gm_loop / (2 pi f) - parts, with f the row's crossover
# from gmid::size::crossover
proc gmid::size::capacitor {rows limit target} {
    set cc {}
    set setting {}
    foreach row $rows {
        lassign $row corner temp gm_loop poles parts
        set f [gmid::size::crossover $limit $target $poles]
        if {$f <= 0} {
            error "gmid: no crossover gives $target degrees of phase margin at $corner, $temp C"
        }
        set need [expr {$gm_loop / (2 * acos(-1) * $f)}]
        if {$cc eq {} || $need - $parts > $cc} {
            set cc [expr {$need - $parts}]
            set setting [list $corner $temp $need $parts]
        }
    }
    if {$setting eq {}} {
        error "gmid: no corner gives the loop a transconductance to size CC from"
    }
    lassign $setting corner temp need parts
    if {$cc <= 0} {
        error [format "gmid: CC would be %.3g pF: the gates and drains at X already give %.3g pF at %s, %s C, where the crossover needs %.3g pF in all" \
            [expr {$cc * 1e12}] [expr {$parts * 1e12}] $corner $temp [expr {$need * 1e12}]]
    }
    return [list $cc [list $corner $temp]]
}

# CC to ground, with the gates and drains at X, sets the crossover
# gm5 A2 k / (2 pi CX). At each corner and temperature the crossover may
# rise to crossover_max or to where the phase margin falls to its target,
# whichever is lower, and CC is the largest that any corner needs.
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
            set parts [gmid::size::x_parts $state $corner $temp $vdd]
            lappend rows [list $corner $temp $gm_loop $gm5 $a2 $k $poles $parts]
        }
    }
    lassign [gmid::size::capacitor [lmap row $rows {
        lassign $row corner temp gm_loop gm5 a2 k poles parts
        list $corner $temp $gm_loop [list [dict get $poles g] [dict get $poles load]] [dict get $parts total]
    }] $limit $target] cc setting
    set worst {}
    set nominal {}
    set fastest {}
    foreach row $rows {
        lassign $row corner temp gm_loop gm5 a2 k poles parts
        set cx [expr {$cc + [dict get $parts total]}]
        set f [expr {$gm_loop / ($two_pi * $cx)}]
        set margin [gmid::size::phase_margin $f [list [dict get $poles g] [dict get $poles load]]]
        set entry [dict create corner $corner temp $temp crossover $f phase_margin $margin \
            gm5 $gm5 a2 $a2 k $k pole_g [dict get $poles g] pole_load [dict get $poles load] \
            gate_capacitance [dict get $poles gate_capacitance] load_capacitance [dict get $poles load_capacitance] \
            cx $cx x_gates [dict get $parts gates] x_drains [dict get $parts drains]]
        if {$worst eq {} || $margin < [dict get $worst phase_margin]} {
            set worst $entry
        }
        if {$fastest eq {} || $f > [dict get $fastest crossover]} {
            set fastest $entry
        }
        if {$corner eq "tt" && $temp == 27} {
            set nominal $entry
        }
    }
    return [dict create cc $cc set_at $setting nominal $nominal worst $worst fastest $fastest]
}
