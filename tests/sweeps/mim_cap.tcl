# Ends of mim_cap's ranges and fixed-seed sets inside them, outside CI

# Run inside Magic from the project's root, then
#   signoff run build/sweep_mim_cap/sweep.toml --only drc,lvs,pex
# The score is not a gate. A failing set is mended and added to lib/cells.tcl.

source lib/common.tcl
source lib/mim_cap.tcl
source tests/sweeps/sweep.tcl

set sets {}
foreach w {2 30} {
    foreach l {2 30} {
        foreach rows {1 16} {
            foreach columns {1 16} {
                foreach shield {false true} {
                    lappend sets sweep_[expr {[llength $sets] / 2}] \
                        [list w $w l $l rows $rows columns $columns shield $shield]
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
    lappend sets sweep_[expr {[llength $sets] / 2}] [list w [draw_length] l [draw_length] \
        rows [expr {1 + int(16 * rand())}] columns [expr {1 + int(16 * rand())}] \
        shield [expr {rand() < 0.5 ? "true" : "false"}]]
}

sweep::write mim_cap $sets
