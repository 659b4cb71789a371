# Model headers of the specification's corners for the CACE testbenches

namespace eval corners {
    variable kit sky130A
    # file names of the kit's corner parts, by resistor or capacitor corner
    variable parameter_names {nominal nom low low high high}
    variable rescap_names {nominal typical low low high high}
}

proc corners::read_text {path what} {
    if {[catch {open $path} channel]} {
        error "the $what '$path' cannot be read"
    }
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# One TOML value: a quoted string or a number
proc corners::value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "line $number of '$path' gives '$text', where a quoted string or a number belongs"
}

# The [[corner]] tables of a limits file, as a list of dicts in file order
proc corners::read_corners {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [split [corners::read_text $path "limits file"] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "line $number of '$path' is not a key and a value: '$line'"
        }
        dict set current $key [corners::value $path $number $text]
    }
    if {$inside} {
        lappend corners $current
    }

    if {![llength $corners]} {
        error "'$path' holds no \[\[corner\]\]"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of '$path' has no $key: $corner"
            }
        }
        if {[dict exists $corner res] != [dict exists $corner cap]} {
            error "corner [dict get $corner name] of '$path' gives only one of res and cap"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "corner [dict get $corner name] of '$path' has the process '[dict get $corner process]'"
        }
        foreach key {res cap} {
            if {[dict exists $corner $key] && [dict get $corner $key] ni {low high}} {
                error "corner [dict get $corner name] of '$path' has $key '[dict get $corner $key]', where low or high belongs"
            }
        }
    }
    return $corners
}

# The options line of the [spice] table of a configuration
proc corners::read_options {path} {
    set inside 0
    set number 0
    foreach line [split [corners::read_text $path configuration] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[spice]}}]
        } elseif {$inside && [regexp {^options\s*=\s*(.+)$} $line -> text]} {
            return [corners::value $path $number $text]
        }
    }
    error "'$path' gives no options in its \[spice\] table"
}

# The header of one corner: the kit's parts for its process, resistor and
# capacitor corners, then the solver options and the first seed
proc corners::header {corner options pdk_root} {
    variable kit
    variable parameter_names
    variable rescap_names
    set models [file join $pdk_root $kit libs.tech combined]
    set process [dict get $corner process]
    foreach key {res cap} {
        set level [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nominal"}]
        set parameter($key) [dict get $parameter_names $level]
        set rescap($key) [dict get $rescap_names $level]
    }

    set lines [list "* [dict get $corner name]: written by cace/corners.tcl from the limits file and the \[spice\] options"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set parts [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$parameter(res).spice \
        continuous/parameters_cap_$parameter(cap).spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend parts continuous/models_$part.spice
    }
    lappend parts corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_$rescap(res)__cap_$rescap(cap).spice \
        rescap/res_$rescap(res)__cap_$rescap(cap)__lin.spice
    foreach part $parts {
        set path [file join $models $part]
        if {![file readable $path]} {
            error "the kit has no '$path' for corner [dict get $corner name]"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1 $options"
    return [join $lines \n]
}

# Writes NAME.spice into the folder for every corner
proc corners::write {limits configuration pdk_root folder} {
    set options [corners::read_options $configuration]
    file mkdir $folder
    set written {}
    foreach corner [corners::read_corners $limits] {
        set path [file join $folder [dict get $corner name].spice]
        set channel [open $path w]
        puts $channel [corners::header $corner $options $pdk_root]
        close $channel
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh cace/corners.tcl LIMITS CONFIGURATION FOLDER"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "corners: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {corners::write {*}[lrange $argv 0 1] $env(PDK_ROOT) [lindex $argv 2]} written]} {
        puts stderr "corners: $written"
        exit 1
    }
    puts "corners: [llength $written] headers in [lindex $argv 2]"
}
