# Runs ngspice decks side by side, one ngspice thread each

namespace eval gmid::run {
    variable running 0
    variable failed {}
}

# The number of runs at once: GMID_JOBS if set, else the cores this process may use
proc gmid::run::cores {} {
    global env
    if {[info exists env(GMID_JOBS)]} {
        if {![string is entier -strict $env(GMID_JOBS)] || $env(GMID_JOBS) < 1} {
            error "gmid: GMID_JOBS is '$env(GMID_JOBS)', not a whole number of at least 1"
        }
        return $env(GMID_JOBS)
    }
    # GNU nproc reports OMP_NUM_THREADS when it is set, and gmid::run::all
    # sets it to 1 for ngspice, so nproc is asked without the OMP variables.
    # It still counts only the CPUs of this process's affinity.
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is entier -strict $count]} {
        puts stderr "gmid: the cores cannot be counted ([string trim $count]), so the ngspice runs go one at a time"
        return 1
    }
    return $count
}

# Each job is a folder and the lines of its deck. The deck is written there as
# deck.sp and run from that folder, with ngspice's output in run.txt. A run
# that exits non-zero or prints an error fails, and so does one in which
# ngspice ignored a line, because it only warns of a line it cannot read.
# Every failure is named, and a run that ends well leaves a file done.
proc gmid::run::all {jobs} {
    variable running
    variable failed
    global env
    set env(OMP_NUM_THREADS) 1
    set failed {}
    set limit [gmid::run::cores]
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue folder lines]
            gmid::run::start $folder $lines
        }
        vwait gmid::run::running
    }
    if {[llength $failed] > 0} {
        error "gmid: [llength $failed] ngspice runs failed: [join $failed {; }]"
    }
}

proc gmid::run::start {folder lines} {
    variable running
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file delete -force [file join $folder run.txt] [file join $folder done]
    set pipe [open "|sh -c {cd [list $folder] && exec ngspice -b deck.sp > run.txt 2>&1}" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list gmid::run::finish $pipe $folder]
    incr running
}

proc gmid::run::finish {pipe folder} {
    variable running
    variable failed
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message]
    set log [file join $folder run.txt]
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    if {$code} {
        lappend failed "$folder: ngspice exited with an error ([string trim $message])"
    } elseif {[regexp -line -nocase {^.*(error|could not find|no such|unknown|ignored).*$} $text line]} {
        lappend failed "$folder: [string trim $line]"
    } else {
        close [open [file join $folder done] w]
    }
    incr running -1
}

# The jobs whose folder does not hold the same deck, run to its end without
# a failure
proc gmid::run::stale {jobs} {
    set stale {}
    foreach {folder lines} $jobs {
        set deck [file join $folder deck.sp]
        if {[file exists [file join $folder done]] && [file exists $deck]} {
            set channel [open $deck]
            set text [read $channel]
            close $channel
            if {$text eq "[join $lines \n]\n"} {
                continue
            }
        }
        lappend stale $folder $lines
    }
    return $stale
}

# The columns of a wrdata file as a list of rows of numbers. ngspice writes
# the scale before each vector, so with wr_singlescale set the first column
# is the scale and the rest are the vectors in the order asked.
proc gmid::run::data {path count} {
    if {![file exists $path]} {
        error "gmid: ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[llength $line] != $count} {
            error "gmid: $path has a line of [llength $line] values, not $count: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "gmid: $path holds '$value', not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "gmid: $path holds no data"
    }
    return $rows
}
