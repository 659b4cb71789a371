# The bandgap's xschem netlist against blocks/bandgap's topology and sizes

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source blocks/bandgap/cells.tcl
set scratch [file join build tests bandgap_schematic]
file delete -force $scratch
file mkdir $scratch

namespace eval schematic_check {
    variable resistor_tolerance 0.001
    variable capacitor_tolerance 0.005
    # well under the 5 nm grid
    variable length_tolerance 1e-4
}

# reading

# A Tcl dict file after its comment lines
proc schematic_check::table {path} {
    if {[catch {open $path} channel]} {
        error "schematic check: $path cannot be read"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend lines $line
        }
    }
    close $channel
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "schematic check: $path is not a Tcl dict after its comment lines"
    }
    return $text
}

# The netlist's lines with each continuation joined to its line
proc schematic_check::lines {path} {
    if {[catch {open $path} channel]} {
        error "schematic check: netlist $path cannot be read"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "schematic check: $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# One subcircuit instance as a dict of name, nodes, model and params, the
# name upper case and the parameter keys lower case
proc schematic_check::instance {text} {
    set tokens [regexp -all -inline {[^\s=]+='[^']*'|\S+} $text]
    set first [lsearch -regexp $tokens =]
    if {$first < 0} {
        set first [llength $tokens]
    }
    if {$first < 3} {
        error "schematic check: garbled instance, no nodes and model: '$text'"
    }
    set params {}
    foreach token [lrange $tokens $first end] {
        if {![regexp {^([^\s=']+)=('[^']*'|[^\s=']+)$} $token -> key value]} {
            error "schematic check: garbled instance, '$token' is not KEY=VALUE: '$text'"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "schematic check: garbled instance, '$key' is given twice: '$text'"
        }
        dict set params $key $value
    }
    return [dict create name [string toupper [lindex $tokens 0]] \
        nodes [lrange $tokens 1 $first-2] model [lindex $tokens $first-1] params $params]
}

# The ports of .subckt bandgap and its instances by name. Every line but
# comments, the .subckt and .ends lines must be an X instance inside them.
proc schematic_check::netlist {path} {
    set ports {}
    set state before
    set instances {}
    foreach line [schematic_check::lines $path] {
        set text [string trim $line]
        if {$text eq "" || [string match {\**} $text]} {
            continue
        }
        if {$state eq "before" && [regexp -nocase {^\.subckt\s+bandgap((?:\s+\S+)*)\s*$} $text -> words]} {
            set ports [regexp -all -inline {\S+} $words]
            set state inside
        } elseif {$state eq "inside" && [regexp -nocase {^\.ends(\s+bandgap)?$} $text]} {
            set state after
        } elseif {$state eq "inside" && [regexp -nocase {^x\S*\s} $text]} {
            set instance [schematic_check::instance $text]
            set name [dict get $instance name]
            if {[dict exists $instances $name]} {
                error "schematic check: $path holds $name twice"
            }
            dict set instances $name $instance
        } else {
            error "schematic check: unparsed line of $path: '$text'"
        }
    }
    if {$state eq "before"} {
        error "schematic check: $path has no .subckt bandgap"
    }
    if {$state eq "inside"} {
        error "schematic check: $path has no .ends"
    }
    return [list $ports $instances]
}

# figures of one instance

# A parameter that must be a number
proc schematic_check::number {instance key} {
    set params [dict get $instance params]
    if {![dict exists $params $key]} {
        error "[dict get $instance name] has no $key"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "[dict get $instance name] has $key=$value, which is not a number"
    }
    return $value
}

# m of a kit instance, which must equal mult or MF where the symbol writes them
proc schematic_check::count {instance} {
    set m [schematic_check::number $instance m]
    foreach key {mult mf} {
        if {[dict exists $instance params $key] && [schematic_check::number $instance $key] != $m} {
            error "[dict get $instance name] has $key=[dict get $instance params $key] and m=$m"
        }
    }
    return $m
}

proc schematic_check::capacitance {w l count} {
    return [expr {$count * $bandgap::cells::mim_density
        * ($w + $bandgap::cells::mim_edge) * ($l + $bandgap::cells::mim_edge)}]
}

proc schematic_check::same_net {one other} {
    return [string equal -nocase $one $other]
}

proc schematic_check::nodes {instance want} {
    set nodes [dict get $instance nodes]
    if {[llength $nodes] != [llength $want]} {
        error "[dict get $instance name] has nodes '$nodes', not '$want'"
    }
    foreach node $nodes net $want {
        if {![schematic_check::same_net $node $net]} {
            error "[dict get $instance name] has nodes '$nodes', not '$want'"
        }
    }
}

# devices

# The size of a part, from sizes.tcl first, then support.tcl
proc schematic_check::size {sizes support section name} {
    foreach source [list $sizes $support] {
        if {[dict exists $source $section $name]} {
            return [dict get $source $section $name]
        }
    }
    error "$name has no size in sizes.tcl or support.tcl"
}

# A transistor, as NAME or as its stack NAME_1 (at the drain) to NAME_n
proc schematic_check::mos {name nets size own} {
    variable length_tolerance
    dict with nets {}
    dict with size {}
    set names [list X$name]
    if {$stack > 1} {
        set names {}
        for {set part 1} {$part <= $stack} {incr part} {
            lappend names X${name}_$part
        }
    }
    if {[lsort [dict keys $own]] ne [lsort $names]} {
        error "$name is drawn as [lsort [dict keys $own]], not [join $names]"
    }
    set from $d
    set total_l 0.0
    foreach part $names {
        set instance [dict get $own $part]
        if {[dict get $instance model] ne "sky130_fd_pr__$kind"} {
            error "$part is a [dict get $instance model], not sky130_fd_pr__$kind"
        }
        set to [expr {$part eq [lindex $names end] ? $s : [lindex [dict get $instance nodes] 2]}]
        schematic_check::nodes $instance [list $from $g $to $b]
        set from $to
        set finger [schematic_check::number $instance w]
        set length [schematic_check::number $instance l]
        set count [schematic_check::count $instance]
        if {[dict exists $instance params nf] && [schematic_check::number $instance nf] != 1} {
            error "$part has nf=[dict get $instance params nf]; its fingers are m"
        }
        if {abs($finger - $finger_w) > $length_tolerance} {
            error "$part has W $finger per finger, not $finger_w"
        }
        if {abs($length - $unit) > $length_tolerance} {
            error "$part has L $length, not $unit"
        }
        if {$count != $fingers} {
            error "$part has $count fingers, not $fingers"
        }
        if {abs($finger * $count - $w) > 1e-4 * $w} {
            error "$part has W [expr {$finger * $count}] in all, not $w"
        }
        set total_l [expr {$total_l + $length}]
    }
    if {abs($total_l - $l) > $length_tolerance} {
        error "$name has L $total_l in all, not $l"
    }
}

# A resistor as its units NAME_1 to NAME_n in series from p to m, and its
# value from each unit's width and l
proc schematic_check::resistor {name nets sizes support own} {
    variable resistor_tolerance
    variable length_tolerance
    dict with nets {}
    set chain {}
    dict for {unit instance} $own {
        if {![regexp "^X${name}_(\\d+)\$" $unit -> index]} {
            error "$unit is no unit of resistor $name"
        }
        dict set chain [scan $index %d] $instance
    }
    set count [dict size $chain]
    set indices [lsort -integer [dict keys $chain]]
    if {$indices ne [lmap index $indices {expr {[lsearch -exact $indices $index] + 1}}]} {
        error "$name has units $indices, not 1 to $count"
    }

    # the chain and its value
    set from $p
    set ohms 0.0
    set widths {}
    set lengths {}
    for {set index 1} {$index <= $count} {incr index} {
        set instance [dict get $chain $index]
        set unit [dict get $instance name]
        if {![regexp {^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$} [dict get $instance model] -> whole fraction]} {
            error "$unit is a [dict get $instance model], not a res_xhigh_po unit of fixed width"
        }
        lassign [dict get $instance nodes] one other bulk
        if {[llength [dict get $instance nodes]] != 3 || ![schematic_check::same_net $bulk $b]} {
            error "$unit has nodes '[dict get $instance nodes]', which are not two ends and $b"
        }
        if {[schematic_check::same_net $one $from]} {
            set from $other
        } elseif {[schematic_check::same_net $other $from]} {
            set from $one
        } else {
            error "the chain of $name breaks at $unit, which does not touch $from"
        }
        if {[schematic_check::count $instance] != 1} {
            error "$unit has m=[dict get $instance params m]; a unit is one instance"
        }
        set width $whole.$fraction
        set length [schematic_check::number $instance l]
        lappend widths $width
        lappend lengths $length
        set ohms [expr {$ohms + [res_array::unit_ohms $width $length]}]
    }
    if {![schematic_check::same_net $from $m]} {
        error "the chain of $name ends at $from, not $m"
    }

    # against sizes.tcl, whose value is in Ohm, or support.tcl, whose units are given
    if {[dict exists $sizes resistors $name]} {
        set entry [dict get $sizes resistors $name]
        set want_units [expr {[dict exists $entry units] ? [dict get $entry units] : ""}]
        if {$name eq "RF"} {
            set want_units [dict get [lindex [bandgap::cells::rf_array $sizes] 1] units]
        }
        if {$want_units ne "" && $count != $want_units} {
            error "$name has $count units, not $want_units"
        }
        foreach width $widths {
            if {abs($width - [dict get $entry width]) > 1e-9} {
                error "$name has a unit of width $width, not [dict get $entry width]"
            }
        }
        set value [dict get $entry value]
        if {abs($ohms - $value) > $resistor_tolerance * $value} {
            error [format "%s is %.6g Ohm, %.3f %% off %s Ohm" $name $ohms [expr {100 * ($ohms / $value - 1)}] $value]
        }
    } elseif {[dict exists $support resistors $name]} {
        dict with support resistors $name {}
        if {$count != $units} {
            error "$name has $count units, not $units"
        }
        foreach unit_width $widths unit_length $lengths {
            if {abs($unit_width - $width) > 1e-9 || abs($unit_length - $length) > $length_tolerance} {
                error "$name has a unit of $unit_width x $unit_length um, not $width x $length um"
            }
        }
    } else {
        error "$name has no size in sizes.tcl or support.tcl"
    }
    return $ohms
}

proc schematic_check::pnp {name nets option sizes own} {
    dict with nets {}
    if {[dict keys $own] ne [list X$name]} {
        error "$name is drawn as [dict keys $own], not X$name"
    }
    set instance [dict get $own X$name]
    if {![string match sky130_fd_pr__pnp_05v5_* [dict get $instance model]]} {
        error "X$name is a [dict get $instance model], not a pnp_05v5"
    }
    schematic_check::nodes $instance [list $c $b $e]
    set units [dict get $sizes pnp units]
    if {$option eq "ratio"} {
        set units [expr {$units * [dict get $sizes pnp ratio]}]
    }
    set count [schematic_check::count $instance]
    if {$count != $units} {
        error "X$name has $count units, not $units"
    }
}

proc schematic_check::capacitor {name nets sizes support own} {
    variable capacitor_tolerance
    dict with nets {}
    if {[dict keys $own] ne [list X$name]} {
        error "$name is drawn as [dict keys $own], not X$name"
    }
    set instance [dict get $own X$name]
    if {[dict get $instance model] ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "X$name is a [dict get $instance model], not sky130_fd_pr__cap_mim_m3_1"
    }
    schematic_check::nodes $instance [list $top $bottom]
    set w [schematic_check::number $instance w]
    set l [schematic_check::number $instance l]
    set count [schematic_check::count $instance]
    set farads [schematic_check::capacitance $w $l $count]
    if {[dict exists $sizes capacitors $name]} {
        set value [dict get $sizes capacitors $name]
        if {abs($farads - $value) > $capacitor_tolerance * $value} {
            error [format "%s is %.6g F, %.3f %% off %s F" $name $farads [expr {100 * ($farads / $value - 1)}] $value]
        }
    } elseif {[dict exists $support capacitors $name]} {
        # drawn in the units that its cell splits it into, so held to its value
        set entry [dict get $support capacitors $name]
        set value [schematic_check::capacitance [dict get $entry w] [dict get $entry l] [dict get $entry count]]
        if {abs($farads - $value) > $capacitor_tolerance * $value} {
            error [format "%s is %.6g F, %.3f %% off %d x %s x %s um" $name $farads [expr {100 * ($farads / $value - 1)}] \
                [dict get $entry count] [dict get $entry w] [dict get $entry l]]
        }
    } else {
        error "$name has no size in sizes.tcl or support.tcl"
    }
    return $farads
}

# The netlist against the topology and sizes. Every problem is collected and
# raised as one error; a clean netlist returns the count of its instances.
proc schematic_check::check {netlist_path sizes_path support_path topology_path} {
    set sizes [bandgap::cells::sizes $sizes_path]
    set support [schematic_check::table $support_path]
    set topology [schematic_check::table $topology_path]
    lassign [schematic_check::netlist $netlist_path] ports instances

    set problems {}
    if {[llength $ports] != [llength [dict get $topology ports]]
            || [lmap port $ports {string toupper $port}] ne [dict get $topology ports]} {
        lappend problems "ports are '[join $ports]', not '[dict get $topology ports]'"
    }
    set claimed {}
    dict for {name entry} [dict get $topology devices] {
        lassign $entry type nets option
        set own [dict filter $instances script {key value} {regexp "^X${name}(_\\d+)?\$" $key}]
        if {![dict size $own]} {
            lappend problems "$name of topology.tcl is not in the netlist"
            continue
        }
        lappend claimed {*}[dict keys $own]
        set code [catch {
            switch -- $type {
                mos { schematic_check::mos $name $nets [schematic_check::size $sizes $support devices $name] $own }
                res { schematic_check::resistor $name $nets $sizes $support $own }
                pnp { schematic_check::pnp $name $nets $option $sizes $own }
                cap { schematic_check::capacitor $name $nets $sizes $support $own }
                default { error "$name has type '$type'" }
            }
        } message]
        if {$code} {
            lappend problems $message
        }
    }
    foreach name [dict keys $instances] {
        set owners [llength [lsearch -all -exact $claimed $name]]
        if {$owners == 0} {
            lappend problems "$name is no device of topology.tcl"
        } elseif {$owners > 1} {
            lappend problems "$name is claimed by $owners devices of topology.tcl"
        }
    }
    if {[llength $problems]} {
        error "schematic check: [join $problems {; }]"
    }
    return [dict size $instances]
}

# copies of the netlist and sizes

set netlist [file join build xschem bandgap.spice]
set sizes_file blocks/bandgap/sizes.tcl
set support_file blocks/bandgap/support.tcl
set topology_file blocks/bandgap/topology.tcl

proc check {netlist {sizes ""} {support ""}} {
    if {$sizes eq ""} {
        set sizes $::sizes_file
    }
    if {$support eq ""} {
        set support $::support_file
    }
    return [schematic_check::check $netlist $sizes $support $::topology_file]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The netlist with its continuations joined and each edit, a line pattern
# and its replacement, made exactly once. A \n in a replacement is a new line.
proc netlist_copy {case edits} {
    set text [join [schematic_check::lines $::netlist] \n]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text [string map {\\n \n} $replacement] text] != 1} {
            error "$case: '$pattern' does not match exactly one line"
        }
    }
    return [write_text [file join $::scratch $case.spice] $text]
}

# sizes.tcl or support.tcl with one value set
proc sizes_copy {case path keys value} {
    set sizes [schematic_check::table $path]
    dict set sizes {*}$keys $value
    set text "# $case, written by tests/bandgap_schematic_test.tcl from $path\n"
    dict for {section entry} $sizes {
        append text [list $section $entry] \n
    }
    return [write_text [file join $::scratch $case.tcl] $text]
}

# netlisting

set code [catch {exec make -s -B -C $root build/xschem/bandgap.spice 2>@1} output]
expect_true netlist/xschem {$code == 0 && [file exists $netlist]} $output

set code [catch {exec tclsh xschem/bandgap.tcl [file join $scratch drawn] 2>@1} output]
expect_true drawn/generator {$code == 0} $output
foreach file {bandgap.sch bandgap.sym} {
    set code [catch {expr {[read_text [file join $scratch drawn $file]] eq [read_text [file join xschem $file]]}} same]
    expect_true drawn/$file {$code == 0 && $same} "xschem/$file is not what xschem/bandgap.tcl draws today: $same"
    set code [catch {lindex [split [read_text [file join xschem $file]] \n] 1} second]
    expect_true drawn/$file/named {[string match "* Written by xschem/bandgap.tcl from blocks/bandgap*" $second]} $second
}

# refusals of the generator
source xschem/bandgap.tcl
expect_true generator/pins {[bandgap::schematic::pins sky130_fd_pr/pfet_01v8.sym] eq {{D 20.0 30.0} {G -20.0 0.0} {S 20.0 -30.0} {B 20.0 0.0}}}
expect_error generator/no_symbol "*the kit has no symbol sky130_fd_pr/nokit.sym*" {bandgap::schematic::pins sky130_fd_pr/nokit.sym}
expect_error generator/pin_count "*M1 has 3 nets and sky130_fd_pr/pfet_01v8.sym 4 pins*" {
    bandgap::schematic::instance {M1 pfet_01v8 {a g s1} {W 1 L 1 nf 1 mult 1}} 0 0 0
}
expect_error generator/stray_instance "*instance XYZ_1 belongs to no device of topology.tcl*" {
    bandgap::schematic::arrange {{XYZ_1 pfet_01v8 {a g s1 VDD} {}}}
}
set groups $bandgap::schematic::groups
set bandgap::schematic::groups [string map {" CD " " "} $groups]
expect_error generator/device_in_no_group "*device CD of topology.tcl is in no group*" {
    bandgap::schematic::arrange [bandgap::parts::instances]
}
set bandgap::schematic::groups [string map {"{SF CF}" "{SF CF CD}"} $groups]
expect_error generator/device_in_two_groups "*CD is in two groups*" {
    bandgap::schematic::arrange [bandgap::parts::instances]
}
set bandgap::schematic::groups $groups

# a testbench places bandgap.sym through the project's xschemrc
set benches [file join $scratch benches]
file mkdir $benches
write_text [file join $benches tb_schematic_test.sch] [join {
    "v {xschem version=3.4.7 file_version=1.2}"
    "G {}" "K {}" "V {}" "S {}" "E {}"
    "C {bandgap.sym} 0 0 0 0 {name=xdut}"
    "C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}"
    "C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}"
    "C {lab_pin.sym} 100 -20 0 1 {name=l3 lab=vref}"
    "C {lab_pin.sym} 100 20 0 1 {name=l4 lab=vcore}"
} \n]\n
set bench_netlist [file join build xschem tb_schematic_test.spice]
catch {exec make -s -C $root TESTBENCH_DIR=$benches $bench_netlist 2>@1} output
set code [catch {read_text $bench_netlist} text]
expect_true testbench/instance {$code == 0 && [regexp -line {^xdut vdd 0 vref vcore bandgap$} $text]} $output
expect_true testbench/subckt {$code == 0 && [regexp -line {^\.subckt bandgap VDD VSS VREF VCORE$} $text]} $output
file delete $bench_netlist

# the netlist as drawn
set code [catch {check $netlist} count]
expect_true good/clean {$code == 0} $count
expect_true good/instances {$code == 0 && $count == [llength [regexp -all -inline -line {^X} [read_text $netlist]]]} $count
set topology [schematic_check::table $topology_file]
expect_true good/ports {[lindex [schematic_check::netlist $netlist] 0] eq [dict get $topology ports]}
expect_true good/continuations {[regexp -line {^\+ } [read_text $netlist]]} "xschem wrote no continuation line, so the joining of them is not tried here"

# hand values: 3 units of 10 x 20 um are 3 x 2 fF x 10.15 x 20.15
expect_near hand/capacitance [expr {[schematic_check::capacitance 10 20 3] * 1e12}] 1.227135 1e-6
set instance [schematic_check::instance "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=3 m=3"]
expect_true hand/parse {[dict get $instance nodes] eq {a b} && [dict get $instance params] eq {w 10 l 20 mf 3 m 3}}
set instance [schematic_check::instance "XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 ad='int((nf+1)/2) * W/nf' m=2"]
expect_true hand/quoted {[dict get $instance model] eq "sky130_fd_pr__nfet_01v8" && [dict get $instance params m] == 2}

# devices changed in the netlist
foreach {case edits pattern} {
    w_step        {{^(XM1 .* W=)10\.635 } {\110.640 }}                          "*XM1 has W 10.640 per finger, not 10.635*"
    fingers_more  {{^(XM5 .* mult=)10 m=10$} {\111 m=11}}                       "*XM5 has 11 fingers, not 10*"
    fingers_m     {{^(XM7 .* )m=16$} {\1m=15}}                                  "*XM7 has mult=16 and m=15*"
    l_step        {{^(XMR .* L=)12 } {\112.005 }}                               "*XMR has L 12.005, not 12*"
    nf            {{^(XM2 .* nf=)1 } {\12 }}                                    "*XM2 has nf=2*"
    kind          {{^(XM6 .*)sky130_fd_pr__pfet_01v8_lvt } {\1sky130_fd_pr__pfet_01v8 }} "*XM6 is a sky130_fd_pr__pfet_01v8, not sky130_fd_pr__pfet_01v8_lvt*"
    gate          {{^XM1 a g s1 } {XM1 a a s1 }}                                "*XM1 has nodes 'a a s1 VDD', not 'a g s1 VDD'*"
    unit_missing  {{^XR2_17 .*\n} {}}                                           "*R2 has units * not 1 to 38*"
    unit_rejoined {{^XRS1_4 .*\n} {} {^(XRS1_3 RS1_2) RS1_3 } {\1 s1 }}         "*RS1 has 3 units, not 4*"
    unit_broken   {{^(XR1_3 R1_2) R1_3 } {\1 R1_x }}                            "*the chain of R1 breaks at XR1_4*"
    unit_short    {{^(XR2_39 .* L=)7\.230 } {\112.660 }}                        "*R2 is * Ohm, * % off 173385 Ohm*"
    unit_width    {{^(XRT_2 .*)res_xhigh_po_0p35 } {\1res_xhigh_po_0p69 }}      "*RT has a unit of 0.69 x 182 um, not 0.35 x 182 um*"
    rf_unit       {{^XRF_148 .*\n} {} {^(XRF_147 RF_146) RF_147 } {\1 VREF }}   "*RF has 147 units, not 148*"
    mf_off        {{^(XCC .* MF=)25 m=25} {\124 m=24}}                          "*CC is * F, -4.0* % off 4.436e-11 F*"
    mf_alone      {{^(XCF .* MF=)12 } {\113 }}                                  "*XCF has mf=13 and m=12*"
    support_cap   {{^(XCD .* W=)24\.350 } {\124.500 }}                          "*CD is * F, 0.6* % off 1 x 34.5 x 34.5 um*"
    pnp_units     {{^(XQ8 .* m=)8 mult=8} {\17 mult=7}}                        "*XQ8 has 7 units, not 8*"
    missing       {{^XMBN2 .*\n} {}}                                            "*MBN2 of topology.tcl is not in the netlist*"
    extra         {{^(\.ends)} {XEXTRA a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1\n\1}} "*XEXTRA is no device of topology.tcl*"
    ports         {{^\.subckt bandgap VDD VSS VREF VCORE} {.subckt bandgap VDD VSS VCORE VREF}} "*ports are 'VDD VSS VCORE VREF', not 'VDD VSS VREF VCORE'*"
    include       {{^(\.ends)} {.include models_fet.spice\n\1}}                "*unparsed line * '.include models_fet.spice'*"
    element       {{^(\.ends)} {R1 a b 10k\n\1}}                               "*unparsed line * 'R1 a b 10k'*"
    no_ends       {{^\.ends.*$} {}}                                             "*has no .ends*"
    garbled_param {{^(XM3 .* L=)12 } {\1 }}                                     "*garbled instance*"
    garbled_quote {{^(XM8 .* nrs='0\.29 / W)' } {\1 }}                           "*garbled instance*"
    no_model      {{^XSF .*$} {XSF VREF}}                                      "*garbled instance, no nodes and model*"
} {
    if {[catch {netlist_copy $case $edits} path]} {
        harness::report changed/$case 0 $path
        continue
    }
    expect_error changed/$case $pattern {check $path}
}

# garbled and missing netlists
expect_error refused/empty "*has no .subckt bandgap*" {check [write_text [file join $scratch empty.spice] ""]}
expect_error refused/text "*unparsed line*" {check [write_text [file join $scratch text.spice] "this is no netlist\n"]}
set text [read_text $netlist]
set half [string last \n $text [expr {[string length $text] / 2}]]
expect_error refused/truncated "*has no .ends*" {check [write_text [file join $scratch truncated.spice] [string range $text 0 $half]]}
expect_error refused/leading_continuation "*begins with a continuation line*" {check [write_text [file join $scratch leading.spice] "+ W=1\n$text"]}
expect_error refused/missing "*netlist * cannot be read*" {check [file join $scratch none.spice]}
expect_error refused/sizes_missing "*none.tcl cannot be read*" {check $netlist [file join $scratch none.tcl]}

# sizes changed against the netlist
set sizes [schematic_check::table $sizes_file]
set support [schematic_check::table $support_file]
foreach {case path keys value pattern} [list \
    finger_w   $sizes_file   {devices M9 finger_w} 10.64 "*XM9 has W 10.635 per finger, not 10.64*" \
    stack      $sizes_file   {devices M10 stack} 2 "*M10 is drawn as XM10, not XM10_1 XM10_2*" \
    r2_units   $sizes_file   {resistors R2 units} 40 "*R2 has 39 units, not 40*" \
    ratio      $sizes_file   {pnp ratio} 7 "*XQ8 has 8 units, not 7*" \
    rt_units   $support_file {resistors RT units} 6 "*RT has 5 units, not 6*" \
    mt_fingers $support_file {devices MT fingers} 2 "*XMT has 1 fingers, not 2*" \
    cd_count   $support_file {capacitors CD count} 2 "*CD is * F, -50.0* % off 2 x 34.5 x 34.5 um*" \
] {
    set copy [sizes_copy sizes_$case $path $keys $value]
    if {$path eq $sizes_file} {
        expect_error sizes/$case $pattern {check $netlist $copy}
    } else {
        expect_error sizes/$case $pattern {check $netlist "" $copy}
    }
}

# just inside and just past the resistor and capacitor tolerances
set ohms [schematic_check::resistor R1 {p b m e8 b VSS} $sizes $support \
    [dict filter [lindex [schematic_check::netlist $netlist] 1] key XR1_*]]
foreach {case factor} {inside 1.00099 past 1.00101} {
    set copy [sizes_copy r1_$case $sizes_file {resistors R1 value} [expr {$ohms / $factor}]]
    set code [catch {check $netlist $copy} message]
    if {$case eq "inside"} {
        expect_true tolerance/resistor_$case {$code == 0} $message
    } else {
        expect_true tolerance/resistor_$case {$code == 1 && [string match "*R1 is * Ohm, 0.101 % off*" $message]} $message
    }
}
set instance [dict get [lindex [schematic_check::netlist $netlist] 1] XCF]
set farads [schematic_check::capacitance [dict get $instance params w] [dict get $instance params l] [dict get $instance params m]]
foreach {case factor} {inside 1.00499 past 1.00501} {
    set copy [sizes_copy cf_$case $sizes_file {capacitors CF} [expr {$farads / $factor}]]
    set code [catch {check $netlist $copy} message]
    if {$case eq "inside"} {
        expect_true tolerance/capacitor_$case {$code == 0} $message
    } else {
        expect_true tolerance/capacitor_$case {$code == 1 && [string match "*CF is * F, 0.501 % off*" $message]} $message
    }
}

harness::finish
