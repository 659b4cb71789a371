# Bandgap top cell: the primitive cells in two rows about one routing channel

namespace eval bandgap::layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable cells [file join $root build cells]
    variable out [file join $root build bandgap]
    # The top cell and its rings are saved beside the primitive cells, so
    # that Magic finds every child in the parent's own folder
    variable library build/cells
    # Magic's internal unit in um
    variable scale 0.005

    # The top row holds the PMOS devices and the capacitors, the bottom row
    # the PNP array, the resistors and the NMOS devices. Ports reach the
    # channel between them on metal 3, and each net runs along it on metal 4.
    # CF and SF sit above RF, so that VREF, whose only driver is RF's 217
    # MOhm, stays short and away from the supply rails. CC sits by the
    # input pair and the load, on X.
    variable top_row {
        CF SF mirror_pair_pmos5 mirror_pair_input CC MR MPT1 MPA1 MPB1 MPT2 MPA2 MPB2
        MHS MHL1 MHL2 MHP MD MBP1 MBP2 CD
    }
    variable bottom_row {
        RF res_array_bandgap pnp_array mirror_pair_load M7
        MT MSU MXD SX MNA1 MNB1 MNB2 MNA2 MHD MHQ MHT MHA MHB MHN MR1 MR2 MR3 MBN1 MBN2
        RT RP RSU RXD RH
    }
    # cells that get a guard ring, with its generator and net
    variable rings {
        mirror_pair_pmos5 {nwell_ring VDD}
        mirror_pair_input {nwell_ring tail}
        pnp_array         {sub_ring VSS}
    }
    # rings that hold two cells side by side
    variable ring_groups {
        load_ring {sub_ring VSS {mirror_pair_load M7}}
    }

    # geometry, in um
    variable pitch 1.2
    variable wire 0.6
    variable rail 3.0
    variable ring_space 2.0
    variable ring_width 1.0
    variable cell_gap 4.0
    variable channel_margin 3.0
}

# reading the built cells

proc bandgap::layout::read_text {path what} {
    if {[catch {open $path} channel]} {
        error "bandgap layout: the $what '$path' cannot be read"
    }
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# The size of a .mag file's unit in um: Magic writes magscale only where
# the unit is not its default of 0.01 um
proc bandgap::layout::unit {text} {
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)$} $text -> numerator denominator]} {
        return [expr {0.01 * $numerator / double($denominator)}]
    }
    return 0.01
}

# Port labels of a built cell: name -> {layer x0 y0 x1 y1} in um
proc bandgap::layout::labels {cell} {
    variable cells
    set path [file join $cells $cell.mag]
    set labels {}
    set text [bandgap::layout::read_text $path cell]
    set scale [bandgap::layout::unit $text]
    foreach line [split $text \n] {
        if {[regexp {^flabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            dict set labels $name [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    if {![dict size $labels]} {
        error "bandgap layout: '$path' has no port label"
    }
    return $labels
}

# Bounding box of a cell in its own coordinates, in um
proc bandgap::layout::cell_box {cell} {
    variable cells
    variable scale
    load [file join $cells $cell] -silent
    select top cell
    return [lmap value [box values] {expr {$value * $scale}}]
}

# instances and their nets

# Instance name -> {cell ports {label net}}, from the topology
proc bandgap::layout::instances {} {
    variable here
    set topology [bandgap::cells::read_dict [file join $here topology.tcl]]
    return [bandgap::cells::instances [dict get $topology devices]]
}

# drawing helpers, in um

proc bandgap::layout::via_stack {from to x y} {
    set order {metal1 metal2 metal3 metal4}
    set cuts {metal1 via1 metal2 via2 metal3 via3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0} {
        error "bandgap layout: no via stack from $from to $to"
    }
    for {set index $first} {$index < $last} {incr index} {
        set lower [lindex $order $index]
        set upper [lindex $order [expr {$index + 1}]]
        set cut [dict get $cuts $lower]
        set half [expr {$cut eq "via1" ? 0.13 : 0.2}]
        set pad [expr {$cut eq "via1" ? 0.2 : 0.3}]
        pohaku::rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        pohaku::rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        pohaku::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A wire of the given width along a straight run
proc bandgap::layout::segment {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    pohaku::rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# The centre of a port: the label's x centre, and the middle of the wire
# under the label at that x, which may be narrower than the label
proc bandgap::layout::port_centre {cell label} {
    variable cells
    lassign $label layer x0 y0 x1 y1
    # Magic keeps a contact's area under the contact's name, not its metals
    set carriers {metal1 {metal1 viali via1 m2contact} metal2 {metal2 via1 via2 m2contact m3contact}
        metal3 {metal3 via2 via3 m3contact m4contact} metal4 {metal4 via3 via4 m4contact m5contact}}
    set x [expr {($x0 + $x1) / 2.0}]
    set inside 0
    set low $y1
    set high $y0
    set text [bandgap::layout::read_text [file join $cells $cell.mag] cell]
    set scale [bandgap::layout::unit $text]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section in [dict get $carriers $layer]}]
        } elseif {$inside && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> rx0 ry0 rx1 ry1]} {
            set rx0 [expr {$rx0 * $scale}]
            set rx1 [expr {$rx1 * $scale}]
            set ry0 [expr {$ry0 * $scale}]
            set ry1 [expr {$ry1 * $scale}]
            if {$rx0 <= $x && $x <= $rx1 && $ry0 < $y1 && $ry1 > $y0} {
                set low [expr {min($low, $ry0)}]
                set high [expr {max($high, $ry1)}]
            }
        }
    }
    if {$high <= $low} {
        error "bandgap layout: no $layer under label at [format %.3f $x] of $cell"
    }
    # keep to the part of the wire that the label covers
    set low [expr {max($low, $y0)}]
    set high [expr {min($high, $y1)}]
    return [list $x [expr {($low + $high) / 2.0}]]
}

# Ports of an instance that are wired: name -> {net layer x y side}, x and y
# in the cell's coordinates. A port at the cell's left edge leaves along its
# own row to a column left of the cell (left), a port beside it to a column
# on the right (right), a capacitor's top plate over the cell and down its
# right side (over), and any other port straight to the channel. The PNP's
# collector and the resistors' and rings' substrate taps reach VSS through
# the substrate.
proc bandgap::layout::ports {instance entry box} {
    set cell [dict get $entry cell]
    set labels [bandgap::layout::labels $cell]
    set ports {}
    dict for {label net} [dict get $entry ports] {
        if {($cell eq "pnp_array" && $label eq "C") || ([string match res_array* $cell] && $label eq "SUB")} {
            continue
        }
        if {![dict exists $labels $label]} {
            error "bandgap layout: $cell has no port $label for $instance"
        }
        set geometry [dict get $labels $label]
        lassign [bandgap::layout::port_centre $cell $geometry] x y
        set layer [lindex $geometry 0]
        if {[string match mim_cap* $cell] && $label eq "TOP"} {
            set side over
        } elseif {$layer eq "metal2" && [lindex $geometry 1] - [lindex $box 0] < 1.5} {
            set side left
        } else {
            set side straight
        }
        dict set ports $label [list $net $layer $x $y $side]
    }
    # Ports of a narrow cell, such as a resistor of one or two thin units,
    # lie closer than two wires, so all of them leave through columns
    variable pitch
    set straight [lmap {label port} $ports {expr {[lindex $port 4] eq "straight" ? $label : [continue]}}]
    foreach first $straight {
        foreach second $straight {
            if {$first ne $second && abs([lindex [dict get $ports $first] 2] - [lindex [dict get $ports $second] 2]) < 1.5 * $pitch} {
                foreach label $straight {
                    dict set ports $label [lreplace [dict get $ports $label] 4 4 left]
                }
                break
            }
        }
    }
    # of ports side by side, only the leftmost goes left, and the rest right
    set lefts [lsort -real -index 1 [lmap {label port} $ports {
        expr {[lindex $port 4] eq "left" ? [list $label [lindex $port 2] [lindex $port 3]] : [continue]}}]]
    foreach item $lefts {
        lassign $item label x y
        foreach other $lefts {
            lassign $other other_label other_x other_y
            if {$other_x < $x && abs($other_y - $y) < 1.0} {
                dict set ports $label [lreplace [dict get $ports $label] 4 4 right]
                break
            }
        }
    }

    # a capacitor's shield is its bottom plate's net, under the same wire
    if {[string match mim_cap* $cell] && [dict exists $labels SHIELD]} {
        lassign [dict get $ports BOT] net
        lassign [bandgap::layout::port_centre $cell [dict get $labels SHIELD]] x y
        dict set ports SHIELD [list $net metal2 $x $y shield]
    }
    return $ports
}

# Tracks of the channel from the bottom up, each a list of nets, by the
# constrained left-edge method: where a port from the top row and one from
# the bottom row of two nets share a column, the top one's net runs above
proc bandgap::layout::tracks {spans above} {
    variable pitch
    set left [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set placed {}
    set tracks {}
    while {[llength $placed] < [dict size $spans]} {
        set track {}
        set end -1e9
        foreach item $left {
            lassign $item net x0 x1
            if {$net in $placed || $x0 < $end + $pitch} {
                continue
            }
            if {$net in {VDD VSS} && [llength $track]} {
                continue
            }
            set ready 1
            foreach lower [expr {[dict exists $above $net] ? [dict get $above $net] : {}}] {
                if {$lower ni $placed} {
                    set ready 0
                }
            }
            if {!$ready} {
                continue
            }
            lappend track $net
            set end $x1
            if {$net in {VDD VSS}} {
                break
            }
        }
        if {![llength $track]} {
            set waiting [lmap item $left {expr {[lindex $item 0] in $placed ? [continue] : [lindex $item 0]}}]
            error "bandgap layout: the channel's vertical constraints form a loop among [join $waiting {, }]"
        }
        lappend tracks $track
        lappend placed {*}$track
    }
    return $tracks
}

# placing and wiring

proc bandgap::layout::build {} {
    variable top_row
    variable bottom_row
    variable rings
    variable ring_groups
    variable pitch
    variable wire
    variable rail
    variable ring_space
    variable ring_width
    variable cell_gap
    variable channel_margin

    set instances [bandgap::layout::instances]
    set rows [dict create top $top_row bottom $bottom_row]
    set listed [concat $top_row $bottom_row]
    foreach name [dict keys $instances] {
        if {[llength [lsearch -all -exact $listed $name]] != 1} {
            error "bandgap layout: instance $name is in [llength [lsearch -all -exact $listed $name]] rows, where one belongs"
        }
    }
    foreach name $listed {
        if {![dict exists $instances $name]} {
            error "bandgap layout: the floorplan names $name, which no device uses"
        }
    }

    # the ring around each cell, or around a group of cells
    set ring_of {}
    dict for {name ring} $rings {
        dict set ring_of $name [list $name {*}$ring [list $name]]
    }
    dict for {group ring} $ring_groups {
        lassign $ring generator net members
        foreach member $members {
            dict set ring_of $member [list $group $generator $net $members]
        }
    }
    set allowance [expr {$ring_space + $ring_width + 1.0}]

    # x of every cell, and the columns of its left ports
    set boxes {}
    set offsets {}
    set stubs {}
    foreach row {top bottom} {
        set cursor 0.0
        foreach name [dict get $rows $row] {
            set entry [dict get $instances $name]
            set box [bandgap::layout::cell_box [dict get $entry cell]]
            dict set boxes $name $box
            set ports [bandgap::layout::ports $name $entry $box]
            dict set instances $name wired $ports
            set lefts [lmap {label port} $ports {expr {[lindex $port 4] eq "left" ? $label : [continue]}}]
            set rights [lmap {label port} $ports {expr {[lindex $port 4] in {right over} ? $label : [continue]}}]

            set ring_left 0.0
            set ring_right 0.0
            if {[dict exists $ring_of $name]} {
                set members [lindex [dict get $ring_of $name] 3]
                if {[lindex $members 0] eq $name} {
                    set ring_left $allowance
                }
                if {[lindex $members end] eq $name} {
                    set ring_right $allowance
                }
            }
            set columns [expr {[llength $lefts] ? [llength $lefts] * $pitch + 1.0 : 0.0}]
            set cell_left [expr {$cursor + $cell_gap + $columns + $ring_left}]
            dict set offsets $name x [expr {$cell_left - [lindex $box 0]}]
            set cell_right [expr {$cell_left + [lindex $box 2] - [lindex $box 0]}]

            # the upper port goes furthest out when the channel is below
            set order [lsort -real -index 1 [lmap label $lefts {list $label [lindex [dict get $ports $label] 3]}]]
            if {$row eq "bottom"} {
                set order [lreverse $order]
            }
            set rank 0
            foreach item $order {
                set label [lindex $item 0]
                dict set instances $name column $label [expr {$cell_left - $ring_left - 1.0 - $rank * $pitch}]
                incr rank
            }
            set order [lsort -real -index 1 [lmap label $rights {list $label [lindex [dict get $ports $label] 3]}]]
            if {$row eq "bottom"} {
                set order [lreverse $order]
            }
            set rank 0
            foreach item $order {
                dict set instances $name column [lindex $item 0] [expr {$cell_right + $ring_right + 1.0 + $rank * $pitch}]
                incr rank
            }
            set cursor [expr {$cell_right + $ring_right + [llength $rights] * $pitch + 1.0}]

            dict for {label port} $ports {
                lassign $port net layer x y side
                switch -- $side {
                    straight - shield {set column [expr {$x + [dict get $offsets $name x]}]}
                    default {set column [dict get $instances $name column $label]}
                }
                if {$side ne "shield"} {
                    lappend stubs [list $net $row $column $name $label]
                }
            }
        }
    }

    # trunks and the vertical constraints between rows
    set spans {}
    foreach stub $stubs {
        lassign $stub net row x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
        }
        lassign [dict get $spans $net] x0 x1
        dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
    set above {}
    foreach upper $stubs {
        lassign $upper net_top row_top x_top
        if {$row_top ne "top"} {
            continue
        }
        foreach lower $stubs {
            lassign $lower net_bottom row_bottom x_bottom
            if {$row_bottom eq "bottom" && $net_top ne $net_bottom && abs($x_top - $x_bottom) < $pitch} {
                dict lappend above $net_top $net_bottom
            }
        }
    }
    set tracks [bandgap::layout::tracks $spans $above]
    set y $channel_margin
    set trunk_y {}
    set trunk_width {}
    foreach track $tracks {
        set width [expr {[lindex $track 0] in {VDD VSS} ? $rail : $wire}]
        set y [expr {$y + $width / 2.0}]
        foreach net $track {
            dict set trunk_y $net $y
            dict set trunk_width $net $width
        }
        set y [expr {$y + $width / 2.0 + $pitch - $wire}]
    }
    set channel [expr {$y + $channel_margin}]
    return [list instances $instances boxes $boxes offsets $offsets stubs $stubs \
        spans $spans trunk_y $trunk_y trunk_width $trunk_width channel $channel ring_of $ring_of rows $rows]
}

# Draws the top cell from a plan of bandgap::layout::build
proc bandgap::layout::draw {plan} {
    variable out
    variable library
    variable wire
    variable ring_space
    variable ring_width
    variable channel_margin

    set instances [dict get $plan instances]
    set channel [dict get $plan channel]
    set trunk_y [dict get $plan trunk_y]
    file mkdir $out

    # rows about the channel, whose bottom is at y = 0
    set placed {}
    set rows [dict get $plan rows]
    foreach row {top bottom} {
        foreach name [dict get $rows $row] {
            lassign [dict get $plan boxes $name] bx0 by0 bx1 by1
            set ring [expr {[dict exists [dict get $plan ring_of] $name] ? $ring_space + $ring_width + 1.0 : 0.0}]
            set x [dict get $plan offsets $name x]
            if {$row eq "top"} {
                set y [expr {$channel + $channel_margin + $ring - $by0}]
            } else {
                set y [expr {-$channel_margin - $ring - $by1}]
            }
            dict set placed $name [list $x $y]
        }
    }

    load bandgap -silent
    select top cell
    erase *
    box values 0 0 0 0
    dict for {name offset} $placed {
        lassign $offset x y
        lassign [dict get $plan boxes $name] bx0 by0
        getcell [dict get $instances $name cell] child ll parent [pohaku::snap [expr {$x + $bx0}]]um [pohaku::snap [expr {$y + $by0}]]um
        identify $name
    }

    # guard rings, drawn by their generators around the placed cells
    foreach ring [lsort -unique [dict values [dict get $plan ring_of]]] {
        lassign $ring group generator net members
        set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
        foreach member $members {
            lassign [dict get $plan boxes $member] bx0 by0 bx1 by1
            lassign [dict get $placed $member] dx dy
            set x0 [expr {min($x0, $bx0 + $dx)}]
            set y0 [expr {min($y0, $by0 + $dy)}]
            set x1 [expr {max($x1, $bx1 + $dx)}]
            set y1 [expr {max($y1, $by1 + $dy)}]
        }
        set inner [lmap value [list [expr {$x0 - $ring_space}] [expr {$y0 - $ring_space}] \
            [expr {$x1 + $ring_space}] [expr {$y1 + $ring_space}]] {pohaku::snap $value}]
        set cell ring_$group
        set params [dict merge [${generator}::defaults] [list inner $inner width $ring_width]]
        pohaku::build $generator $cell $params $library
        load bandgap -silent
        getcell $cell child 0 0 parent 0 0
        identify $cell
        if {$generator eq "nwell_ring"} {
            # WELL sits on the ring's bottom side, under the cell's own bulk wire
            set middle [expr {([lindex $inner 0] + [lindex $inner 2]) / 2.0}]
            bandgap::layout::via_stack metal1 metal3 $middle [expr {[lindex $inner 1] - $ring_width / 2.0}]
        }
    }
    load bandgap -silent

    # ports down or up into the channel
    set columns_x {}
    foreach name [dict keys $placed] {
        lassign [dict get $placed $name] dx dy
        set row [expr {$name in [dict get $rows top] ? "top" : "bottom"}]
        lassign [dict get $plan boxes $name] bx0 by0 bx1 by1
        dict for {label port} [dict get $instances $name wired] {
            lassign $port net layer x y side
            set x [expr {$x + $dx}]
            set y [expr {$y + $dy}]
            set target [dict get $trunk_y $net]
            switch -- $side {
                straight {
                    bandgap::layout::via_stack $layer metal3 $x $y
                    set column $x
                    set start $y
                }
                shield {
                    bandgap::layout::via_stack $layer metal3 $x $y
                    continue
                }
                left - right {
                    if {$side eq "right"} {
                        # clear of the port on its left
                        bandgap::layout::segment $layer $x $y [expr {$x + 0.5}] $y 0.6
                        set x [expr {$x + 0.5}]
                    }
                    bandgap::layout::via_stack $layer metal3 $x $y
                    set column [dict get $instances $name column $label]
                    bandgap::layout::segment metal3 $column $y $x $y $wire
                    set start $y
                }
                over {
                    # over the capacitor's top, then down beside it
                    set column [dict get $instances $name column $label]
                    set start [expr {$by1 + $dy + 1.5}]
                    bandgap::layout::segment metal4 $x $y $x $start $wire
                    bandgap::layout::segment metal4 $x $start $column $start $wire
                    bandgap::layout::via_stack metal3 metal4 $column $start
                }
            }
            bandgap::layout::segment metal3 $column $start $column $target $wire
            bandgap::layout::via_stack metal3 metal4 $column $target
        }
    }

    # The nodes between resistor units, named in the top cell as in the
    # schematic, because the flat extraction keeps only the top cell's names
    # and the benches set those nodes before the operating point
    dict for {name offset} $placed {
        set cell [dict get $instances $name cell]
        if {![string match res_array* $cell]} {
            continue
        }
        lassign $offset dx dy
        dict for {label geometry} [bandgap::layout::labels $cell] {
            if {[dict exists $instances $name ports $label]} {
                continue
            }
            lassign $geometry layer x0 y0 x1 y1
            pohaku::area [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
            label $label FreeSans 0.3um 0 0 0 c $layer
        }
    }

    # trunks, with the block's ports on them
    set pins {VDD 1 VSS 2 VREF 3 VCORE 4}
    foreach net [lsort [dict keys [dict get $plan spans]]] {
        lassign [dict get $plan spans $net] x0 x1
        set y [dict get $trunk_y $net]
        set width [dict get $plan trunk_width $net]
        bandgap::layout::segment metal4 $x0 $y $x1 $y $width
        if {$net in {VDD VSS VREF VCORE}} {
            pohaku::pin $net metal4 [dict get $pins $net] [expr {$x0 - $wire / 2.0}] [expr {$y - $wire / 2.0}] \
                [expr {$x0 + $wire / 2.0}] [expr {$y + $wire / 2.0}]
        } else {
            # inner nets are named too, so that extraction names a short
            pohaku::area [expr {$x0 - $wire / 2.0}] [expr {$y - $wire / 2.0}] [expr {$x0 + $wire / 2.0}] [expr {$y + $wire / 2.0}]
            label $net FreeSans 0.3um 0 0 0 c metal4
        }
    }

    select top cell
    save [file join $library bandgap.mag]
    return $placed
}

# Sources the generators, draws the top cell, and writes it as .mag and GDS
# into build/bandgap. Magic goes on after an error in a script and exits
# with 0, so the status is given to exit.
proc bandgap::layout::main {} {
    variable root
    variable cells
    variable out
    variable library
    foreach file [lsort [glob -directory [file join $root lib] *.tcl]] {
        if {[file tail $file] ni {build.tcl cells.tcl}} {
            uplevel #0 [list source $file]
        }
    }
    uplevel #0 [list source [file join $root blocks bandgap cells.tcl]]
    cd $root
    # drawn afresh: an old top cell would load its old rings with it
    foreach path [glob -nocomplain [file join $library bandgap.mag] [file join $library ring_*]] {
        file delete $path
    }
    drc off
    addpath $cells
    addpath $out
    if {[catch {
        set plan [bandgap::layout::build]
        bandgap::layout::draw $plan
        load bandgap -silent
        select top cell
        gds write [file join $out bandgap.gds]
        puts "bandgap layout: [dict size [dict get $plan instances]] instances, channel [format %.1f [dict get $plan channel]] um, [llength [dict keys [dict get $plan spans]]] nets"
    } message]} {
        puts stderr "bandgap layout: $message\n$::errorInfo"
        exit 1
    }
    exit 0
}

if {![info exists ::env(BANDGAP_LAYOUT_LIBRARY)]} {
    bandgap::layout::main
}
