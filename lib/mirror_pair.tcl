# Interdigitated MOS devices on one centroid, with end dummies and a tap ring

namespace eval mirror_pair {
    variable table {
        {kit     kit}
        {w       real 0.42 25.0}
        {l       real 0.15 20.0}
        {fingers int  1 8}
        {devices int  1 6}
        {dummies int  1 4}
        {stack   int  1 4}
    }
    variable choices {
        device {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
        gate   {shared split}
        source {common separate}
    }
    # shortest gate of the kit's model bins
    variable shortest {nfet_01v8 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35}
    variable longest_pattern 16
    variable most_gates 64

    # Magic layers: diffusion, its contact, gate, tap, tap contact, well
    variable layers {
        nfet_01v8     {ndiff ndiffc nfet    psubdiff psubdiffcont {}}
        pfet_01v8     {pdiff pdiffc pfet    nsubdiff nsubdiffcont nwell}
        pfet_01v8_lvt {pdiff pdiffc pfetlvt nsubdiff nsubdiffcont nwell}
    }

    # row geometry, in um
    variable strip 0.5
    variable gap 0.3
    variable endcap 0.13
    # poly contact centre above the diffusion, and the head around it
    variable head_centre 0.4
    variable head 0.33
    variable track_width 0.5
    variable track_pitch 1.0
    variable clearance 0.6
    variable tap_space 0.3
    variable tap_width 0.5
    # n-well enclosure of the n-tap ring
    variable well_margin 0.18
}

proc mirror_pair::defaults {} {
    return {kit sky130 device nfet_01v8 w 2.0 l 8.0 fingers 2 devices 2 pattern ABBA gate shared source separate dummies 1 stack 1}
}

proc mirror_pair::letters {count} {
    return [lrange {A B C D E F G H} 0 [expr {$count - 1}]]
}

proc mirror_pair::check {params} {
    variable table
    variable choices
    variable shortest
    variable longest_pattern
    variable most_gates
    if {[catch {dict size $params}]} {
        error "mirror_pair: the parameters are not a Tcl dict"
    }

    # named choices and the pattern, which check_params cannot judge
    foreach {key options} $choices {
        if {![dict exists $params $key]} {
            error "mirror_pair: parameter '$key' is missing"
        }
        set value [dict get $params $key]
        if {$value ni $options} {
            error "mirror_pair: parameter '$key' must be one of [join $options {, }], not '$value'"
        }
    }
    if {![dict exists $params pattern]} {
        error "mirror_pair: parameter 'pattern' is missing"
    }
    pohaku::check_params mirror_pair $table [dict remove $params {*}[dict keys $choices] pattern]

    set device [dict get $params device]
    foreach key {w l} {
        if {![pohaku::on_grid [dict get $params $key]]} {
            error "mirror_pair: $key [dict get $params $key] is off the $pohaku::grid um grid"
        }
    }
    set l [dict get $params l]
    if {$l < [dict get $shortest $device]} {
        error "mirror_pair: l = $l is below the shortest $device gate of the kit's models, [dict get $shortest $device] um"
    }

    set pattern [dict get $params pattern]
    set count [string length $pattern]
    if {$count < 1 || $count > $longest_pattern || ![string is alpha -strict $pattern]} {
        error "mirror_pair: parameter 'pattern' must be 1 to $longest_pattern letters, not '$pattern'"
    }
    set letters [mirror_pair::letters [dict get $params devices]]
    foreach letter [split $pattern ""] {
        if {$letter ni $letters} {
            error "mirror_pair: pattern letter '$letter' names no device; devices [dict get $params devices] gives [join $letters {, }]"
        }
    }
    foreach letter $letters {
        if {[string first $letter $pattern] < 0} {
            error "mirror_pair: device $letter has no unit in the pattern '$pattern'"
        }
    }
    if {$pattern ne [string reverse $pattern]} {
        error "mirror_pair: pattern '$pattern' is not symmetric about its centre, so the devices would not share one centroid"
    }
    set gates [expr {$count * [dict get $params fingers] * [dict get $params stack]}]
    if {$gates > $most_gates} {
        error "mirror_pair: the row holds $gates gates (pattern x fingers x stack), more than $most_gates"
    }
    return $params
}

# nets

proc mirror_pair::source_net {params device} {
    if {[dict get $params source] eq "common"} {
        return S
    }
    return S$device
}

proc mirror_pair::gate_net {params device} {
    if {[dict get $params gate] eq "shared"} {
        return G
    }
    return G$device
}

proc mirror_pair::ports {params} {
    set count [dict get $params devices]
    set drains {}
    set sources {}
    set gates {}
    for {set device 1} {$device <= $count} {incr device} {
        lappend drains D$device
        lappend sources [mirror_pair::source_net $params $device]
        lappend gates [mirror_pair::gate_net $params $device]
    }
    return [concat $drains [lsort -unique -dictionary $sources] [lsort -unique -dictionary $gates] B]
}

# the row

# One unit as columns from left to right: {strip NET} for a source or drain,
# {strip {}} between the gates of a stack, and {gate NET DEVICE}
proc mirror_pair::unit {params device flipped} {
    set ends [list [mirror_pair::source_net $params $device] D$device]
    if {$flipped} {
        set ends [lreverse $ends]
    }
    set gate [mirror_pair::gate_net $params $device]
    set columns [list [list strip [lindex $ends 0]]]
    for {set finger 1} {$finger <= [dict get $params fingers]} {incr finger} {
        for {set series 1} {$series <= [dict get $params stack]} {incr series} {
            if {$series > 1} {
                lappend columns {strip {}}
            }
            lappend columns [list gate $gate $device]
        }
        lappend columns [list strip [lindex $ends [expr {$finger % 2}]]]
    }
    return $columns
}

proc mirror_pair::dummy_columns {params} {
    set columns {{strip B}}
    for {set i 0} {$i < [dict get $params dummies]} {incr i} {
        lappend columns {gate B 0} {strip B}
    }
    return $columns
}

# The whole row as columns, with {break} where the diffusion is cut. Units of
# the left half turn so that they share an end with their left neighbour where
# they can, else so that a source ends them; the right half mirrors the left.
proc mirror_pair::columns {params} {
    set pattern [split [dict get $params pattern] ""]
    set letters [mirror_pair::letters [dict get $params devices]]
    set count [llength $pattern]
    set half [expr {($count + 1) / 2}]
    set units {}
    set previous ""
    for {set i 0} {$i < $half} {incr i} {
        set device [expr {[lsearch $letters [lindex $pattern $i]] + 1}]
        set normal [mirror_pair::unit $params $device 0]
        set flipped [mirror_pair::unit $params $device 1]
        if {[lindex $normal 0 1] eq $previous} {
            set unit $normal
        } elseif {[lindex $flipped 0 1] eq $previous} {
            set unit $flipped
        } elseif {[lindex $flipped end 1] eq [mirror_pair::source_net $params $device]} {
            set unit $flipped
        } else {
            set unit $normal
        }
        lappend units $unit
        set previous [lindex $unit end 1]
    }
    for {set i [expr {$count - $half - 1}]} {$i >= 0} {incr i -1} {
        lappend units [lreverse [lindex $units $i]]
    }

    set columns [mirror_pair::dummy_columns $params]
    set previous B
    foreach unit $units {
        if {[lindex $unit 0 1] eq $previous} {
            set unit [lrange $unit 1 end]
        } else {
            lappend columns {break}
        }
        lappend columns {*}$unit
        set previous [lindex $unit end 1]
    }
    lappend columns {break} {*}[mirror_pair::dummy_columns $params]
    return $columns
}

# drawing

proc mirror_pair::draw {params} {
    variable layers
    variable strip
    variable gap
    variable endcap
    variable head_centre
    variable head
    variable track_width
    variable track_pitch
    variable clearance
    variable tap_space
    variable tap_width
    variable well_margin
    lassign [dict get $layers [dict get $params device]] diff contact gate_layer tap tap_contact well
    set w [dict get $params w]
    set l [dict get $params l]

    # Two tap rows run the length of the cell, just below the endcaps and just
    # above the gate heads, because every diffusion must lie within 15 um of
    # a tap (LU.2 and LU.3). That is what limits w to 25 um.
    set tap_low [expr {-$endcap - $tap_space - $tap_width}]
    set tap_high [expr {$w + $head_centre + $head / 2.0 + $tap_space}]

    # tracks, drains and sources below the row, gates above
    set below {}
    set above {}
    foreach net [mirror_pair::ports $params] {
        switch -glob -- $net {
            D* - S* { lappend below $net }
            G* { lappend above $net }
        }
    }
    set tracks {}
    set top [expr {$tap_low - $clearance}]
    foreach net $below {
        dict set tracks $net [list [expr {$top - $track_width}] $top]
        set top [expr {$top - $track_pitch}]
    }
    set bottom [expr {$tap_high + $tap_width + $clearance}]
    foreach net $above {
        dict set tracks $net [list $bottom [expr {$bottom + $track_width}]]
        set bottom [expr {$bottom + $track_pitch}]
    }
    set low [expr {$top + $track_pitch - $track_width - $clearance}]
    set high [expr {$bottom - $track_pitch + $track_width + $clearance}]

    # columns along the row
    set x 0.0
    set start 0.0
    set diffusions {}
    set strips {}
    set gates {}
    foreach column [mirror_pair::columns $params] {
        switch -- [lindex $column 0] {
            strip {
                lappend strips [list $x [lindex $column 1]]
                set x [expr {$x + $strip}]
            }
            gate {
                lappend gates [list $x [lindex $column 1]]
                set x [expr {$x + $l}]
            }
            break {
                lappend diffusions [list $start $x]
                set x [expr {$x + $gap}]
                set start $x
            }
        }
    }
    lappend diffusions [list $start $x]
    set right $x

    # ring, inner edge at the clearance around rows and tracks
    set x0 [expr {-$clearance - $tap_width}]
    set y0 [expr {$low - $tap_width}]
    set x1 [expr {$right + $clearance + $tap_width}]
    set y1 [expr {$high + $tap_width}]
    if {$well ne ""} {
        pohaku::rect $well [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
            [expr {$x1 + $well_margin}] [expr {$y1 + $well_margin}]
    }
    pohaku::tap_ring $tap $tap_contact $x0 $y0 $x1 $y1 $tap_width
    set inner_left [expr {$x0 + $tap_width}]
    set inner_right [expr {$x1 - $tap_width}]
    foreach y [list $tap_low $tap_high] {
        pohaku::rect $tap $inner_left $y $inner_right [expr {$y + $tap_width}]
        pohaku::rect $tap_contact [expr {$inner_left + 0.12}] [expr {$y + 0.12}] \
            [expr {$inner_right - 0.12}] [expr {$y + $tap_width - 0.12}]
        pohaku::rect locali $inner_left $y $inner_right [expr {$y + $tap_width}]
    }

    foreach diffusion $diffusions {
        lassign $diffusion a b
        pohaku::rect $diff $a 0 $b $w
    }

    # sources and drains, down to the net's track or a dummy's tap row
    foreach item $strips {
        lassign $item sx net
        if {$net eq ""} {
            continue
        }
        pohaku::rect $contact [expr {$sx + 0.165}] 0.08 [expr {$sx + 0.335}] [expr {$w - 0.08}]
        pohaku::rect locali [expr {$sx + 0.125}] 0 [expr {$sx + 0.375}] $w
        pohaku::rect viali [expr {$sx + 0.165}] 0.08 [expr {$sx + 0.335}] [expr {$w - 0.08}]
        if {$net eq "B"} {
            set end $tap_low
        } else {
            lassign [dict get $tracks $net] end track_top
        }
        pohaku::rect metal1 [expr {$sx + 0.1}] $end [expr {$sx + 0.4}] [expr {$w - 0.02}]
        set middle [expr {$end + $track_width / 2.0}]
        if {$net eq "B"} {
            pohaku::rect viali [expr {$sx + 0.165}] [expr {$middle - 0.085}] [expr {$sx + 0.335}] [expr {$middle + 0.085}]
        } else {
            pohaku::rect via1 [expr {$sx + 0.12}] [expr {$middle - 0.13}] [expr {$sx + 0.38}] [expr {$middle + 0.13}]
        }
    }

    # gates, with a contact head up to the net's track or a dummy's tap row
    set centre_y [expr {$w + $head_centre}]
    set head_width [expr {max($l, $head)}]
    foreach item $gates {
        lassign $item gx net
        set centre [pohaku::snap [expr {$gx + $l / 2.0}]]
        pohaku::rect $gate_layer $gx 0 [expr {$gx + $l}] $w
        pohaku::rect poly $gx -$endcap [expr {$gx + $l}] 0
        pohaku::rect poly $gx $w [expr {$gx + $l}] $centre_y
        pohaku::rect poly [expr {$centre - $head_width / 2.0}] [expr {$centre_y - $head / 2.0}] \
            [expr {$centre + $head_width / 2.0}] [expr {$centre_y + $head / 2.0}]
        pohaku::rect polycont [expr {$centre - 0.085}] [expr {$centre_y - 0.085}] \
            [expr {$centre + 0.085}] [expr {$centre_y + 0.085}]
        pohaku::rect locali [expr {$centre - $head / 2.0}] [expr {$centre_y - $head / 2.0}] \
            [expr {$centre + $head / 2.0}] [expr {$centre_y + $head / 2.0}]
        pohaku::rect viali [expr {$centre - 0.085}] [expr {$centre_y - 0.085}] \
            [expr {$centre + 0.085}] [expr {$centre_y + 0.085}]
        if {$net eq "B"} {
            set end [expr {$tap_high + $tap_width}]
        } else {
            lassign [dict get $tracks $net] track_bottom end
        }
        pohaku::rect metal1 [expr {$centre - 0.145}] [expr {$centre_y - 0.145}] [expr {$centre + 0.145}] $end
        set middle [expr {$end - $track_width / 2.0}]
        if {$net eq "B"} {
            pohaku::rect viali [expr {$centre - 0.085}] [expr {$middle - 0.085}] [expr {$centre + 0.085}] [expr {$middle + 0.085}]
        } else {
            pohaku::rect via1 [expr {$centre - 0.13}] [expr {$middle - 0.13}] [expr {$centre + 0.13}] [expr {$middle + 0.13}]
        }
    }

    # tracks on metal 2, each labelled at its left end
    set index 0
    foreach net [mirror_pair::ports $params] {
        incr index
        if {$net eq "B"} {
            set middle [expr {$right / 2.0}]
            pohaku::pin B metal1 $index [expr {$middle - 0.3}] $y0 [expr {$middle + 0.3}] [expr {$y0 + $tap_width}]
            continue
        }
        lassign [dict get $tracks $net] t0 t1
        pohaku::rect metal2 [expr {-$clearance / 2.0}] $t0 [expr {$right + $clearance / 2.0}] $t1
        pohaku::pin $net metal2 $index [expr {-$clearance / 2.0}] $t0 [expr {-$clearance / 2.0 + 0.6}] $t1
    }
}

# netlist

proc mirror_pair::netlist {cell params} {
    set model sky130_fd_pr__[dict get $params device]
    set size "w=[dict get $params w] l=[dict get $params l]"
    set stack [dict get $params stack]
    set lines [list ".subckt $cell [join [mirror_pair::ports $params]]"]

    set letters [mirror_pair::letters [dict get $params devices]]
    set pattern [split [dict get $params pattern] ""]
    for {set device 1} {$device <= [llength $letters]} {incr device} {
        set source [mirror_pair::source_net $params $device]
        set gate [mirror_pair::gate_net $params $device]
        set units [llength [lsearch -all $pattern [lindex $letters [expr {$device - 1}]]]]
        set fingers [expr {$units * [dict get $params fingers]}]
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set name XM${device}_$finger
            if {$stack == 1} {
                lappend lines "$name D$device $gate $source B $model $size"
                continue
            }
            # a stacked finger: gates in series from source to drain
            set lower $source
            for {set series 1} {$series <= $stack} {incr series} {
                set upper [expr {$series == $stack ? "D$device" : "M${device}_${finger}_$series"}]
                lappend lines "${name}_$series $upper $gate $lower B $model $size"
                set lower $upper
            }
        }
    }
    for {set dummy 1} {$dummy <= 2 * [dict get $params dummies]} {incr dummy} {
        lappend lines "XDUMMY$dummy B B B B $model $size"
    }
    lappend lines ".ends $cell"
    return "[pohaku::netlist_header mirror_pair $cell $params][join $lines \n]\n"
}
