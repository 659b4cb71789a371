# Parameter checks of the resistor array, run inside Magic

set root [pwd]
source tests/harness.tcl
source lib/common.tcl
source lib/res_array.tcl
set scratch [file join $root build tests res_params]
file delete -force $scratch

expect_builds res_array/defaults_build res_array {}

# width
expect_refused res_array/width_narrow res_array   {width 0.345}  "*'width' = 0.345 is outside 0.35 to 5.73*"
expect_refused res_array/width_wide res_array     {width 5.735}  "*'width' = 5.735 is outside 0.35 to 5.73*"
expect_refused res_array/width_not_kit res_array  {width 1.0}    "res_array: width 1.0 is not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"
expect_refused res_array/width_near_kit res_array {width 1.415}  "*width 1.415 is not one of the kit's widths*"
expect_refused res_array/width_garbled res_array  {width wide}   "*'width' must be a number, not 'wide'*"

# length
expect_refused res_array/length_short res_array   {length 0.995}   "*'length' = 0.995 is outside 1.0 to 200.0*"
expect_refused res_array/length_long res_array    {length 200.005} "*'length' = 200.005 is outside 1.0 to 200.0*"
expect_refused res_array/length_grid res_array    {length 10.002}  "res_array: length 10.002 is off the 0.005 um grid"
expect_refused res_array/length_garbled res_array {length 10um}    "*'length' must be a number, not '10um'*"

# units and dummies
expect_refused res_array/units_none res_array     {units 0}        "*'units' = 0 is outside 1 to 200*"
expect_refused res_array/units_many res_array     {units 201}      "*'units' = 201 is outside 1 to 200*"
expect_refused res_array/units_real res_array     {units 27.5}     "*'units' must be a whole number, not '27.5'*"
expect_refused res_array/dummies_none res_array   {dummies 0}      "*'dummies' = 0 is outside 1 to 4*"
expect_refused res_array/dummies_many res_array   {dummies 5}      "*'dummies' = 5 is outside 1 to 4*"
expect_refused res_array/dummies_garbled res_array {dummies one}   "*'dummies' must be a whole number, not 'one'*"

# connection list
expect_refused res_array/list_garbled res_array   {resistors "R1 series \{1 2"}  "res_array: parameter 'resistors' is not a Tcl list*"
expect_refused res_array/list_empty res_array     {resistors {}}                 "res_array: parameter 'resistors' is empty"
expect_refused res_array/list_short res_array     {resistors {R1 series}}        "*must hold a name, series or parallel, and units for each resistor*"
expect_refused res_array/name_lower res_array     {resistors {r1 series 1}}      "res_array: resistor name 'r1' must be a capital letter*"
expect_refused res_array/name_twice res_array     {resistors {R1 series 1 R1 series 2} matched {}} "res_array: resistor 'R1' gives port R1A twice"
expect_refused res_array/name_clash_sub res_array {resistors {SU series 1} matched {}} "res_array: resistor 'SU' gives port SUB twice"
expect_refused res_array/mode_garbled res_array   {resistors {R1 serial 1} matched {}} "res_array: resistor 'R1' must be series or parallel, not 'serial'"
expect_refused res_array/units_empty res_array    {resistors {R1 series {}} matched {}} "res_array: resistor 'R1' has no unit"
expect_refused res_array/unit_garbled res_array   {resistors {R1 series {1 a}} matched {}} "res_array: resistor 'R1' has a garbled unit 'a'"
expect_refused res_array/range_garbled res_array  {resistors {R1 series 1-} matched {}}   "res_array: resistor 'R1' has a garbled unit '1-'"
expect_refused res_array/unit_list_garbled res_array [list resistors [list R1 series "1 \{2"] matched {}] "res_array: resistor 'R1' has a garbled unit list '1 \{2'"
expect_refused res_array/unit_zero res_array      {resistors {R1 series {0 1}} matched {}} "res_array: resistor 'R1' names unit 0, but the units drawn are 1 to 27"
expect_refused res_array/unit_unknown res_array   {resistors {R1 series {27 28}} matched {}} "res_array: resistor 'R1' names unit 28, but the units drawn are 1 to 27"
expect_refused res_array/range_unknown res_array  {resistors {R1 series 20-28} matched {}} "res_array: resistor 'R1' names unit 28, but the units drawn are 1 to 27"
expect_refused res_array/more_than_drawn res_array {units 3 resistors {R1 series 1-2 R2 series 3-4} matched {}} "*names unit 4, but the units drawn are 1 to 3"
expect_refused res_array/unit_twice res_array     {resistors {R1 series {1 1}} matched {}} "res_array: unit 1 is named twice, by R1 and R1"
expect_refused res_array/unit_shared res_array    {resistors {R1 series 1-3 R2 parallel 3-5} matched {}} "res_array: unit 3 is named twice, by R1 and R2"
expect_refused res_array/range_overlap res_array  {resistors {R1 series {1-3 3-1}} matched {}} "res_array: unit 3 is named twice, by R1 and R1"

# matched resistors
expect_refused res_array/matched_unknown res_array {matched {R1 R9}}        "res_array: matched names resistor 'R9', which the connection list does not hold"
expect_refused res_array/matched_twice res_array   {matched {R1 R1}}        "res_array: matched names resistor 'R1' twice"
expect_refused res_array/matched_garbled res_array {matched "R1 \{R2"}      "res_array: parameter 'matched' is not a Tcl list*"
expect_refused res_array/centroid_r1_r2 res_array  {resistors {R1 parallel {8 20} R2 series {3-7 9-19 21-24}} matched {R1 R2}} \
    "res_array: R1 and R2 do not share a centroid (units centred on 14.000 and 13.450)"
expect_refused res_array/centroid_r2_r1 res_array  {resistors {R1 parallel {8 20} R2 series {3-7 9-19 21-24}} matched {R2 R1}} \
    "res_array: R2 and R1 do not share a centroid (units centred on 13.450 and 14.000)"
expect_refused res_array/centroid_third res_array  {matched {R1 R2 RS1}}    "res_array: R1 and RS1 do not share a centroid*"

# The parameters on one line, with single-unit resistors and the last name
# padded to the size
proc sized {size} {
    set params [dict merge [res_array::defaults] {units 200 matched {}}]
    set list {}
    set count 0
    while {1} {
        incr count
        set trial [linsert $list end R$count series $count]
        dict set params resistors $trial
        if {[string length $params] > $size} {
            break
        }
        set list $trial
    }
    dict set params resistors $list
    set last [expr {[llength $list] - 3}]
    lset list $last [lindex $list $last][string repeat Z [expr {$size - [string length $params]}]]
    dict set params resistors $list
    return $params
}
expect_builds res_array/line_longest res_array [sized 2000]
expect_refused res_array/line_too_long res_array [sized 2001] "res_array: the parameters take 2001 characters on one line, more than the 2000 that the cell can keep"

# kit, keys
expect_refused res_array/nokit res_array        {kit nokit}   "res_array: kit 'nokit' is not supported, only sky130"
expect_refused res_array/unknown_key res_array  {ratio 10}    "res_array: unknown parameter 'ratio'"
foreach key {kit width length units dummies resistors matched} {
    expect_refused res_array/missing_$key res_array {} "res_array: parameter '$key' is missing" $key
}
set folder [file join $scratch not_a_dict]
expect_error res_array/not_a_dict "res_array: the parameters are not a Tcl dict" \
    {pohaku::build res_array not_a_dict {kit sky130 width} $folder}
expect_true res_array/not_a_dict/nothing_written {[llength [glob -nocomplain -directory $folder *]] == 0}

# the limits themselves build
expect_builds res_array/edge_narrow_short res_array {width 0.35 length 1.0 units 1 dummies 1 resistors {R series 1} matched {}}
expect_builds res_array/edge_wide_long res_array    {width 5.73 length 200.0 units 2 dummies 4 resistors {R parallel 1-2} matched {}}
expect_builds res_array/edge_units res_array        {width 0.35 length 1.0 units 200 resistors {R series 200-1} matched {}}
expect_builds res_array/unused_units res_array      {units 30}
expect_builds res_array/ranges_descending res_array {resistors {R1 parallel {20 7} R2 series {24-21 19-8 6-3}} matched {R2 R1}}

# short units in 'lengths', on the defaults without matched R1 and R2, whose
# centroids a short unit would move
set part {width 5.73 length 12.665 units 7 dummies 2 resistors {R1 series {3 5} R2 series {1 2 4 6 7}} matched {R1 R2}}
proc short {lengths} {
    return [list matched {} lengths $lengths]
}
expect_builds res_array/short_one res_array [dict merge $part {lengths {4 7.2}}]
expect_builds res_array/short_two res_array [short {5 1.0 8 9.995}]
expect_builds res_array/short_empty res_array {lengths {}}
expect_builds res_array/short_shortest res_array  [short {5 1.0}]
expect_refused res_array/short_too_short res_array [short {5 0.995}] \
    "res_array: the length 0.995 of unit 5 in 'lengths' is below 1.0, the shortest unit"
expect_builds res_array/short_longest res_array   [short {5 9.995}]
expect_refused res_array/short_full res_array     [short {5 10.0}] \
    "res_array: the length 10.0 of unit 5 in 'lengths' is not below 'length' 10.0; a unit of full length needs no entry"
expect_refused res_array/short_long res_array     [short {5 10.005}] \
    "res_array: the length 10.005 of unit 5 in 'lengths' is not below 'length' 10.0*"
expect_refused res_array/short_grid res_array     [short {5 5.002}] \
    "res_array: the length 5.002 of unit 5 in 'lengths' is off the 0.005 um grid"
expect_refused res_array/short_garbled res_array  [short {5 5um}] \
    "res_array: the length of unit 5 in 'lengths' must be a number, not '5um'"
expect_refused res_array/short_nan res_array      [short {5 NaN}] \
    "res_array: the length of unit 5 in 'lengths' must be a number, not 'NaN'"
expect_refused res_array/short_unit_zero res_array [short {0 5.0}] \
    "res_array: parameter 'lengths' names unit 0, but the units drawn are 1 to 27"
expect_refused res_array/short_unit_past res_array [short {28 5.0}] \
    "res_array: parameter 'lengths' names unit 28, but the units drawn are 1 to 27"
expect_builds res_array/short_unit_last res_array [short {27 5.0}]
expect_refused res_array/short_unit_garbled res_array [short {u5 5.0}] \
    "res_array: parameter 'lengths' has a garbled unit 'u5'"
expect_refused res_array/short_dict_odd res_array [short {5 5.0 8}] \
    "res_array: parameter 'lengths' is not a Tcl dict of unit numbers and lengths: '5 5.0 8'"
expect_refused res_array/short_dict_garbled res_array [short "5 \{5.0"] \
    "res_array: parameter 'lengths' is not a Tcl dict of unit numbers and lengths: '5 \{5.0'"
expect_refused res_array/short_twice res_array    [short {5 5.0 5 6.0}] \
    "res_array: parameter 'lengths' names unit 5 twice"
expect_refused res_array/short_twice_written res_array [short {5 5.0 05 5.0}] \
    "res_array: parameter 'lengths' names unit 5 twice"
expect_refused res_array/short_parallel res_array [short {7 5.0}] \
    "res_array: unit 7 of parallel resistor 'R1' has a length in 'lengths', but only units of a series resistor may be short"
expect_refused res_array/short_unnamed res_array  [dict merge [short {29 5.0}] {units 30}] \
    "res_array: unit 29 has a length in 'lengths', but no resistor names it"
expect_refused res_array/short_off_centre res_array [dict merge $part {lengths {2 7.2}}] \
    "res_array: R1 and R2 do not share a centroid (units centred on 4.000 and 4.189)"
expect_refused res_array/short_length_shortest res_array {width 0.35 length 1.0 units 1 resistors {R series 1} matched {} lengths {1 1.0}} \
    "res_array: the length 1.0 of unit 1 in 'lengths' is not below 'length' 1.0*"

# An empty 'lengths' leaves the cell and netlist of the defaults, but for
# Magic's time stamp
proc cell_text {name} {
    set lines {}
    foreach line [harness::lines_of [file join [harness::folder $name] cell.mag]] {
        if {![string match timestamp* $line]} {
            lappend lines $line
        }
    }
    return $lines
}
expect_true res_array/short_empty/same_layout {[cell_text res_array/short_empty] eq [cell_text res_array/defaults_build]}
expect_true res_array/short_empty/same_netlist {[harness::lines_of [file join [harness::folder res_array/short_empty] cell.spice]]
    eq [harness::lines_of [file join [harness::folder res_array/defaults_build] cell.spice]]}

# res_array::outline against the cell that Magic draws, in um. Each case
# draws a cell of its own name.
box values 0 0 1um 1um
set per_um [lindex [box values] 2]
proc drawn_box {name params} {
    set folder [harness::folder $name]
    set cell [string map {/ _} $name]
    pohaku::build res_array $cell $params $folder
    load [file join [file normalize $folder] $cell] -silent
    select top cell
    return [lmap value [box values] {pohaku::snap [expr {double($value) / $::per_um}]}]
}
foreach {case changes} [list \
    defaults {} \
    part [dict merge $part {lengths {4 7.2}}] \
    narrow_shortest {width 0.35 length 1.0 units 1 resistors {R series 1} matched {}} \
    narrow_short_ends {width 0.35 length 20.0 units 6 dummies 3 resistors {A series 1-3 B series 4-6} matched {} lengths {1 1.0 6 1.0}} \
    wide_long {width 5.73 length 200.0 units 2 dummies 4 resistors {R parallel 1-2} matched {}} \
    many_tracks {width 0.69 length 3.0 units 12 resistors {A series {1 12} B series {2 11} C series {3 10} D series {4 9} E series {5-8}} matched {} lengths {5 1.5 8 2.995}} \
] {
    set params [dict merge [res_array::defaults] $changes]
    set name res_array/outline_$case
    if {[catch {drawn_box $name $params} drawn]} {
        harness::report $name 0 $drawn
        continue
    }
    set outline [res_array::outline $params]
    expect_true $name {$drawn eq $outline} "Magic draws $drawn, the outline is $outline"
}

harness::finish
quit -noprompt
