# Thermal noise of one resistor of a cell against 4kTR, on its plain-resistor copy

source [file join [file dirname [file normalize [info script]]] plain_resistors.tcl]

namespace eval res_noise {
    variable boltzmann 1.380649e-23
    variable frequency 10
    variable current 1e-6
    # largest difference between the run's temperature and SIGNOFF_TEMP, in C
    variable temperature_tolerance 0.1
}

# Ports of the cell's .subckt line
proc res_noise::ports {netlist cell} {
    foreach line [plain_resistors::read_netlist $netlist] {
        lassign $line kind text
        set tokens [regexp -all -inline {\S+} $text]
        if {$kind eq "line" && [string equal -nocase [lindex $tokens 0] .subckt]
                && [string equal -nocase [lindex $tokens 1] $cell]} {
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
                    break
                }
                lappend ports $token
            }
            return $ports
        }
    }
    error "res_noise: '$netlist' holds no subcircuit '$cell'"
}

# The pair of ports to measure: the named one, or the first two ports other
# than SUB
proc res_noise::pair {ports chosen} {
    if {[lsearch -nocase -exact $ports SUB] < 0} {
        error "res_noise: the cell has no SUB port among '$ports'"
    }
    if {![llength $chosen]} {
        set others [lsearch -nocase -exact -all -inline -not $ports SUB]
        if {[llength $others] < 2} {
            error "res_noise: the cell has no pair of resistor ports among '$ports'"
        }
        set chosen [lrange $others 0 1]
    }
    if {[llength $chosen] != 2} {
        error "res_noise: name two ports of one resistor, not '$chosen'"
    }
    set pair {}
    foreach port $chosen {
        set found [lsearch -nocase -exact -inline $ports $port]
        if {$found eq ""} {
            error "res_noise: the cell has no port '$port' among '$ports'"
        }
        if {[string equal -nocase $found SUB]} {
            error "res_noise: SUB is the substrate, not a resistor port"
        }
        lappend pair $found
    }
    if {[string equal -nocase {*}$pair]} {
        error "res_noise: the two ports of the pair are both '[lindex $pair 0]'"
    }
    return $pair
}

# Runs .noise at the first port of the pair with the second port, SUB and
# every other port grounded, and the DC value on the same netlist. Returns a
# dict of ratio, density_nv, r_kohm and temp_c.
proc res_noise::measure {header netlist cell chosen folder} {
    variable boltzmann
    variable frequency
    variable current

    set ports [res_noise::ports $netlist $cell]
    lassign [res_noise::pair $ports $chosen] first second
    set nodes {}
    foreach port $ports {
        lappend nodes [expr {$port eq $first ? "top" : "0"}]
    }

    set deck [list "res_noise: $cell between $first and $second" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "xdut $nodes $cell" \
        "ib 0 top dc $current ac 1" \
        "btemp tc 0 v=temper" \
        "rtemp tc 0 1meg" \
        .control \
        op \
        "let r_ohm = v(top) / $current" \
        "let temp_c = v(tc)" \
        "print r_ohm" \
        "print temp_c" \
        "noise v(top) ib dec 1 $frequency [expr {10 * $frequency}]" \
        "setplot noise1" \
        "let density = onoise_spectrum\[0\]" \
        "print density" \
        .endc .end]
    set log [file join $folder res_noise.log]
    set output [plain_resistors::ngspice $folder res_noise $deck "the noise bench"]

    foreach name {r_ohm temp_c density} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]
                || ![string is double -strict $value]} {
            error "res_noise: the noise bench printed no $name (see $log)"
        }
        set $name $value
    }
    if {!($r_ohm > 0) || !($density > 0)} {
        error "res_noise: R = $r_ohm ohm and density = $density V/rtHz must both be positive (see $log)"
    }
    set thermal [expr {sqrt(4 * $boltzmann * ($temp_c + 273.15) * $r_ohm)}]
    return [dict create \
        ratio [expr {$density / $thermal}] \
        density_nv [expr {$density * 1e9}] \
        r_kohm [expr {$r_ohm / 1e3}] \
        temp_c [format %g $temp_c]]
}

# The bench as signoff runs it: the copy, then the measurement
proc res_noise::run {cell chosen} {
    variable temperature_tolerance
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "res_noise: $name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "res_noise: SIGNOFF_TEMP = '$env(SIGNOFF_TEMP)' is not a temperature"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set copy [file join $folder plain.spice]
    plain_resistors::convert $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $copy
    set figures [res_noise::measure $env(SIGNOFF_HEADER) $copy $cell $chosen $folder]

    set difference [expr {abs([dict get $figures temp_c] - $env(SIGNOFF_TEMP))}]
    if {$difference > $temperature_tolerance} {
        error "res_noise: the bench ran at [dict get $figures temp_c] C, not at SIGNOFF_TEMP = $env(SIGNOFF_TEMP) C"
    }
    return $figures
}

# tclsh lib/bench/res_noise.tcl CELL [FIRST SECOND]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 && [llength $argv] != 3} {
        puts stderr "usage: tclsh lib/bench/res_noise.tcl CELL \[FIRST_PORT SECOND_PORT\]"
        exit 2
    }
    if {[catch {res_noise::run [lindex $argv 0] [lrange $argv 1 end]} figures]} {
        puts stderr $figures
        exit 1
    }
    puts [format "ratio = %.5f" [dict get $figures ratio]]
    puts [format "density_nv = %.4f" [dict get $figures density_nv]]
    puts [format "r_kohm = %.4f" [dict get $figures r_kohm]]
    puts [format "temp_c = %.2f" [dict get $figures temp_c]]
}
