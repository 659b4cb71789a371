# Builds every cell of lib/cells.tcl, or those named in POHAKU_CELLS, into POHAKU_OUT

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
foreach file [lsort [glob -directory $here *.tcl]] {
    if {[file tail $file] ni {build.tcl cells.tcl common.tcl}} {
        source $file
    }
}
source [file join $here cells.tcl]

set folder build/cells
if {[info exists env(POHAKU_OUT)]} {
    set folder $env(POHAKU_OUT)
}
set wanted {}
if {[info exists env(POHAKU_CELLS)]} {
    set wanted $env(POHAKU_CELLS)
}

set status 0
foreach {cell generator overrides} $cells {
    if {[llength $wanted] && $cell ni $wanted} {
        continue
    }
    set params [dict merge [${generator}::defaults] $overrides]
    if {[catch {pohaku::build $generator $cell $params $folder} message]} {
        puts stderr "build: $cell: $message\n$::errorInfo"
        set status 1
    } else {
        puts "built $cell"
    }
}
quit -noprompt
exit $status
