# Reading a role table

namespace eval gmid::roles {}

# A role table is a Tcl dict in a file. The flow needs its kit, its bench
# lengths and width, its benches and its roles; the tables also read the pnp,
# core and mismatch sections.
proc gmid::roles::load {path} {
    if {![file exists $path]} {
        error "gmid: role table $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    regsub -all -line {^\s*#.*$} $text {} text
    if {[catch {dict size $text}]} {
        error "gmid: role table $path is not a Tcl dict"
    }
    foreach key {kit lengths w_tb benches pnp core mismatch roles} {
        if {![dict exists $text $key]} {
            error "gmid: role table $path has no '$key'"
        }
    }
    gmid::models [dict get $text kit]

    set lengths [dict get $text lengths]
    if {[llength $lengths] < 6} {
        error "gmid: role table $path benches [llength $lengths] lengths; the flow needs at least six"
    }
    foreach l $lengths {
        if {![string is double -strict $l] || $l <= 0 || $l > $gmid::lmax} {
            error "gmid: role table $path has a bench length of '$l'; each must lie above 0 and at most $gmid::lmax um"
        }
    }
    dict for {name bench} [dict get $text benches] {
        foreach key {kind vds vsb stacks} {
            if {![dict exists $bench $key]} {
                error "gmid: bench '$name' of $path has no '$key'"
            }
        }
        set kind [dict get $bench kind]
        gmid::kind $kind
        foreach l $lengths {
            if {$l < [dict get [gmid::kind $kind] lmin]} {
                error "gmid: bench '$name' of $path has L = $l um, below the $kind minimum"
            }
        }
        foreach stack [dict get $bench stacks] {
            if {![string is entier -strict $stack] || $stack < 2} {
                error "gmid: bench '$name' of $path has a stack of '$stack'; a stack holds two or more devices"
            }
        }
    }
    return $text
}

# One section of a role table, which must hold every key of keys
proc gmid::roles::section {roles name keys} {
    if {![dict exists $roles $name]} {
        error "gmid: the role table has no '$name' section"
    }
    set section [dict get $roles $name]
    foreach key $keys {
        if {![dict exists $section $key]} {
            error "gmid: the role table's $name section has no '$key'"
        }
    }
    return $section
}

# Every length a bench covers, as {l stack unit} rows: single devices at each
# bench length, then stacks of the longest
proc gmid::roles::gates {roles bench} {
    set lengths [lsort -real [dict get $roles lengths]]
    set gates {}
    foreach l $lengths {
        lappend gates [list $l 1 $l]
    }
    set unit [lindex $lengths end]
    foreach stack [dict get $roles benches $bench stacks] {
        lappend gates [list [expr {$stack * $unit}] $stack $unit]
    }
    return $gates
}

# The file name of a device table
proc gmid::roles::dc_path {out bench corner temp} {
    return [file join $out dc [gmid::name $bench $corner $temp].tbl]
}
