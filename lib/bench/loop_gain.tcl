# Loop gain by Middlebrook's double injection at a break of the loop

namespace eval loop_gain {
    variable figures {dc_gain_db crossover_hz phase_margin_deg}
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    # points a decade, first and last frequency in Hz
    variable sweep {20 10 10e6}
}

# The netlist's lines with each continuation joined to its line
proc loop_gain::logical {netlist} {
    set lines {}
    foreach line $netlist {
        set trimmed [string trim $line]
        if {[string match +* $trimmed] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    return $lines
}

# The nodes of a zero-volt source of the netlist, named with its letter
proc loop_gain::source {lines name letter what} {
    variable number
    if {![string match -nocase $letter* $name]} {
        error "loop_gain: the break's $what '$name' is no $what"
    }
    set found {}
    foreach line $lines {
        regsub {\s[$;].*$} $line {} line
        set tokens [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $tokens 0] $name]} {
            lappend found $tokens
        }
    }
    if {![llength $found]} {
        error "loop_gain: the netlist holds no break $what '$name'"
    }
    if {[llength $found] > 1} {
        error "loop_gain: the netlist holds the break $what '$name' [llength $found] times"
    }
    set tokens [lindex $found 0]
    if {[llength $tokens] < 3} {
        error "loop_gain: the break $what '$name' has no two nodes: '[join $tokens]'"
    }
    set rest [lrange $tokens 3 end]
    if {[string equal -nocase [lindex $rest 0] dc]} {
        set rest [lrange $rest 1 end]
    }
    set value [lindex $rest 0]
    if {$value ne "" && ![string equal -nocase $value ac]
            && (![regexp "^$number\$" $value] || $value != 0)} {
        error "loop_gain: the break $what '$name' holds '$value', not zero: '[join $tokens]'"
    }
    return [string tolower [lrange $tokens 1 2]]
}

# Control lines that print dc_gain_db, crossover_hz and phase_margin_deg of
# the loop broken by the voltage and current sources. The voltage source's
# positive node is the load side of the break and its negative node the
# driver side. The current source runs between ground and either node.
# dc_gain_db is read at the sweep's first frequency, which must lie below
# the loop's first pole. Options: -sweep {points first last} and -op,
# control lines run after the operating point.
proc loop_gain::control {netlist voltage current args} {
    variable sweep
    set options [dict merge [dict create -sweep $sweep -op {}] $args]
    if {[dict size $options] != 2} {
        error "loop_gain: unknown option among '[dict keys $args]'; the options are -sweep and -op"
    }
    lassign [dict get $options -sweep] points first last
    if {![string is entier -strict $points] || $points < 1 || ![string is double -strict $first]
            || ![string is double -strict $last] || $first <= 0 || $last <= $first} {
        error "loop_gain: the sweep '[dict get $options -sweep]' is not points a decade, first and last frequency"
    }

    set lines [loop_gain::logical $netlist]
    foreach line $lines {
        if {[regexp -nocase {^\.(control|endc|end|op|ac|dc|tran|noise|tf|pz|sens)\M} $line]} {
            error "loop_gain: the netlist must hold the circuit alone, not '$line'"
        }
    }
    lassign [loop_gain::source $lines $voltage v "voltage source"] load driver
    set nodes [loop_gain::source $lines $current i "current source"]
    set grounds [lsearch -all -inline -regexp $nodes {^(0|gnd)$}]
    set joint [lsearch -all -inline -not -regexp $nodes {^(0|gnd)$}]
    if {[llength $grounds] != 1 || [lindex $joint 0] ni [list $load $driver]} {
        error "loop_gain: the current source '$current' must run from ground to '$load' or '$driver', not between '[join $nodes ',']'"
    }
    set joint [lindex $joint 0]
    # SPICE's current source drives its current into its second node
    set injected [expr {[lindex $nodes 1] eq $joint ? 1 : -1}]
    set through "-i($voltage)"
    if {$joint eq $load} {
        set from_driver $through
        set into_load "$through + $injected"
    } else {
        set from_driver "$through - $injected"
        set into_load $through
    }

    set lines [list .control "set num_threads=1" op {*}[dict get $options -op] \
        "alter @$voltage\[acmag\] = 1" "alter @$current\[acmag\] = 0" \
        "ac dec $points $first $last" \
        "let tv = -v($driver) / v($load)" \
        "set voltage_plot = \$curplot" \
        "alter @$voltage\[acmag\] = 0" "alter @$current\[acmag\] = 1" \
        "ac dec $points $first $last" \
        "let from_driver = $from_driver" \
        "let into_load = $into_load"]
    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -from_driver / into_load,
    # multiplied out so that an ideal load, where into_load is zero, gives Tv
    lappend lines "let tv = {\$voltage_plot}.tv" \
        "let loop = -(tv * from_driver + into_load) / ((tv + 2) * into_load - from_driver)" \
        "let loop_db = db(loop)" \
        "let loop_margin = 180 + cph(loop) * 180 / pi" \
        "let dc_gain_db = db(loop\[0\])" \
        "print dc_gain_db" \
        "meas ac crossover_hz when loop_db = 0 fall = 1" \
        "meas ac phase_margin_deg find loop_margin at = crossover_hz" \
        .endc
    return $lines
}

# A figure the run printed once as NAME = VALUE
proc loop_gain::figure {output name} {
    variable number
    set values [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output]
    if {![llength $values]} {
        error "loop_gain: the run printed no $name"
    }
    if {[llength $values] > 2} {
        error "loop_gain: the run printed $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![regexp "^$number\$" $value]} {
        error "loop_gain: the run printed $name as '$value', which is not a number"
    }
    return $value
}

# The three figures of a run of the control lines as a dict
proc loop_gain::parse {output} {
    variable figures
    if {[regexp -line {^.*meas\S* ac crossover_hz .* failed!?\s*$} $output]} {
        set start ""
        catch {set start ", which starts at [format %.1f [loop_gain::figure $output dc_gain_db]] dB"}
        error "loop_gain: the loop gain never falls through 1 in the sweep$start"
    }
    # ngspice goes on past a singular matrix with a shunt of its own, and its
    # figures are then not those of the netlist
    if {[regexp -line -nocase {^.*((^|[^a-z_])error([^a-z_]|$)|singular matrix|aborted).*$} $output line]} {
        error "loop_gain: the run failed: [string trim $line]"
    }
    set result {}
    foreach name $figures {
        dict set result $name [loop_gain::figure $output $name]
    }
    set margin [dict get $result phase_margin_deg]
    if {$margin > 180 || $margin <= -180} {
        error "loop_gain: a phase margin of $margin degrees means a loop in positive feedback at the start of the sweep"
    }
    return $result
}
