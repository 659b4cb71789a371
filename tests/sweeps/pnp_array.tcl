# Ends of pnp_array's ranges, a sweep of tap_width and fixed-seed sets, outside CI

# Run inside Magic from the project's root, then
#   signoff run build/sweep_pnp_array/sweep.toml --only drc,lvs,pex
# The score is not a gate. A failing set is mended and added to lib/cells.tcl.

source lib/common.tcl
source lib/pnp_array.tcl
source tests/sweeps/sweep.tcl

# tap_width at its ends, at the widths that once broke licon.2, and between
set sets {}
foreach ring {0 1 2 3} {
    foreach q3 {false true} {
        if {$q3 && $ring == 0} {
            continue
        }
        foreach width {0.41 0.415 0.42 0.5 1.0 3.26 5.0} {
            lappend sets [format "r%d_%s_%s" $ring [expr {$q3 ? "q3" : "noq3"}] [string map {. p} $width]] \
                [list ring $ring q3 $q3 tap_width $width]
        }
    }
}

# fixed seed, so the same draws come back on every run
expr {srand(8)}
for {set draw 0} {$draw < 8} {incr draw} {
    set ring [expr {int(4 * rand())}]
    set q3 [expr {$ring > 0 && rand() < 0.5 ? "true" : "false"}]
    set width [pohaku::snap [expr {0.41 + 4.59 * rand()}]]
    lappend sets draw_$draw [list ring $ring q3 $q3 tap_width $width]
}

sweep::write pnp_array $sets
