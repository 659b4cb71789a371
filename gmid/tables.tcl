# Builds every table of the gm/ID flow for a role table:
#   tclsh gmid/tables.tcl ROLES OUT

set here [file dirname [file normalize [info script]]]
foreach part {kit table run roles dc noise mismatch pnp core} {
    source [file join $here $part.tcl]
}

proc gmid::tables {roles_path out} {
    set roles [gmid::roles::load $roles_path]
    set parts {dc noise mismatch pnp core}
    set jobs {}
    foreach part $parts {
        lappend jobs {*}[gmid::${part}::jobs $roles [file join $out runs $part]]
    }
    set start [clock seconds]
    gmid::run::all $jobs
    puts "gmid: [expr {[llength $jobs] / 2}] ngspice runs on [gmid::run::cores] cores in [expr {[clock seconds] - $start}] s"
    foreach part $parts {
        gmid::${part}::collect $roles [file join $out runs $part] $out
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh gmid/tables.tcl ROLES OUT"
        exit 2
    }
    if {[catch {gmid::tables {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
