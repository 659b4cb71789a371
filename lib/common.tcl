# Shared helpers of the layout generators

namespace eval pohaku {
    variable kits {sky130}
    variable grid 0.005
}

# parameter checks

# Each generator keeps a table of {key kind lower upper} rows. Kinds are int,
# real, bool, kit and list; lower and upper bound int and real values and are
# inclusive. A bad dict is refused before anything is drawn.
proc pohaku::check_params {generator table params} {
    if {[catch {dict size $params}]} {
        error "$generator: the parameters are not a Tcl dict"
    }
    set known {}
    foreach row $table {
        lassign $row key kind lower upper
        lappend known $key
        if {![dict exists $params $key]} {
            error "$generator: parameter '$key' is missing"
        }
        set value [dict get $params $key]
        switch -- $kind {
            int {
                if {![string is entier -strict $value]} {
                    error "$generator: parameter '$key' must be a whole number, not '$value'"
                }
            }
            real {
                if {![string is double -strict $value]} {
                    error "$generator: parameter '$key' must be a number, not '$value'"
                }
            }
            bool {
                if {![string is boolean -strict $value]} {
                    error "$generator: parameter '$key' must be true or false, not '$value'"
                }
                continue
            }
            kit {
                if {$value ni $pohaku::kits} {
                    error "$generator: kit '$value' is not supported, only [join $pohaku::kits {, }]"
                }
                continue
            }
            list {
                if {[catch {llength $value} count] || $count < $lower || $count > $upper} {
                    error "$generator: parameter '$key' must be a list of $lower to $upper numbers, not '$value'"
                }
                foreach item $value {
                    if {![string is double -strict $item]} {
                        error "$generator: parameter '$key' must be a list of numbers, not '$value'"
                    }
                }
                continue
            }
            default {
                error "$generator: parameter table has an unknown kind '$kind'"
            }
        }
        if {$value < $lower || $value > $upper} {
            error "$generator: parameter '$key' = $value is outside $lower to $upper"
        }
    }
    dict for {key value} $params {
        if {$key ni $known} {
            error "$generator: unknown parameter '$key'"
        }
    }
    return $params
}

# Checks a ring's box against its smallest side, and the box and the width
# against the grid
proc pohaku::check_ring {generator params minimum} {
    lassign [dict get $params inner] x0 y0 x1 y1
    if {$x1 - $x0 < $minimum || $y1 - $y0 < $minimum} {
        error "$generator: parameter 'inner' must be a box at least $minimum um on each side, not '[dict get $params inner]'"
    }
    foreach value [concat [dict get $params inner] [dict get $params width]] {
        if {![pohaku::on_grid $value]} {
            error "$generator: $value is off the $pohaku::grid um grid"
        }
    }
    return $params
}

# True when a length in um lies on the manufacturing grid
proc pohaku::on_grid {value} {
    set steps [expr {$value / $pohaku::grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc pohaku::snap {value} {
    return [format %.3f [expr {round($value / $pohaku::grid) * $pohaku::grid}]]
}

# drawing, in um

proc pohaku::area {x0 y0 x1 y1} {
    box values [pohaku::snap $x0]um [pohaku::snap $y0]um [pohaku::snap $x1]um [pohaku::snap $y1]um
}

proc pohaku::rect {layer x0 y0 x1 y1} {
    pohaku::area $x0 $y0 $x1 $y1
    paint $layer
}

# A closed ring whose outer edge is the box and whose sides are width wide
proc pohaku::ring {layer x0 y0 x1 y1 width} {
    pohaku::rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    pohaku::rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    pohaku::rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    pohaku::rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# A tap ring whose outer edge is the box, with local interconnect and metal 1
# over its whole width. Contacts sit 0.12 um inside both edges of the tap.
proc pohaku::tap_ring {tap contact x0 y0 x1 y1 width} {
    foreach layer [list $tap locali metal1] {
        pohaku::ring $layer $x0 $y0 $x1 $y1 $width
    }
    set inset 0.12
    set cut [expr {$width - 2 * $inset}]
    foreach layer [list $contact viali] {
        pohaku::ring $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}] $cut
    }
}

# A port label on a metal layer, centred in the box
proc pohaku::pin {name layer index x0 y0 x1 y1} {
    pohaku::area $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# building one cell

# Checks the parameters, then draws the cell and writes CELL.mag and
# CELL.spice into the folder. Nothing is written when the check fails.
proc pohaku::build {generator cell params folder} {
    set params [${generator}::check $params]
    set netlist [${generator}::netlist $cell $params]

    load $cell -silent
    select top cell
    erase *
    ${generator}::draw $params
    select top cell
    property gencell $generator
    property parameters $params

    file mkdir $folder
    save [file join $folder $cell.mag]
    set channel [open [file join $folder $cell.spice] w]
    puts -nonewline $channel $netlist
    close $channel
    return $cell
}

# The title of a netlist written from parameters
proc pohaku::netlist_header {generator cell params} {
    set lines [list "* $cell, written by lib/$generator.tcl from its parameters"]
    dict for {key value} $params {
        lappend lines "*   $key = $value"
    }
    return "[join $lines \n]\n"
}
