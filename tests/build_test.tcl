# The layout build's exit status on good, refused and garbled cell lists

source tests/harness.tcl
set root [pwd]
set scratch [file join $root build tests build]
file delete -force $scratch
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# Copies lib/ and the bandgap's cell sets with the given cell list appended
# to cells.tcl, runs the build on the copy and returns its exit status and
# output
proc build_copy {case addition {wanted ""} {sizes ""} {support ""}} {
    set folder [file join $::scratch $case]
    file mkdir [file join $folder blocks bandgap]
    file copy [file join $::root lib] $folder
    foreach file {cells.tcl sizes.tcl support.tcl} {
        file copy [file join $::root blocks bandgap $file] [file join $folder blocks bandgap]
    }
    foreach {text file} [list $sizes sizes.tcl $support support.tcl] {
        if {$text ne ""} {
            set channel [open [file join $folder blocks bandgap $file] w]
            puts $channel $text
            close $channel
        }
    }
    set channel [open [file join $folder lib cells.tcl] a]
    puts $channel $addition
    close $channel
    set saved [array get ::env]
    set ::env(POHAKU_OUT) [file join $folder cells]
    if {$wanted ne ""} {
        set ::env(POHAKU_CELLS) $wanted
    }
    set code [catch {exec {*}$::magic [file join $folder lib build.tcl] 2>@1} output]
    array unset ::env POHAKU_*
    array set ::env $saved
    return [list $code $output]
}

lassign [build_copy good {set cells {small sub_ring {}}}] code output
expect_true build/good {$code == 0 && [file exists [file join $scratch good cells small.mag]]} $output

lassign [build_copy refused {set cells {small sub_ring {} bad pnp_array {ring 9}}}] code output
expect_true build/refused_cell_fails {$code != 0 && [string match "*bad: pnp_array: parameter 'ring' = 9*" $output]} $output
expect_true build/refused_keeps_others {[file exists [file join $scratch refused cells small.mag]]}

lassign [build_copy garbled "set cells \{"] code output
expect_true build/garbled_list_fails {$code != 0} $output

lassign [build_copy unknown_generator {set cells {odd no_such_generator {}}}] code output
expect_true build/unknown_generator_fails {$code != 0} $output

lassign [build_copy nothing_wanted {set cells {small sub_ring {}}} no_such_cell] code output
expect_true build/nothing_built_fails {$code != 0 && [string match "*no cell was built*" $output]} $output

# the bandgap's cells follow its sizes and support sizes, and garbled ones stop the build
lassign [build_copy bandgap "" mirror_pair_load] code output
expect_true build/bandgap_cell {$code == 0 && [file exists [file join $scratch bandgap cells mirror_pair_load.mag]]} $output
lassign [build_copy sizes_garbled "" mirror_pair_load "# garbled\ndevices \{"] code output
expect_true build/sizes_garbled_fails {$code != 0 && [string match "*bandgap cells:*is not a Tcl dict*" $output]} $output
lassign [build_copy support "" mirror_pair_md] code output
expect_true build/support_cell {$code == 0 && [file exists [file join $scratch support cells mirror_pair_md.mag]]} $output
lassign [build_copy support_garbled "" mirror_pair_md "" "# garbled\ndevices \{"] code output
expect_true build/support_garbled_fails {$code != 0 && [string match "*bandgap cells:*support.tcl is not a Tcl dict*" $output]} $output

harness::finish
