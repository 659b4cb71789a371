# Loop gain of the bandgap, broken at net g between the mirror's gates and their drivers

set here [file dirname [file normalize [info script]]]
source [file join $here branch.tcl]
source [file join [file dirname $here] lib bench loop_gain.tcl]

namespace eval loop {
    variable cell bandgap
    variable ports {VDD VSS VREF VCORE}
    variable net g
    variable drive g_drive
    variable mos_pattern {^sky130_fd_pr__[np]fet}
    # the testbenches' nodeset and operating point, whose retries also set
    # ibranch_ua and false_point
    variable nodeset_file [file join [file dirname $here] xschem nodeset.spice]
    variable retry_file [file join [file dirname $here] xschem op_retry.ctl]
    # gmin of the first run, then of each repeat after a singular matrix
    variable gmins {1e-11 1e-12 3e-11 1e-10}
}

# An element line as its positional tokens (name, nodes, values, model) and
# its tail of parameters and expressions, with the indices of the tokens
# that may be nodes. A MOS has d g s b at indices 1 to 4.
proc loop::element {text} {
    variable mos_pattern
    regsub {\s[$;].*$} $text {} text
    regsub -all {\s*=\s*} [string trim $text] = text
    set tokens [regexp -all -inline {\S+} $text]
    set end [llength $tokens]
    for {set index 1} {$index < [llength $tokens]} {incr index} {
        if {[regexp {[=\{]} [lindex $tokens $index]]} {
            set end $index
            break
        }
    }
    set positional [lrange $tokens 0 [expr {$end - 1}]]
    set tail [lrange $tokens $end end]
    set name [lindex $positional 0]
    set mos 0
    switch -glob -nocase -- $name {
        m* {
            set mos 1
        }
        x* {
            set mos [regexp -nocase $mos_pattern [lindex $positional end]]
        }
    }
    if {$mos && [llength $positional] != 6} {
        error "garbled MOS line, $name needs d g s b and a model: '$text'"
    }
    if {$mos} {
        set nodes {1 2 3 4}
    } else {
        set last [expr {[string match -nocase x* $name] ? [llength $positional] - 2 : [llength $positional] - 1}]
        set nodes {}
        for {set index 1} {$index <= $last} {incr index} {
            lappend nodes $index
        }
    }
    return [dict create name $name positional $positional tail $tail mos $mos nodes $nodes]
}

# The netlist's logical lines with the bandgap's subcircuit opened at net g:
# a MOS that holds g at its gate alone keeps it, and every other element
# with a terminal on g moves it to g_drive. Returns a dict of lines, loads,
# drivers and body, the element lines of the subcircuit as they were.
proc loop::split {netlist} {
    variable cell
    variable ports
    variable net
    variable drive

    # bounds and ports of the subcircuit
    set start -1
    set end -1
    set index -1
    foreach line $netlist {
        incr index
        lassign $line kind text
        if {$kind ne "line"} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $tokens 0] .subckt]} {
            if {$start >= 0 && $end < 0} {
                error "the subcircuit $cell holds another definition, '[string trim $text]'"
            }
            if {[string equal -nocase [lindex $tokens 1] $cell]} {
                if {$start >= 0} {
                    error "the netlist defines the subcircuit $cell twice"
                }
                set start $index
                set header $tokens
            }
        } elseif {[string equal -nocase [lindex $tokens 0] .ends] && $start >= 0 && $end < 0} {
            set end $index
        }
    }
    if {$start < 0} {
        error "the netlist holds no .subckt $cell"
    }
    if {$end < 0} {
        error "the subcircuit $cell has no .ends"
    }
    set found [lrange $header 2 end]
    if {[llength $found] != [llength $ports] || ![string equal -nocase [join $found] [join $ports]]} {
        error "the subcircuit $cell has the ports '[join $found]', not '[join $ports]'"
    }

    # each element on g to its side
    set loads {}
    set drivers {}
    set body {}
    set inside {}
    foreach line [lrange $netlist [expr {$start + 1}] [expr {$end - 1}]] {
        lassign $line kind text
        if {$kind ne "line" || [string match .* [string trim $text]]} {
            lappend inside $line
            continue
        }
        lappend body $text
        set element [loop::element $text]
        set positional [dict get $element positional]
        set on {}
        foreach position [dict get $element nodes] {
            set node [lindex $positional $position]
            if {[string equal -nocase $node $drive]} {
                error "the subcircuit $cell already has a net $drive: '[string trim $text]'"
            }
            if {[string equal -nocase $node $net]} {
                lappend on $position
            }
        }
        if {![llength $on]} {
            lappend inside $line
        } elseif {[dict get $element mos] && $on eq {2}} {
            lappend loads [dict get $element name]
            lappend inside $line
        } else {
            lappend drivers [dict get $element name]
            foreach position $on {
                lset positional $position $drive
            }
            lappend inside [list line [join [list {*}$positional {*}[dict get $element tail]]]]
        }
    }
    if {![llength $loads] && ![llength $drivers]} {
        error "the subcircuit $cell has no net $net"
    }
    if {![llength $loads]} {
        error "no MOS of $cell holds net $net at its gate alone, so the loop has no load side; $net reaches [join $drivers {, }]"
    }
    if {![llength $drivers]} {
        error "nothing in $cell drives net $net, which reaches only the gates of [join $loads {, }]"
    }

    set opened [list {*}[lrange $netlist 0 [expr {$start - 1}]] \
        [list line ".subckt ${cell}_open [join $found] $net $drive"] {*}$inside \
        [list line ".ends ${cell}_open"] {*}[lrange $netlist [expr {$end + 1}] end]]
    return [dict create lines $opened loads $loads drivers $drivers body $body]
}

# The deck's lines for the netlist, header, supply, temperature and gmin.
# The header's own .temp holds where it has one.
proc loop::deck {netlist header vdd temperature gmin} {
    variable cell
    variable net
    variable drive
    variable nodeset_file
    variable retry_file
    set opened [loop::split $netlist]
    set chain [branch::chain [dict get $opened body]]

    set channel [open $header]
    set models [read $channel]
    close $channel

    set lines [list "Loop gain of the $cell at net $net" ".include $header"]
    if {$temperature ne "" && ![regexp -line -nocase {^\s*\.temp\M} $models]} {
        lappend lines ".temp $temperature"
    }
    foreach line [dict get $opened lines] {
        lappend lines [lindex $line 1]
    }

    # testbench, break and replica. At 27 C and the default gmin of 1e-12 the
    # operating point of the opened loop gave singular matrices in the
    # res_xhigh_po chains; 1e-11 moved the DC loop gain at ff, 27 C by 0.02 dB.
    set bench [list \
        ".option gmin=$gmin" \
        "vdd vdd 0 dc $vdd" \
        "xdut vdd 0 vref vcore $net $drive ${cell}_open" \
        "cload vref 0 1p" \
        "vloop $net $drive dc 0" \
        "iloop 0 $drive dc 0" \
        {*}[branch::replica $chain] \
        {*}[loop::lines_of $nodeset_file nodeset]]
    set retry [loop::lines_of $retry_file "operating point's control lines"]
    lappend lines {*}$bench {*}[loop_gain::control $bench vloop iloop \
        -op [concat $retry [list "print ibranch_ua false_point"]]] .end
    return $lines
}

# The lines of one of the testbenches' files, without its comment lines
proc loop::lines_of {path what} {
    if {[catch {open $path} channel]} {
        error "the $what '$path' cannot be read"
    }
    set lines {}
    foreach line [::split [read -nonewline $channel] \n] {
        if {![string match {\**} [string trim $line]]} {
            lappend lines [string trim $line]
        }
    }
    close $channel
    return $lines
}

# Runs the deck in the folder and returns the four figures as a dict
proc loop::run {netlist_path header vdd temperature folder floor} {
    foreach {path what} [list $netlist_path netlist $header header] {
        if {![file readable $path]} {
            error "the $what '$path' cannot be read"
        }
    }
    if {![string is double -strict $vdd]} {
        error "the supply '$vdd' is not a voltage"
    }
    if {$temperature ne "" && ![string is double -strict $temperature]} {
        error "the temperature '$temperature' is not a number"
    }
    if {![string is double -strict $floor] || !($floor > 0)} {
        error "the floor '$floor' is not a current in A"
    }

    # On the extracted netlist a singular matrix came back with 1e-11 at
    # ss, 27 C, where 1e-12 holds, and with 1e-11 and 1e-10 at fs, 27 C,
    # where 1e-12 and 3e-11 hold, so the run is repeated with the next gmin
    # until one holds. At fs, 27 C the DC loop gain read 40.12 dB with 1e-12,
    # 40.05 dB with 3e-11 and 39.48 dB with 3e-10.
    set netlist [plain_resistors::read_netlist $netlist_path]
    foreach gmin $loop::gmins {
        set lines [loop::deck $netlist [file normalize $header] $vdd $temperature $gmin]
        if {![catch {plain_resistors::ngspice $folder loop $lines "the loop bench"} output]} {
            break
        }
        if {![string match "*singular matrix*" $output] || $gmin eq [lindex $loop::gmins end]} {
            error $output
        }
        puts stderr "loop: a singular matrix with a gmin of $gmin, run again with the next"
    }

    # the off state and a false point report nothing
    set ibranch [loop_gain::figure $output ibranch_ua]
    branch::check [expr {$ibranch * 1e-6}] $floor "at the operating point"
    if {[loop_gain::figure $output false_point] != 0} {
        error "no true operating point: VA - VB or VREF - VCORE is off after every retry"
    }
    return [dict merge [loop_gain::parse $output] [dict create ibranch_ua $ibranch]]
}

# tclsh bench/loop.tcl [-netlist FILE] [-header FILE] [-dir DIR] [-vdd V]
# [-temp C] [-min_ibranch AMPS], each by default from signoff's variables
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -min_ibranch $branch::floor -temp ""]
    foreach {option name} {-netlist SIGNOFF_NETLIST -header SIGNOFF_HEADER -dir SIGNOFF_DIR -vdd SIGNOFF_VDD -temp SIGNOFF_TEMP} {
        if {[info exists env($name)]} {
            dict set options $option $env($name)
        }
    }
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh bench/loop.tcl \[-netlist FILE\] \[-header FILE\] \[-dir DIR\] \[-vdd V\] \[-temp C\] \[-min_ibranch AMPS\]"
        exit 2
    }
    foreach {option value} $argv {
        if {$option ni {-netlist -header -dir -vdd -temp -min_ibranch}} {
            puts stderr "loop: unknown option '$option'"
            exit 2
        }
        dict set options $option $value
    }
    foreach {option name} {-netlist SIGNOFF_NETLIST -header SIGNOFF_HEADER -dir SIGNOFF_DIR -vdd SIGNOFF_VDD} {
        if {![dict exists $options $option] || [dict get $options $option] eq ""} {
            puts stderr "loop: neither $option nor $name is given"
            exit 1
        }
    }
    if {[catch {
        loop::run [dict get $options -netlist] [dict get $options -header] [dict get $options -vdd] \
            [dict get $options -temp] [dict get $options -dir] [dict get $options -min_ibranch]
    } figures]} {
        puts stderr "loop: $figures"
        exit 1
    }
    foreach name {dc_gain_db crossover_hz phase_margin_deg ibranch_ua} {
        puts "$name = [dict get $figures $name]"
    }
}
