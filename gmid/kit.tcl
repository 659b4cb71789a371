# Device kinds, corners and model headers of the gm/ID flow

namespace eval gmid {
    variable kinds {
        nfet_01v8     {polarity n lmin 0.15}
        pfet_01v8     {polarity p lmin 0.15}
        pfet_01v8_lvt {polarity p lmin 0.35}
    }
    # the corners of the specification, each with its resistor and capacitor corner
    variable corners {
        tt {fet tt res nom  cap nom}
        ss {fet ss res high cap high}
        ff {fet ff res low  cap low}
        sf {fet sf res low  cap high}
        fs {fet fs res high cap low}
    }
    variable temperatures {-40 27 125}
    # the kit's models stop at this length; longer gates are stacks
    variable lmax 20.0
}

proc gmid::kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "gmid: unknown device '$kind'; the flow knows [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $kind]
}

proc gmid::polarity {kind} {
    return [dict get [gmid::kind $kind] polarity]
}

# A name from its parts joined by underscores, a minus written as m, so
# that -40 C reads m40 in a file name
proc gmid::name {args} {
    return [join [lmap part $args {string map {- m} $part}] _]
}

# The folder of the kit's combined ngspice models, which must exist
proc gmid::models {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "gmid: PDK_ROOT is not set"
    }
    if {$kit ne "sky130A"} {
        error "gmid: kit '$kit' is not one the flow can bench; it knows sky130A"
    }
    set folder [file join $env(PDK_ROOT) $kit libs.tech combined continuous]
    if {![file isdirectory $folder]} {
        error "gmid: kit '$kit' has no ngspice models in $folder"
    }
    return $folder
}

# Model lines for one corner. The continuous files are included directly,
# because they load several times faster than the kit's library file.
proc gmid::header {kit corner {mismatch 0}} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "gmid: unknown corner '$corner'; the flow knows [join [dict keys $corners] {, }]"
    }
    set folder [gmid::models $kit]
    dict with corners $corner {}
    set lines [list \
        ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $folder/parameters_fet_$fet.spice" \
        ".include $folder/parameters_res_$res.spice" \
        ".include $folder/parameters_cap_$cap.spice"]
    foreach part {global fet bjt resistors capacitors} {
        lappend lines ".include $folder/models_$part.spice"
    }
    return $lines
}

# The kit's subcircuit name of a kind, and the model instance inside it
proc gmid::subckt {kind} {
    gmid::kind $kind
    return sky130_fd_pr__$kind
}

proc gmid::inner {instance kind} {
    return "@m.$instance.msky130_fd_pr__$kind"
}
