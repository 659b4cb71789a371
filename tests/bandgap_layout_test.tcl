# The bandgap layout's helpers: units, labels, instances and the channel's tracks

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
set env(BANDGAP_LAYOUT_LIBRARY) 1
source blocks/bandgap/cells.tcl
source blocks/bandgap/layout.tcl
set scratch [file join $root build tests bandgap_layout]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# units of a .mag file
expect_true unit/half {[bandgap::layout::unit "magic\ntech sky130A\nmagscale 1 2\n"] == 0.005}
expect_true unit/default {[bandgap::layout::unit "magic\ntech sky130A\n"] == 0.01}

# labels, in um, by each file's own unit
set bandgap::layout::cells $scratch
write_file [file join $scratch half.mag] "magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect -60 -406 20000 -330\n<< labels >>\nflabel metal2 -60 -406 60 -306 0 FreeSans 480 0 0 0 D1\n<< end >>\n"
write_file [file join $scratch whole.mag] "magic\ntech sky130A\n<< metal4 >>\nrect 5000 8900 6000 9100\n<< labels >>\nflabel metal4 5864 8926 5924 9076 0 FreeSans 240 0 0 0 TOP\n<< end >>\n"
lassign [dict get [bandgap::layout::labels half] D1] layer x0 y0 x1 y1
expect_true labels/half {$layer eq "metal2" && abs($x0 + 0.3) < 1e-9 && abs($y1 + 1.53) < 1e-9}
lassign [dict get [bandgap::layout::labels whole] TOP] layer x0 y0
expect_true labels/whole {$layer eq "metal4" && abs($x0 - 58.64) < 1e-9 && abs($y0 - 89.26) < 1e-9}
lassign [bandgap::layout::port_centre half [dict get [bandgap::layout::labels half] D1]] x y
expect_true labels/centre_on_wire {abs($x) < 1e-9 && abs($y + 1.84) < 1e-9} "centre $x $y"
write_file [file join $scratch none.mag] "magic\ntech sky130A\n<< end >>\n"
expect_error labels/none "*has no port label*" {bandgap::layout::labels none}
expect_error labels/missing "*cannot be read*" {bandgap::layout::labels nowhere}
write_file [file join $scratch bare.mag] "magic\ntech sky130A\n<< labels >>\nflabel metal2 0 0 10 10 0 FreeSans 480 0 0 0 A\n<< end >>\n"
expect_error labels/no_wire "*no metal2 under label*" {bandgap::layout::port_centre bare [dict get [bandgap::layout::labels bare] A]}

# instances: a cell of several devices once, a cell of one device per device
set devices {
    MA {mos {d x g g s VSS b VSS}}
    MB {mos {d y g g s VSS b VSS}}
    MC {mos {d x g y s VSS b VSS}}
    MD {mos {d z g z s VSS b VSS}}
}
set placement {
    MA {cell pair letter A ports {d D1 g G s S1 b B}}
    MB {cell pair letter B ports {d D2 g G s S2 b B}}
    MC {cell single letter A ports {d D1 g G s S b B}}
    MD {cell single letter A ports {d D1 g G s S b B}}
}
set instances [bandgap::cells::instances $devices $placement]
expect_true instances/names {[lsort [dict keys $instances]] eq {MC MD pair}}
expect_true instances/shared_ports {[dict get $instances pair ports] eq {D1 x G g S1 VSS B VSS D2 y S2 VSS}}
expect_true instances/own_ports {[dict get $instances MC ports G] eq "y" && [dict get $instances MD ports G] eq "z"}
expect_error instances/unknown_device "*MX has a cell*" {bandgap::cells::instances $devices [dict merge $placement {MX {cell single letter A ports {d D1}}}]}
dict set devices MB {mos {d y g h s VSS b VSS}}
expect_error instances/gate_conflict "*port G of pair is g for one device and h for MB*" {bandgap::cells::instances $devices $placement}

# tracks: left edge, with the nets that must run below placed first
set bandgap::layout::pitch 1.2
set tracks [bandgap::layout::tracks {a {0 10} b {12 20} c {5 15}} {}]
expect_true tracks/packed {$tracks eq {{a b} c}} $tracks
set tracks [bandgap::layout::tracks {a {0 10} b {11 20}} {}]
expect_true tracks/too_close {$tracks eq {a b}} $tracks
set tracks [bandgap::layout::tracks {a {0 10} b {12 20}} {a b}]
expect_true tracks/above {$tracks eq {b a}} $tracks
set tracks [bandgap::layout::tracks {b {12 20} a {0 10}} {b a}]
expect_true tracks/above_other_order {$tracks eq {a b}} $tracks
set tracks [bandgap::layout::tracks {VDD {0 5} a {8 10}} {}]
expect_true tracks/rail_alone {$tracks eq {VDD a}} $tracks
expect_error tracks/loop "*form a loop among a, b*" {bandgap::layout::tracks {a {0 10} b {12 20}} {a b b a}}

puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed != 0}]
