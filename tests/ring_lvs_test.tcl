# The ring netlist check, on made-up netlists and on extracted cells

source tests/harness.tcl
source checks/ring_lvs.tcl

set schematic ".subckt ring SUB\n.ends ring\n"
set good "* extracted\n.subckt ring SUB\n.ends\n"
set substrate "port \"SUB\" 1 0 0 1 1 m1\nsubstrate \"SUB\" 0 0 0 0 m1\n"
set well "port \"WELL\" 1 0 0 1 1 m1\nnode \"WELL\" 1 0 0 0 m1\nsubstrate \"VSUBS\" 0 0 0 0 space\n"

expect_true judge/good {[llength [ring_lvs::judge substrate $schematic $good $substrate]] == 0}
expect_true judge/device_in_layout {[string match "*layout holds 1 devices*" \
    [ring_lvs::judge substrate $schematic ".subckt ring SUB\nX0 SUB SUB SUB sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n" $substrate]]}
expect_true judge/device_in_schematic {[string match "*schematic holds devices*" \
    [ring_lvs::judge substrate ".subckt ring SUB\nR1 SUB SUB 1k\n.ends\n" $good $substrate]]}
expect_true judge/extra_port {[string match "*ports 'SUB VSUBS' in the layout*" \
    [ring_lvs::judge substrate $schematic ".subckt ring SUB VSUBS\n.ends\n" $substrate]]}
expect_true judge/renamed_port {[string match "*ports 'C' in the layout, 'SUB' in the schematic*" \
    [ring_lvs::judge substrate $schematic ".subckt ring C\n.ends\n" $substrate]]}
expect_true judge/substrate_not_tied {[string match "*does not tie the substrate*" \
    [ring_lvs::judge substrate $schematic $good "port \"SUB\" 1 0 0 1 1 m1\nnode \"SUB\" 1 0 0 0 m1\n"]]}
expect_true judge/well_ring {[llength [ring_lvs::judge well ".subckt ring WELL\n.ends\n" ".subckt ring WELL\n.ends\n" $well]] == 0}
expect_true judge/well_on_substrate {[string match "*is the substrate, not a well*" \
    [ring_lvs::judge well ".subckt ring WELL\n.ends\n" ".subckt ring WELL\n.ends\n" "substrate \"WELL\" 0 0 0 0 m1\n"]]}
expect_error judge/garbled "no .subckt line" {ring_lvs::judge substrate $schematic "subckt ring SUB\n" $substrate}
expect_error judge/no_ends "no .ends line" {ring_lvs::judge substrate $schematic ".subckt ring SUB\n" $substrate}
expect_error judge/empty "no .subckt line" {ring_lvs::judge substrate $schematic "" $substrate}
expect_error judge/unknown_kind "unknown ring kind*" {ring_lvs::judge guard $schematic $good $substrate}

# extracted cells as built
set folder build/tests/ring_lvs
file delete -force $folder
expect_true extract/sub_ring {[llength [ring_lvs::check sub_ring substrate $folder]] == 0}
expect_true extract/nwell_ring {[llength [ring_lvs::check nwell_ring well $folder]] == 0}
expect_true extract/sub_ring_as_well {[llength [ring_lvs::check sub_ring well $folder]] == 1}
expect_error extract/missing_cell "*couldn't open*" {ring_lvs::check no_such_ring substrate $folder}

# a copy of the built ring with its port label deleted
file mkdir $folder/unlabelled
file copy -force build/cells/sub_ring.mag $folder/unlabelled/sub_ring_unlabelled.mag
file copy -force build/cells/sub_ring.spice $folder/unlabelled/sub_ring_unlabelled.spice
load [file normalize $folder/unlabelled/sub_ring_unlabelled] -silent
select top cell
erase labels
save [file normalize $folder/unlabelled/sub_ring_unlabelled.mag]
# Magic then writes no subcircuit at all, and the check must fail
expect_error extract/unlabelled "no .subckt line" {
    ring_lvs::check_files [file normalize $folder/unlabelled] sub_ring_unlabelled substrate $folder
}

harness::finish
exit
