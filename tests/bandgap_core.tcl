# The sized core and OTA as kit devices and plain resistors, for the flow's second simulations

namespace eval bandgap_core {}

# A sized device as its fingers, as the flow draws them
proc bandgap_core::device {state name drain gate source bulk} {
    return [gmid::sized_core::device $name [dict get $state sized $name] $drain $gate $source $bulk]
}

proc bandgap_core::resistor {state name first second} {
    return "r[string tolower $name] $first $second [format %.6g [dict get $state resistors values $name value]]"
}

# The core and the OTA with the loop broken between the driver side of G,
# at M7 and M8, and the gates of M1, M2, M3 and M9. The break's sources are
# zero, so at DC the loop is closed.
proc bandgap_core::netlist {state} {
    set pnp $gmid::core::pnp
    set lines [list "vdd vdd 0 dc [dict get $state roles design vdd]"]
    foreach {name drain} {M1 a M2 b M3 vcore M9 tail} {
        set source s[string range [string tolower $name] 1 end]
        lappend lines [bandgap_core::resistor $state RS[string range $name 1 end] vdd $source] \
            {*}[bandgap_core::device $state $name $drain g $source vdd]
    }
    lappend lines [bandgap_core::resistor $state RS8 vdd s8] {*}[bandgap_core::device $state M8 gd gd s8 vdd]
    lappend lines "xq1 0 0 a $pnp m=1" \
        [bandgap_core::resistor $state R1 b e8] "xq8 0 0 e8 $pnp m=[dict get $state roles core ratio]" \
        [bandgap_core::resistor $state R2 vcore e3] "xq3 0 0 e3 $pnp m=1" \
        "cvcore vcore 0 1p"
    lappend lines {*}[bandgap_core::device $state M5 y a tail tail] {*}[bandgap_core::device $state M6 x b tail tail]
    lappend lines [bandgap_core::resistor $state RS10 s10 0] {*}[bandgap_core::device $state M10 y y s10 0]
    lappend lines [bandgap_core::resistor $state RS11 s11 0] {*}[bandgap_core::device $state M11 x y s11 0]
    lappend lines [bandgap_core::resistor $state RS7 s7 0] {*}[bandgap_core::device $state M7 gd x s7 0]
    lappend lines "ccc x 0 [format %.6g [dict get $state loop cc]]" \
        "vloop g gd dc 0" "iloop 0 gd dc 0"
    return $lines
}

# near the PTAT state, since the netlist has no start-up
proc bandgap_core::nodesets {state tables} {
    set vdd [dict get $state roles design vdd]
    set va [dict get [gmid::core::at $tables tt 27 $vdd] va]
    set sized [dict get $state sized]
    set g [expr {$vdd - [dict get $sized M8 degeneration] - [dict get $sized M8 vgs]}]
    set load [expr {[dict get $sized M10 degeneration] + [dict get $sized M10 vgs]}]
    set tail [expr {$va + [dict get $sized M5 vgs]}]
    set values {}
    foreach {node value} [list g $g a $va b $va x $load y $load tail $tail] {
        lappend values "v($node)=[format %.4f $value]"
    }
    return ".nodeset [join $values]"
}
