# Builds the sets of one generator's range sweep and writes a signoff configuration for them

namespace eval sweep {}

# sets holds a name and the changes to the defaults for each cell. A set that
# the generator refuses stops the sweep, because every set lies inside the
# documented range.
proc sweep::write {generator sets} {
    set folder build/sweep_$generator
    file delete -force $folder
    file mkdir $folder

    set cells {}
    set table [open [file join $folder sets.txt] w]
    foreach {name changes} $sets {
        set params [dict merge [${generator}::defaults] $changes]
        if {[catch {pohaku::build $generator $name $params [file join $folder cells]} message]} {
            close $table
            puts stderr "sweep: $generator refused $name: $message"
            exit 1
        }
        lappend cells "\"$name\""
        puts $table [list $name $changes]
    }
    close $table

    set config [open [file join $folder sweep.toml] w]
    puts $config "# written by tests/sweeps/sweep.tcl for tests/sweeps/$generator.tcl"
    puts $config "include = \"signoff/primitives.limits.toml\""
    puts $config "name = \"sweep_$generator\"\n"
    puts $config "\[library\]"
    puts $config "cells = \[[join $cells {, }]\]"
    puts $config "layout = \"$folder/cells/{cell}.mag\""
    puts $config "schematic = \"$folder/cells/{cell}.spice\""
    close $config
    puts "[llength $cells] cells in $folder"
    exit 0
}
