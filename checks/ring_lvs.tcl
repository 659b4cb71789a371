# Netlist check of the guard-ring cells, which signoff's lvs cannot judge

namespace eval ring_lvs {}

# Ports and device lines of the first subcircuit in a SPICE text
proc ring_lvs::parse {text} {
    if {![regexp -line {^\.subckt\s+(\S+)((?:[ \t]+\S+)*)[ \t]*$} $text -> name ports]} {
        error "no .subckt line"
    }
    if {![regexp -line {^\.ends} $text]} {
        error "no .ends line"
    }
    set devices [regexp -all -line -inline {^[XxMmRrCcQqDd]\S*\s.*$} $text]
    return [list name $name ports [string trim $ports] devices $devices]
}

# Problems found between the schematic and the extraction of one ring cell.
# kind is substrate or well: a substrate ring's port must be the substrate
# node of the extraction, a well ring's port must not be.
proc ring_lvs::judge {kind schematic extracted ext} {
    set problems {}
    set want [ring_lvs::parse $schematic]
    set got [ring_lvs::parse $extracted]
    if {[llength [dict get $want devices]]} {
        lappend problems "the schematic holds devices"
    }
    if {[llength [dict get $got devices]]} {
        lappend problems "the layout holds [llength [dict get $got devices]] devices"
    }
    if {[dict get $want ports] ne [dict get $got ports]} {
        lappend problems "ports '[dict get $got ports]' in the layout, '[dict get $want ports]' in the schematic"
    }
    set port [lindex [dict get $want ports] 0]
    set on_substrate [regexp -line "^substrate \"$port\" " $ext]
    if {$kind eq "substrate" && !$on_substrate} {
        lappend problems "port $port does not tie the substrate"
    }
    if {$kind eq "well" && $on_substrate} {
        lappend problems "port $port is the substrate, not a well"
    }
    if {$kind ni {substrate well}} {
        error "unknown ring kind '$kind'"
    }
    return $problems
}

proc ring_lvs::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Extracts CELL.mag of the cell folder with Magic into the folder and judges
# it against CELL.spice of the cell folder
proc ring_lvs::check_files {cells cell kind folder} {
    set folder [file normalize $folder]
    file mkdir $folder
    set layout [file normalize [file join $cells $cell.mag]]
    if {![file exists $layout]} {
        error "couldn't open $layout"
    }
    load [file rootname $layout] -silent
    select top cell
    set here [pwd]
    cd $folder
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice -o [file join $folder $cell.spice]
    cd $here
    return [ring_lvs::judge $kind \
        [ring_lvs::read_file [file join $cells $cell.spice]] \
        [ring_lvs::read_file [file join $folder $cell.spice]] \
        [ring_lvs::read_file [file join $folder $cell.ext]]]
}

proc ring_lvs::check {cell kind folder} {
    return [ring_lvs::check_files build/cells $cell $kind $folder]
}
