# Ends of mirror_pair's ranges and fixed-seed sets inside them, outside CI

# Run inside Magic from the project's root, then
#   signoff run build/sweep_mirror_pair/sweep.toml --only drc,lvs,pex
# The score is not a gate. A failing set is mended and added to lib/cells.tcl.

source lib/common.tcl
source lib/mirror_pair.tcl
source tests/sweeps/sweep.tcl

set sets {
    e01_w_min        {w 0.42 l 0.15}
    e02_w_max        {w 25}
    e03_l_max        {l 20}
    e04_pfet_min     {device pfet_01v8 w 0.42 l 0.15}
    e05_lvt_min      {device pfet_01v8_lvt w 0.42 l 0.35}
    e06_fingers_1    {fingers 1}
    e07_fingers_8    {fingers 8}
    e08_devices_1    {devices 1 pattern A fingers 1 source common}
    e09_devices_6    {devices 6 pattern ABCDEFFEDCBA gate split source separate fingers 1}
    e10_dummies_4    {dummies 4}
    e11_stack_4      {stack 4 l 20 fingers 1}
    e12_largest      {pattern ABBAABBAABBAABBA fingers 4 w 25 l 20}
    e13_pattern_16   {pattern ABBAABBAABBAABBA fingers 3 gate split}
    e14_smallest     {device pfet_01v8_lvt w 0.42 l 0.35 fingers 1 devices 1 pattern A source common}
    e15_stack_4_min  {stack 4 l 0.15 w 0.42 fingers 8 devices 1 pattern AA}
    e16_pfet_odd     {device pfet_01v8 l 0.15 w 0.42 stack 2 fingers 3 gate split}
    e17_lvt_6        {device pfet_01v8_lvt w 25 l 20 fingers 1 devices 6 pattern ABCDEFFEDCBA gate split source common}
    e18_odd_pattern  {pattern ABABA fingers 1}
    e19_dummies_big  {device pfet_01v8 w 25 l 20 dummies 4 fingers 1}
    e20_lvt_stack    {device pfet_01v8_lvt w 0.42 l 0.35 stack 4 fingers 2 pattern ABBAABBA gate split}
}
expr {srand(20261225)}
set devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
set count 0
while {$count < 8} {
    set device [lindex $devices [expr {int(rand() * 3)}]]
    set shortest [dict get $mirror_pair::shortest $device]
    set w [pohaku::snap [expr {0.42 + rand() * (25 - 0.42)}]]
    set l [pohaku::snap [expr {$shortest + (rand() ** 2) * (20 - $shortest)}]]
    set number [expr {1 + int(rand() * 6)}]
    set letters [mirror_pair::letters $number]
    set half [expr {$number + int(rand() * (9 - $number))}]
    set chosen [lrange $letters 0 end]
    while {[llength $chosen] < $half} {
        lappend chosen [lindex $letters [expr {int(rand() * $number)}]]
    }
    set shuffled {}
    foreach letter $chosen {
        set shuffled [linsert $shuffled [expr {int(rand() * ([llength $shuffled] + 1))}] $letter]
    }
    set left [join $shuffled ""]
    set pattern $left[string reverse $left]
    if {rand() < 0.3} {
        set pattern $left[string range [string reverse $left] 1 end]
    }
    set changes [list device $device w $w l $l fingers [expr {1 + int(rand() * 8)}] devices $number \
        pattern $pattern gate [lindex {shared split} [expr {int(rand() * 2)}]] \
        source [lindex {common separate} [expr {int(rand() * 2)}]] dummies [expr {1 + int(rand() * 4)}] \
        stack [expr {1 + int(rand() * 4)}]]
    set params [dict merge [mirror_pair::defaults] $changes]
    if {[catch {mirror_pair::check $params}]} {
        continue
    }
    incr count
    lappend sets r0$count $changes
}

sweep::write mirror_pair $sets
