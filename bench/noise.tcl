# Output noise of the bandgap at VREF and VCORE, from the xschem testbench run as a signoff command

set here [file dirname [file normalize [info script]]]
source [file join $here tempsweep.tcl]

namespace eval noise {
    variable testbench build/xschem/tb_noise.spice
    variable low 10.0
    variable high 1e5
    # relative distance at which a sweep point counts as a band edge
    variable edge 1e-6
    # ngspice integrates each source's density on its own and sums, and we
    # integrate the sum, so the two differ slightly where the slopes bend;
    # on the bandgap by at most 0.03 %
    variable agreement 0.005
    variable outputs {vref vcore}
}

# The rows {frequency density} of a spectrum that wrdata wrote
proc noise::spectrum {path} {
    lassign [wrdata::table $path 2] names rows
    wrdata::expect_names $path $names {^frequency$ ^onoise_spectrum$}
    return $rows
}

# Integral of the squared density from low to high, in Vrms. Each interval
# is taken as a power law in f, which is exact for a white and a 1/f density
# and is the rule ngspice applies to each noise source.
proc noise::integral {rows {low ""} {high ""}} {
    variable edge
    if {$low eq ""} {
        set low $noise::low
    }
    if {$high eq ""} {
        set high $noise::high
    }
    if {[llength $rows] < 2} {
        error "the spectrum holds [llength $rows] points, too few to integrate"
    }

    # rising frequencies, positive densities
    set previous 0
    foreach row $rows {
        lassign $row f density
        if {!($f > $previous)} {
            error [format "the spectrum has the frequency %g Hz after %g Hz, where the sweep must rise from above zero" $f $previous]
        }
        if {!($density > 0)} {
            error [format "the spectrum has the density %g V/rtHz at %g Hz, where every density must be above zero" $density $f]
        }
        set previous $f
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $low * (1 + $edge) || $last < $high * (1 - $edge)} {
        error [format "the spectrum runs from %g to %g Hz and does not cover %g to %g Hz" $first $last $low $high]
    }

    set total 0.0
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lassign $left f1 v1
        lassign $right f2 v2
        set from [expr {max($f1, $low)}]
        set to [expr {min($f2, $high)}]
        if {!($to > $from)} {
            continue
        }
        set s1 [expr {$v1 * $v1}]
        set slope [expr {log(($v2 * $v2) / $s1) / log($f2 / $f1)}]
        if {abs($slope + 1) < 1e-9} {
            set part [expr {$s1 * $f1 * log($to / $from)}]
        } else {
            set power [expr {$slope + 1}]
            set part [expr {$s1 * $f1 * (($to / $f1) ** $power - ($from / $f1) ** $power) / $power}]
        }
        set total [expr {$total + $part}]
    }
    return [expr {sqrt($total)}]
}

# The number that the run printed as NAME = VALUE
proc noise::printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
            || ![string is double -strict $value]} {
        error "the noise run printed no $name"
    }
    return $value
}

# The figures from the spectra in the folder and the run's output: our
# integrals, ngspice's totals, which must agree with them, and the branch
# current, which must reach the floor
proc noise::figures {folder output floor} {
    variable outputs
    variable agreement
    variable low
    variable high

    set ibranch [noise::printed $output ibranch_ua]
    branch::check [expr {$ibranch * 1e-6}] $floor "at the operating point"

    set figures {}
    foreach name $outputs {
        set path [file join $folder noise_$name.txt]
        set ours [expr {[noise::integral [noise::spectrum $path]] * 1e6}]
        set theirs [noise::printed $output ngspice_${name}_uvrms]
        if {!($theirs > 0) || abs($ours / $theirs - 1) > $agreement} {
            error [format "at %s our integral of %.5g uVrms and ngspice's total of %s uVrms from %g to %g Hz differ by more than %g %%" \
                [string toupper $name] $ours $theirs $low $high [expr {100 * $agreement}]]
        }
        dict set figures $name [list $ours $theirs]
    }
    lassign [dict get $figures vref] vref vref_ngspice
    lassign [dict get $figures vcore] vcore vcore_ngspice
    return [list \
        vn_uvrms [format %.4f $vref] \
        vn_vcore_uvrms [format %.4f $vcore] \
        ibranch_ua $ibranch \
        vn_ngspice_uvrms $vref_ngspice \
        vn_vcore_ngspice_uvrms $vcore_ngspice]
}

# The deck: header, the plain-resistor copy, then the testbench's lines
proc noise::deck {header copy body} {
    return [list "Bandgap output noise at VREF and VCORE" ".include $header" ".include $copy" {*}$body]
}

# Runs the bench in the folder and returns its figures, with the number of
# res_xhigh_po bodies replaced by plain resistors as replaced_resistors
proc noise::run {header netlist folder floor} {
    variable testbench
    foreach {path what} [list $header header $netlist netlist] {
        if {![file readable $path]} {
            error "the $what '$path' cannot be read"
        }
    }
    # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
    # would read as a low total or as nan
    if {[regexp -nocase -line {^\s*x\S*\s.*\msky130_fd_pr__nfet_g5v0d10v5\M} [tempsweep::read_text $netlist netlist] line]} {
        error "the netlist holds an nfet_g5v0d10v5, whose noise the kit's model gets wrong: '[string trim $line]'"
    }

    set header [file normalize $header]
    set folder [file normalize $folder]
    file mkdir $folder
    set body [tempsweep::testbench $testbench]
    foreach line {"noise v(vref) vdd" "noise v(vcore) vdd"} {
        if {![llength [lsearch -all -glob $body "$line *"]]} {
            error "the testbench '$testbench' runs no '$line'"
        }
    }

    set copy [file join $folder plain.spice]
    set count [plain_resistors::convert $header $netlist $copy]

    # Old spectra must not stand in for a run that wrote none
    foreach name $noise::outputs {
        file delete [file join $folder noise_$name.txt]
    }
    set here [pwd]
    cd $folder
    set failed [catch {plain_resistors::ngspice . noise [noise::deck $header $copy $body] "the noise bench"} output]
    cd $here
    if {$failed} {
        # the deck's own reason, where it gave one, after the retries' lines
        set log [file join $folder noise.log]
        if {[file readable $log]} {
            set reasons [regexp -all -inline -line {^bench: .*$} [tempsweep::read_text $log "ngspice log"]]
            if {[llength $reasons]} {
                error "[string range [lindex $reasons end] 7 end] (see $log)"
            }
        }
        error $output
    }

    set figures [noise::figures $folder $output $floor]
    lappend figures replaced_resistors $count
    return $figures
}

# tclsh bench/noise.tcl, with signoff's variables
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "noise: $name is not set"
            exit 1
        }
    }
    if {[catch {noise::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR) $branch::floor} figures]} {
        puts stderr "noise: $figures"
        exit 1
    }
    puts stderr "noise: [dict get $figures replaced_resistors] res_xhigh_po bodies replaced by plain resistors of equal value"
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
