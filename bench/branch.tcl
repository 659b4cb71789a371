# PTAT branch current through R1, with R1 read from a replica of its units

source [file join [file dirname [file dirname [file normalize [info script]]]] lib bench plain_resistors.tcl]

namespace eval branch {
    # a third of the nominal 3.03 uA; under it the bandgap is taken as off
    variable floor 1.01e-6
    # the testbenches' replica current, which op_retry.ctl reads as 1 uA
    variable replica_current 1e-6
    variable top b
    variable bottom e8
}

# R1's res_xhigh_po units in order from net b to net e8, each a dict of
# name, nodes, model and params, from the logical lines of the bandgap's
# subcircuit
proc branch::chain {texts} {
    variable top
    variable bottom
    set units {}
    foreach text $texts {
        set unit [plain_resistors::parse_instance $text]
        if {[llength $unit]} {
            lappend units $unit
        }
    }

    set chain {}
    set net $top
    while {![string equal -nocase $net $bottom]} {
        set next {}
        set index -1
        foreach unit $units {
            incr index
            lassign [dict get $unit nodes] first second
            if {[string equal -nocase $first $net]} {
                lappend next $index $second
            } elseif {[string equal -nocase $second $net]} {
                lappend next $index $first
            }
        }
        if {![llength $next]} {
            if {![llength $chain]} {
                error "R1: no res_xhigh_po unit ends at net $top"
            }
            error "R1: the res_xhigh_po units from net $top stop at net $net, short of $bottom"
        }
        if {[llength $next] > 2} {
            set names {}
            foreach {index other} $next {
                lappend names [dict get [lindex $units $index] name]
            }
            error "R1: net $net joins [join $names {, }], so the units from $top to $bottom are no single string"
        }
        lassign $next index net
        lappend chain [lindex $units $index]
        set units [lreplace $units $index $index]
    }
    return $chain
}

# Testbench lines of the replica: copies of the units from node r1_replica
# to ground, fed with the replica current
proc branch::replica {chain} {
    variable replica_current
    set lines {}
    set from r1_replica
    set count [llength $chain]
    set index 0
    foreach unit $chain {
        incr index
        set to [expr {$index == $count ? "0" : "r1_replica_$index"}]
        set params {}
        dict for {key value} [dict get $unit params] {
            lappend params $key=$value
        }
        lappend lines [string trim "xr1_replica_$index $from $to 0 [dict get $unit model] [join $params]"]
        set from $to
    }
    lappend lines "ir1_replica 0 r1_replica dc $replica_current"
    return $lines
}

# The current in A must reach the floor; under it the bench reports nothing
proc branch::check {current floor where} {
    if {[string is double -strict $current]} {
        set shown [format %.4g $current]
    } else {
        set shown '$current'
    }
    if {![string is double -strict $current] || !($current >= $floor)} {
        error [format "ibranch is %s A %s, under the floor of %.4g A: the bandgap is off" $shown $where $floor]
    }
}
