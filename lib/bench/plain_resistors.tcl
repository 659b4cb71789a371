# Copies a netlist with every res_xhigh_po replaced by a plain resistor of equal value

namespace eval plain_resistors {
    variable model_pattern {^sky130_fd_pr__res_xhigh_po(_[0-9]+p[0-9]+)?$}
    variable keys {l w m mult}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([a-zA-Z]*)$}

    # bias of the characterisation runs
    variable current 1e-9
    variable frequency 1e6
}

# Reads a netlist into logical lines, each {kind text physical}, where kind
# is comment or line and physical holds the file's own lines
proc plain_resistors::read_netlist {path} {
    if {![file readable $path]} {
        error "plain_resistors: cannot read the netlist '$path'"
    }
    set channel [open $path]
    set content [read $channel]
    close $channel

    set lines {}
    foreach physical [split [string trimright $content \n] \n] {
        set trimmed [string trim $physical]
        if {[string match +* $trimmed]} {
            set last [lsearch -index 0 -exact -all $lines line]
            if {![llength $last]} {
                error "plain_resistors: '$path' begins with a continuation line"
            }
            set index [lindex $last end]
            lassign [lindex $lines $index] kind text kept
            lappend kept $physical
            lset lines $index [list line "$text [string range $trimmed 1 end]" $kept]
        } elseif {$trimmed eq "" || [string match {\**} $trimmed]} {
            lappend lines [list comment $physical [list $physical]]
        } else {
            lappend lines [list line $physical [list $physical]]
        }
    }
    return $lines
}

# Parses one logical line. Returns {} for a line that is no res_xhigh_po
# instance, a dict of name, nodes, model and params for one, and raises an
# error for a line that names the resistor but cannot be read.
proc plain_resistors::parse_instance {text} {
    variable model_pattern
    variable keys
    variable number_pattern

    # inline comments and spaces around '='
    regsub {\s[$;].*$} $text {} text
    regsub -all {\s*=\s*} [string trim $text] = text
    if {![regexp -nocase {sky130_fd_pr__res_xhigh_po} $text]} {
        return {}
    }

    set tokens [regexp -all -inline {\S+} $text]
    set name [lindex $tokens 0]
    if {[string match -nocase .subckt $name]} {
        error "plain_resistors: the netlist defines a kit res_xhigh_po subcircuit of its own: '$text'"
    }
    if {![string match -nocase x* $name]} {
        error "plain_resistors: garbled line, it names res_xhigh_po but is no subcircuit instance: '$text'"
    }
    set position -1
    foreach token $tokens {
        incr position
        if {[regexp -nocase $model_pattern $token]} {
            break
        }
    }
    set model [string tolower [lindex $tokens $position]]
    if {![regexp -nocase $model_pattern $model]} {
        error "plain_resistors: garbled instance, '[lindex $tokens $position]' is no res_xhigh_po model: '$text'"
    }
    set nodes [lrange $tokens 1 [expr {$position - 1}]]
    if {[llength $nodes] != 3} {
        error "plain_resistors: garbled instance, $name has [llength $nodes] nodes where a res_xhigh_po takes two ends and the substrate: '$text'"
    }
    foreach node $nodes {
        if {[string first = $node] >= 0} {
            error "plain_resistors: garbled instance, node '$node' of $name: '$text'"
        }
    }

    set params {}
    foreach token [lrange $tokens [expr {$position + 1}] end] {
        if {![regexp {^([^=]+)=(.*)$} $token -> key value]} {
            error "plain_resistors: garbled instance, '$token' of $name is not KEY=VALUE: '$text'"
        }
        set key [string tolower $key]
        if {$key ni $keys} {
            error "plain_resistors: garbled instance, $name has an unknown parameter '$key': '$text'"
        }
        if {![regexp $number_pattern $value]} {
            error "plain_resistors: garbled instance, $name has '$key=$value', which is not a number: '$text'"
        }
        if {[dict exists $params $key]} {
            error "plain_resistors: garbled instance, $name gives '$key' twice: '$text'"
        }
        dict set params $key $value
    }

    # ngspice drops m on the fixed-width models unless some instance of the
    # generic model in the same deck also carries m, so such a value is not
    # defined and is refused
    if {$model ne "sky130_fd_pr__res_xhigh_po" && [dict exists $params m]
            && (![string is double -strict [dict get $params m]] || [dict get $params m] != 1)} {
        error "plain_resistors: $name puts m=[dict get $params m] on $model, which ngspice may ignore; repeat the instance or use sky130_fd_pr__res_xhigh_po with w: '$text'"
    }
    return [dict create name $name nodes $nodes model $model params $params]
}

# Writes the lines as NAME.sp in the folder, runs it with its log in
# NAME.log and returns the output. A run that exits with an error, prints
# a line that begins with 'error' or finds no clean operating point raises an
# error that names the log.
proc plain_resistors::ngspice {folder name lines what} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel

    set failed [catch {exec ngspice -b $path >& $log}]
    set channel [open $log]
    set output [read $channel]
    close $channel
    set problem ""
    if {[regexp -line -nocase {^\s*error.*$} $output line]} {
        set problem [string trim $line]
    } elseif {[regexp -line -nocase {^.*(singular matrix|stepping failed|timestep too small).*$} $output line]} {
        # ngspice goes on after these with a shunt of its own, and the
        # figures then read slightly off
        set problem [string trim $line]
    } elseif {$failed} {
        set problem "ngspice exited with an error"
    }
    if {$problem ne ""} {
        error "plain_resistors: the ngspice run of $what failed: $problem (see $log)"
    }
    return $output
}

# The model and its sorted parameters, which name one distinct kind
proc plain_resistors::kind {instance} {
    set words [list [dict get $instance model]]
    foreach key [lsort [dict keys [dict get $instance params]]] {
        lappend words $key=[dict get $instance params $key]
    }
    return [join $words " "]
}

# Runs one ngspice deck that measures every kind alone: R from a DC current
# through one instance, the capacitance at each end from an AC run with the
# other end and the substrate grounded. Returns a dict kind -> {r c_a c_b},
# and the temperature of the run.
proc plain_resistors::characterise {header kinds folder} {
    variable current
    variable frequency

    set deck [list "plain_resistors: value of each res_xhigh_po kind alone" ".include $header"]
    set index 0
    foreach kind $kinds {
        incr index
        lappend deck "* kind $index" \
            "xdc$index dc$index 0 0 $kind" \
            "idc$index 0 dc$index dc $current" \
            "xa$index a$index 0 0 $kind" \
            "va$index a$index 0 dc 0 ac 1" \
            "xb$index 0 b$index 0 $kind" \
            "vb$index b$index 0 dc 0 ac 1"
    }
    lappend deck .control op
    for {set index 1} {$index <= [llength $kinds]} {incr index} {
        lappend deck "let r_$index = v(dc$index) / $current" "print r_$index"
    }
    lappend deck "ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= [llength $kinds]} {incr index} {
        foreach end {a b} {
            lappend deck "let c${end}_$index = -imag(i(v$end$index)) / (2 * pi * $frequency)" \
                "print c${end}_$index"
        }
    }
    lappend deck .endc .end

    set log [file join $folder plain_values.log]
    set output [plain_resistors::ngspice $folder plain_values $deck "the resistor values"]

    if {![regexp {TEMP = (\S+)} $output -> temperature]} {
        error "plain_resistors: the ngspice run of the resistor values gave no temperature (see $log)"
    }
    set values [dict create temperature [format %g $temperature]]
    set index 0
    foreach kind $kinds {
        incr index
        set row {}
        foreach name [list r_$index ca_$index cb_$index] {
            if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]
                    || ![string is double -strict $value]} {
                error "plain_resistors: the ngspice run of the resistor values printed no $name for '$kind' (see $log)"
            }
            if {!($value > 0)} {
                error "plain_resistors: $name = $value for '$kind' is not a positive value (see $log)"
            }
            lappend row $value
        }
        dict set values $kind $row
    }
    return $values
}

# Writes the copy and returns the number of instances replaced. The values
# are found with the header's models, corner and temperature.
proc plain_resistors::convert {header netlist output} {
    variable current
    file delete -force $output
    if {![file readable $header]} {
        error "plain_resistors: cannot read the header '$header'"
    }
    set lines [plain_resistors::read_netlist $netlist]

    # instances and their kinds
    set instances {}
    set kinds {}
    set index -1
    foreach line $lines {
        incr index
        lassign $line kind text
        if {$kind ne "line"} {
            continue
        }
        if {[regexp -nocase {^\s*\.(include|inc|lib)\M} $text]} {
            error "plain_resistors: '$netlist' includes another file, whose resistors this copy would miss: '[string trim $text]'"
        }
        set instance [plain_resistors::parse_instance $text]
        if {[llength $instance]} {
            dict set instances $index $instance
            set name [plain_resistors::kind $instance]
            if {$name ni $kinds} {
                lappend kinds $name
            }
        }
    }
    if {![dict size $instances]} {
        error "plain_resistors: '$netlist' holds no res_xhigh_po instance, so there is nothing to replace"
    }

    set folder [file dirname [file normalize $output]]
    set values [plain_resistors::characterise [file normalize $header] $kinds $folder]

    # the copy
    set count [dict size $instances]
    set text [list \
        "* Written by lib/bench/plain_resistors.tcl: $count res_xhigh_po instances replaced by plain resistors of equal value, so that .noise sees their thermal noise" \
        "* source [file tail $netlist], values from ngspice with [file tail $header] at [dict get $values temperature] C, [format %g $current] A and no substrate bias" \
        "* kind, R in ohm, capacitance to the substrate at the first and second end in F"]
    foreach kind $kinds {
        lassign [dict get $values $kind] r c_a c_b
        lappend text [format "*   %s: %.7g %.5g %.5g" $kind $r $c_a $c_b]
    }
    set index -1
    foreach line $lines {
        incr index
        lassign $line kind original physical
        if {![dict exists $instances $index]} {
            lappend text {*}$physical
            continue
        }
        set instance [dict get $instances $index]
        set name [dict get $instance name]
        lassign [dict get $instance nodes] first second substrate
        lassign [dict get $values [plain_resistors::kind $instance]] r c_a c_b
        lappend text "* [string trim $original]" \
            [format "Rplain_%s %s %s %.7g" $name $first $second $r] \
            [format "Cplain_%s_a %s %s %.5g" $name $first $substrate $c_a] \
            [format "Cplain_%s_b %s %s %.5g" $name $second $substrate $c_b]
    }

    set channel [open $output w]
    puts $channel [join $text \n]
    close $channel
    return $count
}

# tclsh lib/bench/plain_resistors.tcl HEADER NETLIST OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh lib/bench/plain_resistors.tcl HEADER NETLIST OUTPUT"
        exit 2
    }
    if {[catch {plain_resistors::convert {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "replaced $result res_xhigh_po instances in [lindex $argv 2]"
}
