# res_xhigh_po array: unit segments side by side, joined into resistors on metal

source [file join [file dirname [info script]] sub_ring.tcl]

namespace eval res_array {
    variable table {
        {kit     kit}
        {width   real 0.35 5.73}
        {length  real 1.0 200.0}
        {units   int  1 200}
        {dummies int  1 4}
    }
    variable widths {0.35 0.69 1.41 2.85 5.73}
    # the shortest l of a unit, and of a short unit in 'lengths'
    variable shortest 1.0
    # characters of the parameters on one line
    variable longest 2000

    # segment geometry, in um
    variable head 2.16
    variable spacing 0.48
    # Magic extracts l as the drawn body plus this
    variable body_offset 0.16
    variable ring_width 0.5
    variable ring_clearance 0.5
    # Magic's GDS output draws the p+ implant this far around the tap ring,
    # outside the drawn cell
    variable implant 0.125

    # Tracks run on metal 2 in the channels above and below the heads. The
    # track is 0.06 um wider than its vias, for Magic's met2.5 rule.
    variable track_width 0.38
    variable via_size 0.32
    variable track_pitch 0.68
    variable track_gap 0.2
    # track length past the outer vias
    variable track_end 0.29
    variable channel_gap 0.3
}

# the kit's res_xhigh_po model at tt

# The terms of one unit's value, read from the kit's own files in folder (the
# continuous models): the sheet, the length and width offsets, the narrowing
# below a threshold width and the head term. The voltage terms of the body
# are left out, because they are 1 with no voltage across it.
proc res_array::read_model {folder} {
    set texts {}
    foreach file {sky130.lib.spice models_resistors.spice} {
        set path [file join $folder $file]
        if {[catch {open $path} channel]} {
            error "res_array: the kit's model file $path cannot be read"
        }
        dict set texts $file [read $channel]
        close $channel
    }
    # Braces in the patterns are written as hex escapes, to keep the braces
    # of this body balanced
    set number {([-+0-9.eE]+)}
    set open {\x7b}
    set close {\x7d}

    # parameter files and corner factor of the tt section
    set library [string map {" " "" "\t" ""} [dict get $texts sky130.lib.spice]]
    if {![regexp {\n\.libtt\n(.*?)\n\.endl} $library -> section]} {
        error "res_array: the kit's sky130.lib.spice has no tt section"
    }
    if {![regexp "\\.paramcorner_factor=$number" $section -> corner_factor]} {
        error "res_array: the tt section of the kit's sky130.lib.spice sets no corner_factor"
    }
    set parameters {}
    foreach kind {fet res} {
        if {![regexp "\\.include(?:continuous/)?(parameters_${kind}_\\w+\\.spice)" $section -> file]} {
            error "res_array: the tt section of the kit's sky130.lib.spice includes no parameters_${kind} file"
        }
        set path [file join $folder $file]
        if {[catch {open $path} channel]} {
            error "res_array: the kit's parameter file $path cannot be read"
        }
        append parameters [string map {" " "" "\t" ""} [read $channel]]
        close $channel
    }
    set model [dict create]
    foreach {key name} {
        sheet sw_sky130_fd_pr__res_xhigh_po_rs
        head_factor sw_poly_head_res
        polycd sw_polycd
    } {
        if {![regexp "\\.param$name=$open$number\\+corner_factor\\*$number$close" $parameters -> value step]} {
            error "res_array: the kit's tt parameters set no $name of the form value+corner_factor*step"
        }
        dict set model $key [expr {$value + $corner_factor * $step}]
    }

    # equations of the subcircuit
    set text [dict get $texts models_resistors.spice]
    if {![regexp {\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)\.ends\s+sky130_fd_pr__res_xhigh_po\M} $text -> body]} {
        error "res_array: the kit's models_resistors.spice holds no sky130_fd_pr__res_xhigh_po"
    }
    set body [string map {" " "" "\t" ""} $body]
    set forms [list \
        length_offset "leff=${open}l-$number$close" \
        width_offset "weff=${open}w-$number\\+2\\*sw_polycd$close" \
        head "rhead0=$open$number/\\(weff-$number\\*max\\($number-w,0\\)\\+$number\\)$close" \
        body "rbody0=${open}sw_sky130_fd_pr__res_xhigh_po_rs\\*leff/\\(weff-$number\\*max\\($number-w,0\\)\\)$close" \
        head_variation "rhead=${open}rhead0\\*sw_poly_head_res\\*\\(1\\+" \
        body_variation "rbody=${open}rbody0\\*\\(1\\+"]
    foreach {key form} $forms {
        set match [regexp -inline $form $body]
        if {![llength $match]} {
            error "res_array: the kit's sky130_fd_pr__res_xhigh_po has no $key term of the form $form"
        }
        set values [lrange $match 1 end]
        switch -- $key {
            length_offset - width_offset {
                dict set model $key [lindex $values 0]
            }
            head {
                lassign $values ohms narrowing threshold width
                dict set model head_ohms $ohms
                dict set model head_narrowing $narrowing
                dict set model head_threshold $threshold
                dict set model head_width $width
            }
            body {
                lassign $values narrowing threshold
                dict set model body_narrowing $narrowing
                dict set model body_threshold $threshold
            }
        }
    }
    dict for {key value} $model {
        if {![string is double -strict $value]} {
            error "res_array: the kit's res_xhigh_po term $key reads '$value', not a number"
        }
    }
    return $model
}

# The model of $PDK_ROOT, read once
proc res_array::kit_model {} {
    variable model
    if {![info exists model]} {
        global env
        if {![info exists env(PDK_ROOT)]} {
            error "res_array: PDK_ROOT is not set, so the kit's res_xhigh_po model cannot be read"
        }
        set model [res_array::read_model [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]]
    }
    return $model
}

# One unit's value at tt in Ohm, body and both heads, for l in um as the
# netlist gives it
proc res_array::unit_ohms {width length {model ""}} {
    if {$model eq ""} {
        set model [res_array::kit_model]
    }
    foreach value [list $width $length] {
        if {![string is double -strict $value]} {
            error "res_array: a unit's width and length must be numbers, not '$width' and '$length'"
        }
    }
    dict with model {
        set effective [expr {$width - $width_offset + 2 * $polycd}]
        set head [expr {$head_factor * $head_ohms
            / ($effective - $head_narrowing * max($head_threshold - $width, 0) + $head_width)}]
        set body [expr {$sheet * ($length - $length_offset)
            / ($effective - $body_narrowing * max($body_threshold - $width, 0))}]
    }
    return [expr {$body + 2 * $head}]
}

# The unit length l, on the grid, that gives one unit of that width the value
proc res_array::unit_length {width ohms {model ""}} {
    if {![string is double -strict $ohms]} {
        error "res_array: a unit's value must be a number of Ohm, not '$ohms'"
    }
    if {$model eq ""} {
        set model [res_array::kit_model]
    }
    # the value is linear in l, and the heads alone are left where the body
    # has no length
    set per_um [expr {[res_array::unit_ohms $width 2.0 $model] - [res_array::unit_ohms $width 1.0 $model]}]
    set heads [res_array::unit_ohms $width [dict get $model length_offset] $model]
    if {$ohms <= $heads} {
        error [format "res_array: %s Ohm is no more than the two heads of a %s um unit, %.1f Ohm" $ohms $width $heads]
    }
    return [pohaku::snap [expr {[dict get $model length_offset] + ($ohms - $heads) / $per_um}]]
}

proc res_array::defaults {} {
    return {kit sky130 width 1.41 length 10.0 units 27 dummies 1 resistors {RS1 series 1 RS2 series 2 R1 parallel {7 20} R2 series {3-6 8-19 21-24} RS3 series 25 RS4 series 26 RS5 series 27} matched {R1 R2}}
}

proc res_array::check {params} {
    variable table
    variable widths
    variable longest
    if {[catch {dict size $params}]} {
        error "res_array: the parameters are not a Tcl dict"
    }
    foreach key {resistors matched} {
        if {![dict exists $params $key]} {
            error "res_array: parameter '$key' is missing"
        }
    }
    pohaku::check_params res_array $table [dict remove $params resistors matched lengths]

    set width [dict get $params width]
    if {[lsearch -real $widths $width] < 0} {
        error "res_array: width $width is not one of the kit's widths [join $widths {, }] um"
    }
    set length [dict get $params length]
    if {![pohaku::on_grid $length]} {
        error "res_array: length $length is off the $pohaku::grid um grid"
    }
    set short [res_array::short_units $params]
    set resistors [res_array::resistors $params]
    res_array::check_short $short $resistors
    res_array::check_matched $params $resistors

    # An empty 'lengths' is dropped, so that the cell and its netlist are
    # those of the same parameters without it
    set keys {resistors matched}
    if {[dict size $short]} {
        lappend keys lengths
    } else {
        dict unset params lengths
    }
    # one line each, for the netlist's title and the cell's properties
    foreach key $keys {
        dict set params $key [string trim [regsub -all {\s+} [dict get $params $key] " "]]
    }

    # Magic's command line takes 2048 characters, and build keeps
    # the parameters as a cell property with one command.
    if {[string length $params] > $longest} {
        error "res_array: the parameters take [string length $params] characters on one line, more than the $longest that the cell can keep"
    }
    return $params
}

# The units drawn shorter than 'length', as a dict of unit number to its l,
# from parameter 'lengths'; empty when the key is absent or empty. Each unit
# may be named once, with an l on the grid from the shortest unit up to, but
# not including, 'length'.
proc res_array::short_units {params} {
    variable shortest
    if {![dict exists $params lengths]} {
        return {}
    }
    set text [dict get $params lengths]
    if {[catch {llength $text} count] || $count % 2} {
        error "res_array: parameter 'lengths' is not a Tcl dict of unit numbers and lengths: '$text'"
    }
    set units [dict get $params units]
    set length [dict get $params length]
    set short {}
    foreach {item value} $text {
        if {![regexp {^[0-9]+$} $item]} {
            error "res_array: parameter 'lengths' has a garbled unit '$item'"
        }
        scan $item %d unit
        if {$unit < 1 || $unit > $units} {
            error "res_array: parameter 'lengths' names unit $unit, but the units drawn are 1 to $units"
        }
        if {[dict exists $short $unit]} {
            error "res_array: parameter 'lengths' names unit $unit twice"
        }
        # NaN passes 'string is double' and every comparison
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "res_array: the length of unit $unit in 'lengths' must be a number, not '$value'"
        }
        if {$value < $shortest} {
            error "res_array: the length $value of unit $unit in 'lengths' is below $shortest, the shortest unit"
        }
        if {$value >= $length} {
            error "res_array: the length $value of unit $unit in 'lengths' is not below 'length' $length; a unit of full length needs no entry"
        }
        if {![pohaku::on_grid $value]} {
            error "res_array: the length $value of unit $unit in 'lengths' is off the $pohaku::grid um grid"
        }
        dict set short $unit $value
    }
    return $short
}

# A short unit must belong to a series resistor. The units of a parallel
# resistor stay equal, and a unit that no resistor names is drawn as a dummy
# of full length.
proc res_array::check_short {short resistors} {
    set owner {}
    foreach row $resistors {
        lassign $row name mode numbers
        foreach unit $numbers {
            dict set owner $unit [list $name $mode]
        }
    }
    foreach unit [lsort -integer [dict keys $short]] {
        if {![dict exists $owner $unit]} {
            error "res_array: unit $unit has a length in 'lengths', but no resistor names it"
        }
        lassign [dict get $owner $unit] name mode
        if {$mode ne "series"} {
            error "res_array: unit $unit of parallel resistor '$name' has a length in 'lengths', but only units of a series resistor may be short"
        }
    }
}

# Expands one unit list: numbers and ranges such as 3-6 or 6-3, in chain order
proc res_array::expand {name text units} {
    if {[catch {llength $text} count]} {
        error "res_array: resistor '$name' has a garbled unit list '$text'"
    }
    if {$count == 0} {
        error "res_array: resistor '$name' has no unit"
    }
    set numbers {}
    foreach item $text {
        if {[regexp {^([0-9]+)$} $item -> first]} {
            set last $first
        } elseif {![regexp {^([0-9]+)-([0-9]+)$} $item -> first last]} {
            error "res_array: resistor '$name' has a garbled unit '$item'"
        }
        foreach end {first last} {
            scan [set $end] %d $end
            if {[set $end] < 1 || [set $end] > $units} {
                error "res_array: resistor '$name' names unit [set $end], but the units drawn are 1 to $units"
            }
        }
        set step [expr {$last >= $first ? 1 : -1}]
        for {set unit $first} {$unit != $last + $step} {incr unit $step} {
            lappend numbers $unit
        }
    }
    return $numbers
}

# The connection list as {name mode units} rows with the units expanded
proc res_array::resistors {params} {
    set text [dict get $params resistors]
    set units [dict get $params units]
    if {[catch {llength $text} count]} {
        error "res_array: parameter 'resistors' is not a Tcl list: '$text'"
    }
    if {$count == 0} {
        error "res_array: parameter 'resistors' is empty"
    }
    if {$count % 3} {
        error "res_array: parameter 'resistors' must hold a name, series or parallel, and units for each resistor, not '$text'"
    }
    set rows {}
    set owner {}
    set ports {SUB}
    foreach {name mode list} $text {
        if {![regexp {^[A-Z][A-Z0-9]*$} $name]} {
            error "res_array: resistor name '$name' must be a capital letter followed by capitals and digits"
        }
        if {$mode ni {series parallel}} {
            error "res_array: resistor '$name' must be series or parallel, not '$mode'"
        }
        foreach port [list ${name}A ${name}B] {
            if {$port in $ports} {
                error "res_array: resistor '$name' gives port $port twice"
            }
            lappend ports $port
        }
        set numbers [res_array::expand $name $list $units]
        foreach unit $numbers {
            if {[dict exists $owner $unit]} {
                error "res_array: unit $unit is named twice, by [dict get $owner $unit] and $name"
            }
            dict set owner $unit $name
        }
        lappend rows [list $name $mode $numbers]
    }
    return $rows
}

# Resistors named in matched must share one centroid. Each unit counts with
# its l, so a short unit weighs less; with no short unit this is the mean of
# the unit numbers.
proc res_array::check_matched {params resistors} {
    set text [dict get $params matched]
    if {[catch {llength $text}]} {
        error "res_array: parameter 'matched' is not a Tcl list: '$text'"
    }
    # each l in grid steps, so that the sums are whole numbers
    set short [res_array::short_units $params]
    set steps [expr {round([dict get $params length] / $pohaku::grid)}]
    set known {}
    foreach row $resistors {
        lassign $row name mode numbers
        set weights {}
        foreach unit $numbers {
            if {[dict exists $short $unit]} {
                lappend weights [expr {round([dict get $short $unit] / $pohaku::grid)}]
            } else {
                lappend weights $steps
            }
        }
        dict set known $name [list $numbers $weights]
    }
    set seen {}
    foreach name $text {
        if {![dict exists $known $name]} {
            error "res_array: matched names resistor '$name', which the connection list does not hold"
        }
        if {$name in $seen} {
            error "res_array: matched names resistor '$name' twice"
        }
        lappend seen $name
    }
    if {[llength $seen] < 2} {
        return
    }
    # compared as fractions, sum_a / n_a against sum_b / n_b, where a sum
    # adds each unit number times its l and n adds the l
    set first [lindex $seen 0]
    lassign [res_array::moments {*}[dict get $known $first]] sum_a n_a
    foreach name [lrange $seen 1 end] {
        lassign [res_array::moments {*}[dict get $known $name]] sum_b n_b
        if {$sum_a * $n_b != $sum_b * $n_a} {
            error [format "res_array: %s and %s do not share a centroid (units centred on %.3f and %.3f)" \
                $first $name [expr {double($sum_a) / $n_a}] [expr {double($sum_b) / $n_b}]]
        }
    }
}

# The sum of the unit numbers times their weights, and the sum of the weights
proc res_array::moments {numbers weights} {
    set sum 0
    foreach unit $numbers weight $weights {
        incr sum [expr {$unit * $weight}]
    }
    return [list $sum [tcl::mathop::+ {*}$weights]]
}

proc res_array::ports {params} {
    set ports {}
    foreach row [res_array::resistors $params] {
        set name [lindex $row 0]
        lappend ports ${name}A ${name}B
    }
    lappend ports SUB
    return $ports
}

# Every drawn segment from the left, as {instance top bottom l}. A series
# chain starts at the bottom of its first unit and turns at each unit, so
# every inner node joins two heads at the same end. l is 'length', or a
# short unit's own l from 'lengths'.
proc res_array::segments {params} {
    set units [dict get $params units]
    set dummies [dict get $params dummies]
    set length [dict get $params length]
    set short [res_array::short_units $params]
    set slots {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        dict set slots $unit [list DUMMY_U$unit SUB SUB]
    }
    foreach row [res_array::resistors $params] {
        lassign $row name mode numbers
        set count [llength $numbers]
        set index 0
        foreach unit $numbers {
            incr index
            if {$mode eq "parallel"} {
                dict set slots $unit [list ${name}_$unit ${name}B ${name}A]
                continue
            }
            set in [expr {$index == 1 ? "${name}A" : "${name}_[expr {$index - 1}]"}]
            set out [expr {$index == $count ? "${name}B" : "${name}_$index"}]
            if {$index % 2} {
                dict set slots $unit [list ${name}_$unit $out $in]
            } else {
                dict set slots $unit [list ${name}_$unit $in $out]
            }
        }
    }
    set segments {}
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend segments [list DUMMY_L$i SUB SUB $length]
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        set l $length
        if {[dict exists $short $unit]} {
            set l [dict get $short $unit]
        }
        lappend segments [linsert [dict get $slots $unit] end $l]
    }
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend segments [list DUMMY_R$i SUB SUB $length]
    }
    return $segments
}

proc res_array::device {width} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
}

# Track of every net at one end, by the left-edge rule. nets is a dict of
# net to the head centres in um; returns a dict of net to {track left right}.
proc res_array::assign_tracks {nets} {
    variable track_end
    variable track_gap
    set spans {}
    dict for {net centres} $nets {
        set centres [lsort -real $centres]
        lappend spans [list $net [expr {[lindex $centres 0] - $track_end}] \
            [expr {[lindex $centres end] + $track_end}]]
    }
    set spans [lsort -real -index 1 [lsort -index 0 $spans]]
    set ends {}
    set tracks {}
    foreach span $spans {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $track_gap > $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set tracks $net [list $track $left $right]
    }
    return $tracks
}

# The cell's geometry in um, from the parameters alone and without Magic,
# as a dict:
#   width pitch extent stub  the segments' width and pitch, the row's length
#                            and the half width of a head's metal 1 stub
#   slots                    one dict per segment from the left: instance,
#                            top and bottom net, l, x0, x1, centre, body (the
#                            drawn body's length) and heads, a dict of bottom
#                            and top to the head's {y0 y1}
#   tracks                   a dict of bottom and top to the nets' tracks,
#                            each {track left right}
#   depth                    a dict of bottom and top to the tracks in use
#   track_y                  a dict of bottom and top to each track's {y0 y1}
#   bottom_edge top_edge     the channels' outer edges
#   inner outer              the ring's inner and outer box {x0 y0 x1 y1}
# Every body starts at y = 0. A short unit's top head sits on its shorter
# body, and the top channel lies above the heads of the full units.
proc res_array::plan {params} {
    variable head
    variable spacing
    variable body_offset
    variable ring_width
    variable ring_clearance
    variable track_pitch
    variable track_width
    variable channel_gap
    set width [dict get $params width]
    set body [expr {[dict get $params length] - $body_offset}]
    set pitch [expr {$width + $spacing}]
    set segments [res_array::segments $params]
    set count [llength $segments]
    set extent [expr {$count * $pitch - $spacing}]
    set stub [expr {min($width - 0.1, 1.0) / 2.0}]

    # head spans of a full unit, bottom and top
    set ends [list bottom [list [expr {-$head}] 0] top [list $body [expr {$body + $head}]]]

    # segments, and the head centres of each net at each end
    set slots {}
    set nets {bottom {} top {}}
    for {set slot 0} {$slot < $count} {incr slot} {
        lassign [lindex $segments $slot] instance top bottom l
        set x0 [expr {$slot * $pitch}]
        set x1 [expr {$x0 + $width}]
        set centre [expr {$x0 + $width / 2.0}]
        set own [expr {$l - $body_offset}]
        set heads [list bottom [dict get $ends bottom] top [list $own [expr {$own + $head}]]]
        lappend slots [dict create instance $instance top $top bottom $bottom l $l \
            x0 $x0 x1 $x1 centre $centre body $own heads $heads]
        foreach end {top bottom} {
            set net [set $end]
            if {$net eq "SUB"} {
                continue
            }
            set centres {}
            if {[dict exists $nets $end $net]} {
                set centres [dict get $nets $end $net]
            }
            dict set nets $end $net [linsert $centres end $centre]
        }
    }

    # tracks in the channels, by the left-edge rule
    set tracks {bottom {} top {}}
    set depth {bottom 0 top 0}
    foreach end {bottom top} {
        set assigned [res_array::assign_tracks [dict get $nets $end]]
        dict set tracks $end $assigned
        dict for {net place} $assigned {
            dict set depth $end [expr {max([dict get $depth $end], [lindex $place 0] + 1)}]
        }
    }
    set track_y [dict create]
    dict for {end span} $ends {
        set sign [expr {$end eq "top" ? 1 : -1}]
        set edge [lindex $span [expr {$end eq "top" ? 1 : 0}]]
        for {set track 0} {$track < [dict get $depth $end]} {incr track} {
            set near [expr {$edge + $sign * ($channel_gap + $track * $track_pitch)}]
            set far [expr {$near + $sign * $track_width}]
            dict set track_y $end $track [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
        }
    }
    set bottom_edge [expr {-$head - $channel_gap - [dict get $depth bottom] * $track_pitch}]
    set top_edge [expr {$body + $head + $channel_gap + [dict get $depth top] * $track_pitch}]
    set inner [list [expr {-$ring_clearance}] $bottom_edge [expr {$extent + $ring_clearance}] $top_edge]
    lassign $inner x0 y0 x1 y1
    set outer [list [expr {$x0 - $ring_width}] [expr {$y0 - $ring_width}] \
        [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}]]

    return [dict create width $width pitch $pitch extent $extent stub $stub \
        slots $slots tracks $tracks depth $depth track_y $track_y \
        bottom_edge $bottom_edge top_edge $top_edge inner $inner outer $outer]
}

# The outer box {x0 y0 x1 y1} of the drawn cell in um, the ring's outer edge,
# on the grid. The parameters are checked first. Runs without Magic.
proc res_array::outline {params} {
    set plan [res_array::plan [res_array::check $params]]
    return [lmap value [dict get $plan outer] {pohaku::snap $value}]
}

# The cell's area in um2 as the GDS holds it: the outline with the p+
# implant around the ring, which is the area that signoff reports. Runs
# without Magic.
proc res_array::area {params} {
    variable implant
    lassign [res_array::outline $params] x0 y0 x1 y1
    return [expr {($x1 - $x0 + 2 * $implant) * ($y1 - $y0 + 2 * $implant)}]
}

proc res_array::draw {params} {
    variable ring_width
    variable track_width
    variable via_size
    set plan [res_array::plan $params]
    dict with plan {}

    # segments
    foreach slot $slots {
        dict with slot {}
        pohaku::rect uhrpoly $x0 0 $x1 $body
        dict for {end span} $heads {
            lassign $span y0 y1
            pohaku::rect xpc $x0 $y0 $x1 $y1
            pohaku::rect metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.03}] [expr {$x1 - 0.05}] [expr {$y1 - 0.03}]
            pohaku::rect viali [expr {$x0 + 0.08}] [expr {$y0 + 0.09}] [expr {$x1 - 0.08}] [expr {$y1 - 0.09}]
        }
    }

    # tracks, and a stub with a via from each head
    foreach end {bottom top} {
        dict for {net place} [dict get $tracks $end] {
            lassign $place track left right
            lassign [dict get $track_y $end $track] y0 y1
            pohaku::rect metal2 $left $y0 $right $y1
        }
    }
    foreach slot $slots {
        set centre [dict get $slot centre]
        foreach end {bottom top} {
            set net [dict get $slot $end]
            lassign [dict get $slot heads $end] h0 h1
            if {$net eq "SUB"} {
                # to the ring, under every track
                if {$end eq "bottom"} {
                    set from [expr {$bottom_edge - $ring_width / 2.0}]
                    set to [expr {$h0 + 0.03}]
                } else {
                    set from [expr {$h1 - 0.03}]
                    set to [expr {$top_edge + $ring_width / 2.0}]
                }
                pohaku::rect metal1 [expr {$centre - $stub}] $from [expr {$centre + $stub}] $to
                continue
            }
            set track [lindex [dict get $tracks $end $net] 0]
            lassign [dict get $track_y $end $track] y0 y1
            if {$end eq "bottom"} {
                pohaku::rect metal1 [expr {$centre - $stub}] $y0 [expr {$centre + $stub}] [expr {$h0 + 0.03}]
            } else {
                pohaku::rect metal1 [expr {$centre - $stub}] [expr {$h1 - 0.03}] [expr {$centre + $stub}] $y1
            }
            # metal 1 covers the via as the track does
            set half [expr {$track_width / 2.0}]
            pohaku::rect metal1 [expr {$centre - $half}] $y0 [expr {$centre + $half}] $y1
            set inset [expr {($track_width - $via_size) / 2.0}]
            pohaku::rect via1 [expr {$centre - $via_size / 2.0}] [expr {$y0 + $inset}] \
                [expr {$centre + $via_size / 2.0}] [expr {$y1 - $inset}]
        }
    }

    # substrate ring, whose outer box is the plan's
    sub_ring::paint_ring {*}$inner $ring_width
    lassign $outer ox0 oy0 ox1 oy1

    # Inner nets are named too, so that a bench can set or probe a node
    # between two units in the extracted netlist
    set ports [res_array::ports $params]
    foreach end {bottom top} {
        dict for {net place} [dict get $tracks $end] {
            if {$net ni $ports} {
                lassign $place track left right
                lassign [dict get $track_y $end $track] y0 y1
                pohaku::area $left $y0 [expr {$left + ($y1 - $y0)}] $y1
                label $net FreeSans 0.3um 0 0 0 c metal2
            }
        }
    }

    # ports on their tracks, SUB on the ring
    set index 0
    foreach port [res_array::ports $params] {
        incr index
        if {$port eq "SUB"} {
            set middle [expr {$extent / 2.0}]
            pohaku::pin SUB metal1 $index [expr {$middle - 0.3}] $oy0 [expr {$middle + 0.3}] [expr {$oy0 + $ring_width}]
            continue
        }
        foreach end {bottom top} {
            if {[dict exists $tracks $end $port]} {
                lassign [dict get $tracks $end $port] track left right
                lassign [dict get $track_y $end $track] y0 y1
                pohaku::pin $port metal2 $index $left $y0 $right $y1
                break
            }
        }
    }
}

proc res_array::netlist {cell params} {
    set device [res_array::device [dict get $params width]]
    set lines [list ".subckt $cell [join [res_array::ports $params]]"]
    foreach segment [res_array::segments $params] {
        lassign $segment instance top bottom l
        lappend lines "X$instance $top $bottom SUB $device l=[format %.3f $l]"
    }
    lappend lines ".ends $cell"
    return "[pohaku::netlist_header res_array $cell $params][join $lines \n]\n"
}
