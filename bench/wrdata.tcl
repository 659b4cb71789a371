# Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames

namespace eval wrdata {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The header's names and the rows of numbers of a table of exactly COUNT
# columns. A complex vector takes two columns, both under its name.
proc wrdata::table {path count} {
    variable number
    if {![file exists $path]} {
        error "there is no file '$path'"
    }
    if {[catch {open $path} channel]} {
        error "'$path' cannot be read: $channel"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            if {[regexp $number [lindex $fields 0]]} {
                error "'$path' begins with numbers, not with the vector names that wr_vecnames writes"
            }
            if {[llength $fields] != $count} {
                error "'$path' names [llength $fields] columns, not $count: '[string trim $line]'"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != $count} {
            error "line $index of '$path' holds [llength $fields] fields, not $count: '[string trim $line]'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $index of '$path' holds '$field', which is not a number: '[string trim $line]'"
            }
        }
        lappend rows $fields
    }
    if {![llength $names]} {
        error "'$path' is empty"
    }
    if {![llength $rows]} {
        error "'$path' holds names but no rows"
    }
    return [list $names $rows]
}

# The names must hold the patterns in order, case aside
proc wrdata::expect_names {path names patterns} {
    foreach name $names pattern $patterns {
        if {![regexp -nocase $pattern $name]} {
            error "'$path' has the columns '[join $names]', where '$name' should match '$pattern'"
        }
    }
}
