# Ends of mim_cap's ranges and random sets inside them, drawn for signoff outside CI

# Run inside Magic from the project's root, then
#   signoff run build/mim_sweep/sweep.toml --only drc,lvs,pex
# The score is not a gate. A failing set is mended and added to lib/cells.tcl.

source lib/common.tcl
source lib/mim_cap.tcl
set folder build/mim_sweep
file delete -force $folder
file mkdir $folder

set sets {}
foreach w {2 30} {
    foreach l {2 30} {
        foreach rows {1 16} {
            foreach columns {1 16} {
                foreach shield {false true} {
                    lappend sets [list w $w l $l rows $rows columns $columns shield $shield]
                }
            }
        }
    }
}

# fixed seed, so the same draws come back on every run
expr {srand(130)}
proc draw_length {} {
    return [pohaku::snap [expr {2.0 + 28.0 * rand()}]]
}
for {set draw 0} {$draw < 8} {incr draw} {
    lappend sets [list w [draw_length] l [draw_length] \
        rows [expr {1 + int(16 * rand())}] columns [expr {1 + int(16 * rand())}] \
        shield [expr {rand() < 0.5 ? "true" : "false"}]]
}

set cells {}
set table [open [file join $folder sets.txt] w]
foreach changes $sets {
    set cell sweep_[llength $cells]
    set params [dict merge [mim_cap::defaults] $changes]
    pohaku::build mim_cap $cell $params [file join $folder cells]
    lappend cells "\"$cell\""
    puts $table "$cell $changes"
}
close $table

set config [open [file join $folder sweep.toml] w]
puts $config "# written by tests/mim_sweep.tcl"
puts $config "include = \"signoff/primitives.limits.toml\""
puts $config "name = \"mim_sweep\"\n"
puts $config "\[library\]"
puts $config "cells = \[[join $cells {, }]\]"
puts $config "layout = \"$folder/cells/{cell}.mag\""
puts $config "schematic = \"$folder/cells/{cell}.spice\""
close $config
puts "[llength $cells] cells in $folder"
quit -noprompt
