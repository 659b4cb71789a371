# Box tempco of the bandgap, from the xschem testbench run as a signoff command

set here [file dirname [file normalize [info script]]]
source [file join $here box.tcl]

namespace eval tempsweep {
    variable testbench build/xschem/tb_tempsweep.spice
    variable cell bandgap
    # fresh runs for the points that the sweep left out
    variable most_missing 10
}

proc tempsweep::read_text {path what} {
    if {[catch {open $path} channel]} {
        error "the $what '$path' cannot be read"
    }
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# A testbench deck's lines after its title, without its own copy of the
# cell, which signoff hands over apart
proc tempsweep::testbench {path} {
    variable cell
    set lines {}
    set inside 0
    foreach line [lrange [::split [tempsweep::read_text $path testbench] \n] 1 end] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend lines $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    return $lines
}

# The sweep testbench's lines, which must run from -40 to 125 C
proc tempsweep::body {path} {
    set lines [tempsweep::testbench $path]
    if {![llength [lsearch -all -regexp $lines {^let temperature = -40$}]]
            || ![llength [lsearch -all -regexp $lines {^while temperature lt 125\.5$}]]} {
        error "the testbench '$path' has no sweep from -40 to 125 C"
    }
    return $lines
}

# The deck for the temperatures from first to last, writing into file
proc tempsweep::deck {header netlist body first last file} {
    set lines [list "Bandgap VREF from $first to $last C" ".include $header" ".include $netlist"]
    foreach line $body {
        set line [string map [list tempsweep.txt $file] $line]
        if {$line eq "let temperature = -40"} {
            set line "let temperature = $first"
        } elseif {$line eq "while temperature lt 125.5"} {
            set line "while temperature lt [expr {$last + 0.5}]"
        }
        lappend lines $line
    }
    return $lines
}

# Runs a deck in the folder, where it writes its sweep file, and returns
# ngspice's output. A false point can leave ngspice's warnings and errors
# behind, so only the sweep file tells whether the run served.
proc tempsweep::ngspice {folder name lines} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec sh -c "cd [list $folder] && ngspice -b [list $name.sp] > [list $name.log] 2>&1"}
    return [tempsweep::read_text [file join $folder $name.log] "ngspice log"]
}

# The rows of a sweep file by temperature, each as its line. A run that
# wrote no file has no rows; a line that is not four numbers fails.
proc tempsweep::rows {path} {
    set rows {}
    if {![file exists $path]} {
        return $rows
    }
    set lines [::split [tempsweep::read_text $path sweep] \n]
    if {[lindex $lines 0] ne "temp vref vcore ibranch"} {
        error "'$path' does not begin with the names temp vref vcore ibranch"
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [lsearch -not -inline [lmap field $fields {string is double -strict $field}] 1] ne ""} {
            error "'$path' holds a line that is not four numbers: '$line'"
        }
        dict set rows [expr {round([lindex $fields 0])}] [join $fields]
    }
    return $rows
}

# Runs the sweep, then each point it left out in a run of its own, and
# writes the whole sweep into tempsweep.txt of the folder
proc tempsweep::run {header netlist folder} {
    variable testbench
    variable most_missing
    set body [tempsweep::body $testbench]
    set lines [tempsweep::deck [file normalize $header] [file normalize $netlist] $body -40 125 sweep.txt]
    set output [tempsweep::ngspice $folder sweep $lines]
    set rows [tempsweep::rows [file join $folder sweep.txt]]

    set missing {}
    for {set temperature -40} {$temperature <= 125} {incr temperature} {
        if {![dict exists $rows $temperature]} {
            lappend missing $temperature
        }
    }
    if {[llength $missing] > $most_missing} {
        set last [lindex [regexp -all -inline -line {^.*(?:[Ee]rror|no true).*$} $output] end]
        error "the sweep left out [llength $missing] points, more than $most_missing to solve one by one; its last error: '$last'"
    }
    foreach temperature $missing {
        set name [string map {- m} "point_$temperature"]
        set lines [tempsweep::deck [file normalize $header] [file normalize $netlist] $body \
            $temperature $temperature $name.txt]
        tempsweep::ngspice $folder $name $lines
        set point [tempsweep::rows [file join $folder $name.txt]]
        if {![dict exists $point $temperature]} {
            error "no true operating point at $temperature C, in the sweep or in a run of its own"
        }
        puts stderr "tempsweep: the point at $temperature C was solved in a run of its own"
        dict set rows $temperature [dict get $point $temperature]
    }

    set path [file join $folder tempsweep.txt]
    set channel [open $path w]
    puts $channel "temp vref vcore ibranch"
    for {set temperature -40} {$temperature <= 125} {incr temperature} {
        puts $channel [dict get $rows $temperature]
    }
    close $channel
    return $path
}

# tclsh bench/tempsweep.tcl, with signoff's variables
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "tempsweep: $name is not set"
            exit 1
        }
    }
    if {[catch {
        set path [tempsweep::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
        box::figures $path $branch::floor
    } figures]} {
        puts stderr "tempsweep: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
