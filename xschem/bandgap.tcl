# Draws the bandgap's schematic and symbol from blocks/bandgap: tclsh xschem/bandgap.tcl [FOLDER]

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] blocks bandgap parts.tcl]

namespace eval bandgap::schematic {
    variable version 3.4.7
    variable note "* Written by xschem/bandgap.tcl from blocks/bandgap; do not edit"
    variable library sky130_fd_pr

    # Groups of topology devices, each row of devices wrapping at the
    # group's columns
    variable groups {
        {{Core mirror} {{RS1 M1} {RS2 M2} {RS3 M3} {RS8 M8} {RS9 M9}}}
        {{PNP and resistors} {{Q1} {R1 Q8} {R2 Q3}}}
        {{OTA} {{M5 M6} {M10 RS10} {M11 RS11} {M7 RS7} {CC}}}
        {{Filter} {{SF CF} {RF}}}
        {{Start-up} {{MR RT MT} {RP RSU MSU} {MXD RXD SX}}}
        {{Power-good} {{MPT1 MPA1 MPB1 MNA1 MNB1} {MPT2 MPA2 MPB2 MNB2 MNA2}
            {MHS MHD MHQ RH MHT} {MHA MHB MHL1 MHL2 MHP MHN} {MD CD MR1 MR2 MR3} {MBP1 MBN1 MBP2 MBN2}}}
    }
    variable groups_across 3
    variable columns 10

    # sheet grid in xschem units
    variable pitch_x 280
    variable pitch_y 200
    variable title_height 120
    variable group_gap 400

    variable port_symbols {VDD iopin VSS iopin VREF opin VCORE opin}
}

# The kit symbol of a model
proc bandgap::schematic::symbol {model} {
    variable library
    if {[string match pnp_05v5_* $model]} {
        return $library/pnp_05v5.sym
    }
    return $library/$model.sym
}

# Pin centres of a kit symbol in the order of its pin list, as {name x y}
proc bandgap::schematic::pins {symbol} {
    global env
    variable pins_of
    if {[info exists pins_of($symbol)]} {
        return $pins_of($symbol)
    }
    if {![info exists env(PDK_ROOT)]} {
        error "bandgap schematic: PDK_ROOT is not set, so the kit's symbols cannot be read"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech xschem $symbol]
    if {[catch {open $path} channel]} {
        error "bandgap schematic: the kit has no symbol $symbol ($path)"
    }
    set text [read $channel]
    close $channel
    set pins {}
    foreach {line left top right bottom attributes} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "bandgap schematic: a pin of $symbol has no name: '$line'"
        }
        lappend pins [list $name [expr {($left + $right) / 2.0}] [expr {($top + $bottom) / 2.0}]]
    }
    if {![llength $pins]} {
        error "bandgap schematic: $symbol has no pins"
    }
    set pins_of($symbol) $pins
    return $pins
}

# A coordinate as xschem writes it, without a trailing .0
proc bandgap::schematic::coordinate {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text in {"" "-0"} ? 0 : $text}]
}

# An attribute block, quoted where a value holds a space
proc bandgap::schematic::attributes {pairs} {
    set words {}
    foreach {key value} $pairs {
        if {[regexp {[\s"\{\}]} $value]} {
            set value "\"[string map {\" \\\"} $value]\""
        }
        lappend words $key=$value
    }
    return "{[join $words]}"
}

proc bandgap::schematic::header {} {
    variable version
    variable note
    return [list "v {xschem version=$version file_version=1.2" $note "}" "G {}"]
}

# Rows of instances per group, each item {title rows}, where a row is a list
# of instances. Every topology device must be in exactly one group.
proc bandgap::schematic::arrange {instances} {
    variable groups
    variable columns

    # instances by their topology device
    set topology [bandgap::cells::read_dict [file join $bandgap::parts::here topology.tcl]]
    set owned {}
    foreach instance $instances {
        set label [lindex $instance 0]
        set owner ""
        foreach device [dict keys [dict get $topology devices]] {
            if {$label eq $device || [regexp "^${device}_\\d+\$" $label]} {
                set owner $device
            }
        }
        if {$owner eq ""} {
            error "bandgap schematic: instance $label belongs to no device of topology.tcl"
        }
        dict lappend owned $owner $instance
    }

    set placed {}
    set arranged {}
    foreach group $groups {
        lassign $group title device_rows
        set rows {}
        foreach device_row $device_rows {
            set row {}
            foreach device $device_row {
                if {![dict exists $owned $device]} {
                    error "bandgap schematic: group '$title' names $device, which topology.tcl does not hold"
                }
                if {$device in $placed} {
                    error "bandgap schematic: $device is in two groups"
                }
                foreach instance [dict get $owned $device] {
                    if {[llength $row] == $columns} {
                        lappend rows $row
                        set row {}
                    }
                    lappend row $instance
                }
                lappend placed $device
            }
            lappend rows $row
        }
        lappend arranged [list $title $rows]
    }
    foreach device [dict keys $owned] {
        if {$device ni $placed} {
            error "bandgap schematic: device $device of topology.tcl is in no group of xschem/bandgap.tcl"
        }
    }
    return $arranged
}

# The lines of one kit instance and a label on each pin
proc bandgap::schematic::instance {instance x y label_index} {
    lassign $instance label model nets params
    set symbol [bandgap::schematic::symbol $model]
    set pins [bandgap::schematic::pins $symbol]
    if {[llength $pins] != [llength $nets]} {
        error "bandgap schematic: $label has [llength $nets] nets and $symbol [llength $pins] pins"
    }
    set attributes [concat [list name $label] $params [list model $model spiceprefix X]]
    set lines [list "C {$symbol} $x $y 0 0 [bandgap::schematic::attributes $attributes]"]

    # Nets go to the pins in the order of the symbol's pin list, which is
    # the node order of the netlist. On the kit's resistors that list begins
    # with M, so a chain's first net is on the lower pin.
    foreach pin $pins net $nets {
        lassign $pin name pin_x pin_y
        # a label on a right-hand pin is flipped, so that its name reads
        # away from the symbol
        set flip [expr {$pin_x > 0}]
        lappend lines [format "C {lab_pin.sym} %s %s 0 %d {name=l%d lab=%s}" \
            [bandgap::schematic::coordinate [expr {$x + $pin_x}]] \
            [bandgap::schematic::coordinate [expr {$y + $pin_y}]] $flip [incr label_index] $net]
    }
    return [list $lines $label_index]
}

proc bandgap::schematic::sch {instances ports} {
    variable groups_across
    variable columns
    variable pitch_x
    variable pitch_y
    variable title_height
    variable group_gap
    variable port_symbols

    set lines [concat [bandgap::schematic::header] {"K {}" "V {}" "S {}" "E {}"}]

    # ports
    set y [expr {-$title_height - 160}]
    set index 0
    foreach port $ports {
        if {![dict exists $port_symbols $port]} {
            error "bandgap schematic: topology.tcl has port $port, which has no pin type here"
        }
        lappend lines "C {[dict get $port_symbols $port].sym} -400 $y 0 0 {name=p[incr index] lab=$port}"
        incr y 40
    }

    # groups
    set label_index 0
    set band_top 0
    set band_height 0
    set position 0
    foreach group [bandgap::schematic::arrange $instances] {
        lassign $group title rows
        set left [expr {($position % $groups_across) * ($columns * $pitch_x + $group_gap)}]
        lappend lines "T {$title} [expr {$left - 60}] [expr {$band_top - $title_height}] 0 0 0.8 0.8 {}"
        set row_index 0
        foreach row $rows {
            set y [expr {$band_top + $row_index * $pitch_y}]
            set column 0
            foreach instance $row {
                lassign [bandgap::schematic::instance $instance [expr {$left + $column * $pitch_x}] $y $label_index] \
                    instance_lines label_index
                lappend lines {*}$instance_lines
                incr column
            }
            incr row_index
        }
        set band_height [expr {max($band_height, $row_index * $pitch_y)}]
        incr position
        if {$position % $groups_across == 0} {
            set band_top [expr {$band_top + $band_height + $title_height + $group_gap}]
            set band_height 0
        }
    }
    return $lines
}

# A box with VDD on top, VSS below and the outputs on the right
proc bandgap::schematic::sym {ports} {
    variable port_symbols
    if {$ports ne {VDD VSS VREF VCORE}} {
        error "bandgap schematic: the symbol draws the ports VDD VSS VREF VCORE, not $ports"
    }
    set lines [concat [bandgap::schematic::header] [list \
        "K {type=subcircuit" \
        {format="@name @pinlist @symname"} \
        {template="name=x1"} \
        "}" "V {}" "S {}" "E {}"]]
    lappend lines \
        "L 4 -80 -60 80 -60 {}" "L 4 80 -60 80 60 {}" "L 4 80 60 -80 60 {}" "L 4 -80 60 -80 -60 {}" \
        "L 4 0 -80 0 -60 {}" "L 4 0 60 0 80 {}" "L 4 80 -20 100 -20 {}" "L 4 80 20 100 20 {}"
    foreach {port x y} {VDD 0 -80 VSS 0 80 VREF 100 -20 VCORE 100 20} {
        set direction [expr {[dict get $port_symbols $port] eq "opin" ? "out" : "inout"}]
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
    }
    lappend lines \
        "T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}" \
        "T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}" \
        "T {VREF} 75 -30 0 1 0.2 0.2 {}" \
        "T {VCORE} 75 10 0 1 0.2 0.2 {}" \
        "T {@symname} -70 -10 0 0 0.3 0.3 {}" \
        "T {@name} 85 -80 0 0 0.2 0.2 {}"
    return $lines
}

# A file left as it is when it holds the lines already, so that make does
# not netlist again
proc bandgap::schematic::write {path lines} {
    set text [join $lines \n]\n
    if {![catch {open $path} channel]} {
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return
        }
    }
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc bandgap::schematic::main {folder} {
    set topology [bandgap::cells::read_dict [file join $bandgap::parts::here topology.tcl]]
    set ports [dict get $topology ports]
    set instances [bandgap::parts::instances]
    file mkdir $folder
    bandgap::schematic::write [file join $folder bandgap.sch] [bandgap::schematic::sch $instances $ports]
    bandgap::schematic::write [file join $folder bandgap.sym] [bandgap::schematic::sym $ports]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh xschem/bandgap.tcl \[FOLDER\]"
        exit 2
    }
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]
    if {[catch {bandgap::schematic::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
