# Case helpers for the project's own tests

namespace eval harness {
    variable passed 0
    variable failed 0
}

proc harness::report {name ok {detail ""}} {
    if {$ok} {
        incr harness::passed
        puts "pass $name"
    } else {
        incr harness::failed
        puts "FAIL $name: $detail"
    }
}

# The script must raise an error whose message matches the glob pattern
proc expect_error {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    if {$code != 1} {
        harness::report $name 0 "no error was raised"
    } elseif {![string match $pattern $message]} {
        harness::report $name 0 "message '$message' does not match '$pattern'"
    } else {
        harness::report $name 1
    }
}

proc expect_true {name script {detail ""}} {
    if {[catch {uplevel 1 [list expr $script]} result]} {
        harness::report $name 0 $result
    } else {
        harness::report $name $result $detail
    }
}

proc expect_near {name value want tolerance} {
    if {![string is double -strict $value]} {
        harness::report $name 0 "'$value' is not a number"
    } else {
        harness::report $name [expr {abs($value - $want) <= $tolerance}] "$value is not within $tolerance of $want"
    }
}

# generator checks, run inside Magic; each case builds into its own folder
# under ::scratch

proc harness::folder {name} {
    return [file join $::scratch [string map {/ _} $name]]
}

# The build must fail with a message that matches and write nothing
proc expect_refused_params {name generator params pattern} {
    set folder [harness::folder $name]
    expect_error $name $pattern {pohaku::build $generator cell $params $folder}
    expect_true $name/nothing_written {[llength [glob -nocomplain -directory $folder *]] == 0}
}

# As above, for the defaults with some keys changed and some dropped
proc expect_refused {name generator changes pattern {drop {}}} {
    set params [dict merge [${generator}::defaults] $changes]
    foreach key $drop {
        dict unset params $key
    }
    expect_refused_params $name $generator $params $pattern
}

proc expect_builds {name generator changes} {
    set params [dict merge [${generator}::defaults] $changes]
    set folder [harness::folder $name]
    set code [catch {pohaku::build $generator cell $params $folder} message]
    expect_true $name {$code == 0 && [file exists [file join $folder cell.mag]]
        && [file exists [file join $folder cell.spice]]} $message
}

# bench decks

# Runs the lines as an ngspice deck, the first being its title, in a case
# folder under ::scratch, and returns the output. Deck and output stay there.
proc harness::run_lines {case lines} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output
    set channel [open [file join $folder run.txt] w]
    puts $channel $output
    close $channel
    return $output
}

# Runs a bench deck with its cell replaced by another subcircuit and the
# header lines placed after its title
proc harness::run_deck {case deck cell replaced header} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set text [list [lindex $lines 0] {*}$header]
    foreach line [lrange $lines 1 end] {
        lappend text [regsub "\\m$cell\$" $line $replaced]
    }
    return [harness::run_lines $case $text]
}

# The number a run printed as NAME = VALUE; a run without one raises an error
proc harness::figure {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
        error "no $name in the run"
    }
    return $value
}

# Runs a Tcl script with the arguments and returns a dict of its exit
# code, standard output and standard error
proc harness::script {path args} {
    return [harness::program [file join $::scratch stderr.txt] tclsh $path {*}$args]
}

# Runs a program with the arguments, as harness::script does; the error
# goes through the file given so that the two stay apart
proc harness::program {errors args} {
    file delete $errors
    set code [catch {exec {*}$args 2> $errors} output options]
    set message ""
    if {[file exists $errors]} {
        set channel [open $errors]
        set message [string trim [read $channel]]
        close $channel
    }
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set code -1
            set message "$output $message"
            set output ""
        }
    }
    return [dict create code $code output $output stderr $message]
}

# The figures that a run of harness::script printed as NAME = VALUE, as a
# dict, or {} with the case failed
proc harness::figures {case run} {
    if {[dict get $run code] != 0} {
        harness::report $case/runs 0 "exit [dict get $run code]: [dict get $run stderr]"
        return {}
    }
    set figures {}
    foreach line [split [string trim [dict get $run output]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            harness::report $case/runs 0 "unparsed line '$line'"
            return {}
        }
        dict set figures $name $value
    }
    return $figures
}

# The run must fail, print no figure and say what matches the pattern
proc harness::expect_refused_run {case pattern run} {
    expect_true $case/fails {[dict get $run code] != 0} "it exited with 0"
    expect_true $case/prints_nothing {[dict get $run output] eq ""} [dict get $run output]
    expect_true $case/says {[string match $pattern [dict get $run stderr]]} \
        "'[dict get $run stderr]' does not match '$pattern'"
}

# a file written as lines, and read back as lines

proc harness::rewrite {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc harness::lines_of {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return $lines
}

proc harness::finish {} {
    puts "$harness::passed passed, $harness::failed failed"
}
