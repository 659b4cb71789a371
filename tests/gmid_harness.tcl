# Case helpers for the tests of the gm/ID flow's table parts

source tests/harness.tcl
foreach part {kit table run roles} {
    source gmid/$part.tcl
}

namespace eval gmid_harness {}

# Runs one part's jobs and collects its tables under the scratch folder
proc gmid_harness::build {part roles} {
    set runs [file join $::scratch runs $part]
    set out [file join $::scratch out]
    file delete -force $runs
    set start [clock milliseconds]
    gmid::run::all [gmid::${part}::jobs $roles $runs]
    gmid::${part}::collect $roles $runs $out
    puts "  $part: ngspice runs on [gmid::run::cores] cores and collect in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    return $out
}

# A copy of the part's run folder, for damage by one case
proc gmid_harness::copy_runs {part case} {
    set copy [file join $::scratch damaged $case]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy [file join $::scratch runs $part] $copy
    return $copy
}

proc gmid_harness::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc gmid_harness::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The file with its line number (counted from 1) replaced or, for an empty
# replacement, deleted
proc gmid_harness::edit_line {path number replacement} {
    set lines [split [string trimright [gmid_harness::read_file $path] \n] \n]
    if {$replacement eq ""} {
        set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}]]
    } else {
        set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}] $replacement]
    }
    gmid_harness::write_file $path "[join $lines \n]\n"
}

# The file cut to its first count lines
proc gmid_harness::keep_lines {path count} {
    set lines [split [string trimright [gmid_harness::read_file $path] \n] \n]
    gmid_harness::write_file $path "[join [lrange $lines 0 [expr {$count - 1}]] \n]\n"
}

# collect on a damaged copy must fail with a message that matches and leave
# no table behind
proc gmid_harness::expect_refused_collect {name part roles runs pattern tables} {
    set out [file join $::scratch refused [string map {/ _} $name]]
    file delete -force $out
    expect_error $name $pattern {gmid::${part}::collect $roles $runs $out}
    set written {}
    foreach table $tables {
        if {[file exists [file join $out $table]]} {
            lappend written $table
        }
    }
    expect_true $name/no_table {[llength $written] == 0} "written: $written"
}

# The role table with one key of a section changed
proc gmid_harness::roles_with {roles section key value} {
    dict set roles $section $key $value
    return $roles
}

# Node voltages {bulk source gate drain} of a lone device on a bench's bias,
# a PMOS counted down from its bulk at 1.8 V
proc gmid_harness::lone_nodes {kind vgs vds vsb} {
    if {[gmid::polarity $kind] eq "n"} {
        return [list 0 $vsb [expr {$vsb + $vgs}] [expr {$vsb + $vds}]]
    }
    set source [expr {1.8 - $vsb}]
    return [list 1.8 $source [expr {$source - $vgs}] [expr {$source - $vds}]]
}
