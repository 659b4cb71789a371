# The bandgap's devices as kit instances, from topology.tcl, sizes.tcl and support.tcl

namespace eval bandgap::parts {
    variable here [file dirname [file normalize [info script]]]
    variable pnp pnp_05v5_W3p40L3p40
    variable widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

source [file join $bandgap::parts::here cells.tcl]

proc bandgap::parts::model {width} {
    variable widths
    foreach {value code} $widths {
        if {abs($width - $value) < 1e-9} {
            return res_xhigh_po_$code
        }
    }
    error "bandgap parts: res_xhigh_po has no width $width um; the kit draws [join [dict keys $widths] {, }]"
}

# Units of a resistor as {width {length ...}}, from the core array, RF or
# support.tcl
proc bandgap::parts::resistor {sizes support name} {
    if {$name eq "RF"} {
        set params [lindex [bandgap::cells::rf_array $sizes] 1]
        return [list [dict get $params width] [lrepeat [dict get $params units] [dict get $params length]]]
    }
    if {[dict exists $sizes resistors $name]} {
        lassign [bandgap::cells::core $sizes] units width unit shorts
        if {![dict exists $units $name]} {
            error "bandgap parts: $name is no resistor of the core array"
        }
        set length [res_array::unit_length $width $unit]
        set lengths [lrepeat [dict get $units $name] $length]
        if {[dict exists $shorts $name]} {
            lset lengths end [dict get $shorts $name]
        }
        return [list $width $lengths]
    }
    if {![dict exists $support resistors $name]} {
        error "bandgap parts: no size for resistor $name in sizes.tcl or support.tcl"
    }
    set entry [dict get $support resistors $name]
    foreach key {width length units} {
        if {![dict exists $entry $key]} {
            error "bandgap parts: resistor $name of support.tcl has no '$key'"
        }
    }
    return [list [dict get $entry width] [lrepeat [dict get $entry units] [dict get $entry length]]]
}

proc bandgap::parts::capacitor {sizes support name} {
    if {[dict exists $sizes capacitors $name]} {
        set params [lindex [bandgap::cells::capacitor $sizes $name] 1]
        return [list [dict get $params w] [dict get $params l] \
            [expr {[dict get $params rows] * [dict get $params columns]}]]
    }
    if {![dict exists $support capacitors $name]} {
        error "bandgap parts: no size for capacitor $name in sizes.tcl or support.tcl"
    }
    # drawn as its cell splits it into units
    set params [lindex [bandgap::cells::support_capacitor $support $name] 1]
    return [list [dict get $params w] [dict get $params l] \
        [expr {[dict get $params rows] * [dict get $params columns]}]]
}

# A core device is checked as its mirror cell draws it; a support device
# may have an odd finger count
proc bandgap::parts::transistor {sizes support name} {
    if {[dict exists $sizes devices $name]} {
        return [bandgap::cells::device $sizes $name]
    }
    if {[dict exists $support devices $name]} {
        set device {}
        foreach key {kind l stack unit w fingers finger_w} {
            set kind [expr {$key in {stack fingers} ? "int" : ($key eq "kind" ? "name" : "real")}]
            dict set device $key [bandgap::cells::value $support devices $name $key $kind]
        }
        dict with device {
            if {abs($w - $fingers * $finger_w) > 1e-4 * $w || abs($l - $stack * $unit) > 1e-6 * $l} {
                error "bandgap parts: $name of support.tcl has w $w and l $l, which are not fingers x finger_w and stack x unit"
            }
        }
        return $device
    }
    error "bandgap parts: no size for device $name in sizes.tcl or support.tcl"
}

# Every kit instance as {name model nets params}. nets is the list of the
# symbol's terminals in order, params a dict of the symbol's attributes.
# A stacked device is drawn as its parts in series, NAME_1 at the drain.
proc bandgap::parts::instances {{sizes_path ""} {support_path ""} {topology_path ""}} {
    variable here
    variable pnp
    foreach var {sizes_path support_path topology_path} file {sizes.tcl support.tcl topology.tcl} {
        if {[set $var] eq ""} {
            set $var [file join $here $file]
        }
    }
    set sizes [bandgap::cells::sizes $sizes_path]
    set support [bandgap::cells::read_dict $support_path]
    set topology [bandgap::cells::read_dict $topology_path]
    set instances {}
    dict for {name entry} [dict get $topology devices] {
        lassign $entry type nets option
        switch -- $type {
            mos {
                set device [bandgap::parts::transistor $sizes $support $name]
                dict with nets {}
                set stack [dict get $device stack]
                set from $d
                for {set part 1} {$part <= $stack} {incr part} {
                    set to [expr {$part == $stack ? $s : "${name}_s$part"}]
                    set label [expr {$stack == 1 ? $name : "${name}_$part"}]
                    lappend instances [list $label [dict get $device kind] [list $from $g $to $b] \
                        [list W [dict get $device finger_w] L [dict get $device unit] nf 1 mult [dict get $device fingers]]]
                    set from $to
                }
            }
            res {
                lassign [bandgap::parts::resistor $sizes $support $name] width lengths
                set model [bandgap::parts::model $width]
                dict with nets {}
                set from $p
                set count [llength $lengths]
                set index 0
                foreach length $lengths {
                    incr index
                    set to [expr {$index == $count ? $m : "${name}_$index"}]
                    lappend instances [list ${name}_$index $model [list $from $to $b] [list L $length]]
                    set from $to
                }
            }
            pnp {
                set units [dict get $sizes pnp units]
                if {$option eq "ratio"} {
                    set units [expr {$units * [dict get $sizes pnp ratio]}]
                } elseif {$option ne "single"} {
                    error "bandgap parts: PNP $name must be 'single' or 'ratio', not '$option'"
                }
                dict with nets {}
                lappend instances [list $name $pnp [list $c $b $e] [list m $units]]
            }
            cap {
                lassign [bandgap::parts::capacitor $sizes $support $name] w l count
                dict with nets {}
                lappend instances [list $name cap_mim_m3_1 [list $top $bottom] [list W $w L $l MF $count]]
            }
            default {
                error "bandgap parts: device $name has type '$type'; the types are mos, res, pnp and cap"
            }
        }
    }
    return $instances
}

# The instances as a SPICE subcircuit in the form xschem writes them
proc bandgap::parts::spice {{name bandgap} args} {
    variable here
    set topology [bandgap::cells::read_dict [file join $here topology.tcl]]
    set lines [list ".subckt $name [dict get $topology ports]"]
    foreach instance [bandgap::parts::instances {*}$args] {
        lassign $instance label model nets params
        set line "X$label [join $nets] sky130_fd_pr__$model"
        dict for {key value} $params {
            switch -- $key {
                nf {}
                mult - MF { append line " m=$value" }
                default { append line " [string tolower $key]=$value" }
            }
        }
        lappend lines $line
    }
    lappend lines ".ends $name"
    return $lines
}
