# Builds every cell of lib/cells.tcl, or those named in POHAKU_CELLS, into POHAKU_OUT

# Magic goes on after an error in a script and then exits with 0, so every
# step runs under catch and the status is given to exit, never to quit.
proc build_cells {here} {
    global env
    uplevel #0 [list source [file join $here common.tcl]]
    foreach file [lsort [glob -directory $here *.tcl]] {
        if {[file tail $file] ni {build.tcl cells.tcl common.tcl}} {
            uplevel #0 [list source $file]
        }
    }
    uplevel #0 [list source [file join $here cells.tcl]]

    set folder build/cells
    if {[info exists env(POHAKU_OUT)]} {
        set folder $env(POHAKU_OUT)
    }
    set wanted {}
    if {[info exists env(POHAKU_CELLS)]} {
        set wanted $env(POHAKU_CELLS)
    }

    set status 0
    set built 0
    foreach {cell generator overrides} $::cells {
        if {[llength $wanted] && $cell ni $wanted} {
            continue
        }
        set params [dict merge [${generator}::defaults] $overrides]
        if {[catch {pohaku::build $generator $cell $params $folder} message]} {
            puts stderr "build: $cell: $message\n$::errorInfo"
            set status 1
        } else {
            puts "built $cell"
            incr built
        }
    }
    if {$built == 0} {
        puts stderr "build: no cell was built"
        set status 1
    }
    return $status
}

if {[catch {build_cells [file dirname [file normalize [info script]]]} status]} {
    puts stderr "build: $status\n$::errorInfo"
    set status 1
}
exit $status
