# Runs the ring netlist check on every ring cell of lib/cells.tcl, inside Magic

source checks/ring_lvs.tcl
source lib/cells.tcl
set folder build/checks/ring_lvs
file delete -force $folder

set failed 0
set count 0
foreach {cell generator overrides} $cells {
    if {$generator ni {sub_ring nwell_ring}} {
        continue
    }
    set kind [dict get {sub_ring substrate nwell_ring well} $generator]
    incr count
    if {[catch {ring_lvs::check $cell $kind $folder} problems]} {
        set problems [list "the check could not run: $problems"]
    }
    if {[llength $problems]} {
        incr failed
        puts "ring_lvs: FAIL $cell: [join $problems {; }]"
    } else {
        puts "ring_lvs: pass $cell"
    }
}
if {$count == 0} {
    puts "ring_lvs: FAIL no ring cell was found"
    set failed 1
}
exit [expr {$failed > 0}]
