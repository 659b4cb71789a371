# DC device tables of the gm/ID flow

namespace eval gmid::dc {
    # gate sweep in V
    variable step 0.005
    variable top 1.8
    # A stack's gm and gds are central differences on copies of the stack
    # whose gate or drain sits this far above and below the bench's
    variable gate_step 0.001
    variable drain_step 0.001
    variable values {id gm gds vth vdsat cgg cdd}
    # greatest difference of the currents at a stack's two ends, over its current
    variable agreement 0.01
    variable supply 1.8
}

# The job folder of one bench, corner and temperature
proc gmid::dc::folder {folder bench corner temp} {
    return [file join $folder [gmid::name $bench $corner $temp]]
}

# PMOS values go through abs(), so every table holds magnitudes whatever
# sign the simulator gives a p-channel quantity. The copies of a stack sit
# above and below it in node voltage, so a PMOS stack's differences come
# out negative before abs().
proc gmid::dc::magnitude {polarity expression} {
    if {$polarity eq "p"} {
        return "abs($expression)"
    }
    return $expression
}

# Bias sources of a bench. Each source sets a node against its neighbour
# towards the bulk, so a PMOS bench counts the same values down from the
# bulk at the supply.
proc gmid::dc::sources {polarity vds vsb} {
    variable supply
    variable gate_step
    variable drain_step
    if {$polarity eq "n"} {
        set lines [list "vbulk b 0 dc 0" "vsource s b dc $vsb" "vgate g s dc 0" "vdrain d s dc $vds"]
    } else {
        set lines [list "vbulk b 0 dc $supply" "vsource b s dc $vsb" "vgate s g dc 0" "vdrain s d dc $vds"]
    }
    lappend lines \
        "vgateup gup g dc $gate_step" "vgatedown g gdown dc $gate_step" \
        "vdrainup dup d dc $drain_step" "vdraindown d ddown dc $drain_step"
    return $lines
}

# The devices of one gate, source end first, between the drain and gate
# nodes given; a single is a stack of one
proc gmid::dc::stack {name kind count unit w_tb drain gate} {
    set lines {}
    set below s
    for {set device 1} {$device <= $count} {incr device} {
        set above [expr {$device == $count ? $drain : "${name}_$device"}]
        lappend lines "${name}d$device $above $gate $below b [gmid::subckt $kind] w=$w_tb l=$unit"
        set below $above
    }
    return $lines
}

# A gate is {l stack unit ?method?}. A single takes the model's operating
# point and a stack the differences of its copies; a single may be benched
# as a stack of one with the method "difference", which checks that method.
proc gmid::dc::method {gate} {
    lassign $gate l count unit method
    if {$method eq ""} {
        set method [expr {$count == 1 ? "op" : "difference"}]
    }
    if {$method ni {op difference} || ($method eq "op" && $count != 1)} {
        error "gmid: a gate of $count x $unit um cannot be benched by '$method'"
    }
    return $method
}

# Instance names of a gate and of its copies
proc gmid::dc::instance {index {copy ""}} {
    return "xg$index$copy"
}

# The capacitance at a device's drain with its gate, source and bulk held:
# the intrinsic cdd, the overlap cgdo and the junction capbd, each in F for
# the instance. The kit's subcircuits pass ad and pd of zero, so capbd holds
# only the gate-edge sidewall of the drain junction, which scales with W.
proc gmid::dc::drain_terms {instance} {
    return [lmap term {cdd cgdo capbd} {string cat $instance \[ $term \]}]
}

proc gmid::dc::drain_capacitance {instance} {
    lassign [gmid::dc::drain_terms $instance] cdd cgdo capbd
    return "(abs($cdd) + $cgdo + $capbd)"
}

# One DC deck: every gate side by side, the gate swept from 0 to 1.8 V, one
# data file per gate with VGS, the columns of gmid::dc::values and the
# channel current of the device at the source end
proc gmid::dc::deck {kit kind gates w_tb vds vsb corner temp title} {
    variable step
    variable top
    variable gate_step
    variable drain_step
    variable values
    set polarity [gmid::polarity $kind]
    set lines [list $title {*}[gmid::header $kit $corner] ".temp $temp" {*}[gmid::dc::sources $polarity $vds $vsb]]

    # gates and the copies of each stack
    set index 0
    foreach gate $gates {
        lassign $gate l count unit
        incr index
        lappend lines "* gate $index: $count x $unit um"
        lappend lines {*}[gmid::dc::stack [gmid::dc::instance $index] $kind $count $unit $w_tb d g]
        if {[gmid::dc::method $gate] eq "difference"} {
            foreach {copy drain gatenode} {gup d gup gdown d gdown dup dup g ddown ddown g} {
                lappend lines {*}[gmid::dc::stack [gmid::dc::instance $index $copy] $kind $count $unit $w_tb $drain $gatenode]
            }
        }
    }

    # saves before the sweep, values of each gate after it
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set after {}
    set index 0
    foreach gate $gates {
        lassign $gate l count unit
        incr index
        set source [gmid::inner [gmid::dc::instance $index]d1 $kind]
        set drain [gmid::inner [gmid::dc::instance $index]d$count $kind]
        if {[gmid::dc::method $gate] eq "op"} {
            set saves {}
            set expressions {}
            foreach value $values {
                if {$value eq "cdd"} {
                    lappend saves {*}[gmid::dc::drain_terms $source]
                    lappend expressions [gmid::dc::drain_capacitance $source]
                } else {
                    lappend saves "$source\[$value\]"
                    lappend expressions "$source\[$value\]"
                }
            }
        } else {
            set cgg {}
            for {set device 1} {$device <= $count} {incr device} {
                lappend cgg "[gmid::inner [gmid::dc::instance $index]d$device $kind]\[cgg\]"
            }
            set copies {}
            foreach copy {gup gdown dup ddown} {
                dict set copies $copy "[gmid::inner [gmid::dc::instance $index $copy]d$count $kind]\[id\]"
            }
            set saves [list "$drain\[id\]" "$source\[id\]" "$source\[vth\]" "$source\[vdsat\]" {*}$cgg \
                {*}[gmid::dc::drain_terms $drain] {*}[dict values $copies]]
            set gm "([dict get $copies gup] - [dict get $copies gdown]) / [expr {2 * $gate_step}]"
            set gds "([dict get $copies dup] - [dict get $copies ddown]) / [expr {2 * $drain_step}]"
            set expressions [list "$drain\[id\]" $gm $gds "$source\[vth\]" "$source\[vdsat\]" "([join $cgg { + }])" \
                [gmid::dc::drain_capacitance $drain]]
        }
        lappend lines "save [join $saves]"
        lappend expressions "$source\[id\]"
        set names {}
        foreach name [list {*}$values source] expression $expressions {
            lappend after "let ${name}_$index = [gmid::dc::magnitude $polarity $expression]"
            lappend names ${name}_$index
        }
        lappend after "wrdata gate$index.txt [join $names]"
    }
    lappend lines "dc vgate 0 $top $step" {*}$after .endc .end
    return $lines
}

proc gmid::dc::jobs {roles folder} {
    set kit [dict get $roles kit]
    set w_tb [dict get $roles w_tb]
    set jobs {}
    dict for {bench setting} [dict get $roles benches] {
        set gates [gmid::roles::gates $roles $bench]
        foreach corner [dict keys $gmid::corners] {
            foreach temp $gmid::temperatures {
                set title "gm/ID DC bench $bench ([dict get $setting kind]) at $corner, $temp C"
                set run [gmid::dc::folder $folder $bench $corner $temp]

                # data files of an earlier build must not stand in for this one's
                file delete -force {*}[glob -nocomplain -directory $run gate*.txt]
                lappend jobs $run \
                    [gmid::dc::deck $kit [dict get $setting kind] $gates $w_tb \
                        [dict get $setting vds] [dict get $setting vsb] $corner $temp $title]
            }
        }
    }
    return $jobs
}

# ngspice writes nan or inf where a model fails, and Tcl reads both as doubles
# The rows of one run in table order: each gate's sweep in rising VGS. At
# low VGS the inner nodes of a stack float on their junctions' leakage and
# its devices carry different currents, so the gate no longer sets the
# stack's current and its gm/ID dips and rises again. Those points are
# dropped: a gate keeps the points above the last one where the currents at
# its two ends differ by more than gmid::dc::agreement.
proc gmid::dc::rows {run gates} {
    variable step
    variable top
    variable values
    variable agreement
    set points [expr {int(round($top / $step)) + 1}]
    set rows {}
    set index 0
    foreach gate $gates {
        lassign $gate l count unit
        incr index
        set name "DC run $run, gate $index ($count x $unit um)"
        set path [file join $run gate$index.txt]
        if {[catch {gmid::run::data $path [expr {[llength $values] + 2}]} data]} {
            error "gmid: $name: $data"
        }
        if {[llength $data] != $points} {
            error "gmid: $name holds [llength $data] points of the sweep, not $points"
        }
        set kept {}
        set number 0
        foreach point $data {
            set vgs [lindex $point 0]
            if {abs($vgs - $number * $step) > 1e-6} {
                error "gmid: $name has VGS = $vgs at point $number, off the sweep's grid"
            }
            foreach value [lrange $point 1 end] column [list {*}$values source] {
                if {![gmid::table::finite $value]} {
                    error "gmid: $name holds $column = $value at VGS = $vgs"
                }
            }
            set id [lindex $point 1]
            set source [lindex $point end]
            if {$id <= 0 || abs($id - $source) > $agreement * $id} {
                set kept {}
            } else {
                lappend kept [list $l $count [format %.3f $vgs] {*}[lrange $point 1 end-1]]
            }
            incr number
        }
        if {[llength $kept] < 2} {
            error "gmid: $name never carries one current through its devices"
        }
        lappend rows {*}$kept
    }
    return $rows
}

# Every run is parsed before any table is written, so that a bad run leaves
# no table of this part behind
proc gmid::dc::collect {roles folder out} {
    set w_tb [dict get $roles w_tb]
    set tables {}
    dict for {bench setting} [dict get $roles benches] {
        set gates [gmid::roles::gates $roles $bench]
        foreach corner [dict keys $gmid::corners] {
            foreach temp $gmid::temperatures {
                set rows [gmid::dc::rows [gmid::dc::folder $folder $bench $corner $temp] $gates]
                set header [dict create kind [dict get $setting kind] bench $bench corner $corner temp $temp \
                    vds [dict get $setting vds] vsb [dict get $setting vsb] w_tb $w_tb]
                lappend tables [gmid::roles::dc_path $out $bench $corner $temp] $header $rows
            }
        }
    }
    foreach {path header rows} $tables {
        gmid::table::write $path gmid/dc.tcl $header $gmid::table::device_columns $rows
    }
}
