# Noise spectra over the band from 10 Hz to 100 kHz

namespace eval gmid::size {
    variable band {10.0 100e3}
    variable decades {10 100 1k 10k 100k}
    # integration points over the band, log-spaced
    variable steps 400
    variable frequencies {}
}

proc gmid::size::pole {rf cf} {
    return [expr {1.0 / (2 * acos(-1) * $rf * $cf)}]
}

proc gmid::size::frequencies {} {
    variable band
    variable steps
    variable frequencies
    if {$frequencies eq {}} {
        lassign $band low high
        for {set n 0} {$n <= $steps} {incr n} {
            lappend frequencies [expr {$low * pow($high / $low, double($n) / $steps)}]
        }
    }
    return $frequencies
}

# A spectrum given at the decades from 10 Hz to 100 kHz, read between them
# as straight lines on log-log axes
proc gmid::size::density {spectrum f} {
    set frequencies {10.0 100.0 1e3 1e4 1e5}
    set index [expr {min(3, max(0, int(floor(log10($f) + 1e-12)) - 1))}]
    set f0 [lindex $frequencies $index]
    set s0 [lindex $spectrum $index]
    set s1 [lindex $spectrum [expr {$index + 1}]]
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {$s0 + ($s1 - $s0) * log10($f / $f0)}]
    }
    return [expr {$s0 * pow($s1 / $s0, log10($f / $f0))}]
}

# The spectrum at each integration point
proc gmid::size::sampled {spectrum} {
    return [lmap f [gmid::size::frequencies] {gmid::size::density $spectrum $f}]
}

# Integral of sampled densities over the band through a first-order low
# pass at pole (0 for none), by trapezoids
proc gmid::size::integrate_sampled {samples pole} {
    set total 0.0
    set f0 {}
    foreach f [gmid::size::frequencies] s $samples {
        if {$pole > 0} {
            set s [expr {$s / (1.0 + ($f / $pole) ** 2)}]
        }
        if {$f0 ne {}} {
            set total [expr {$total + 0.5 * ($s + $s0) * ($f - $f0)}]
        }
        set f0 $f
        set s0 $s
    }
    return $total
}

proc gmid::size::integrate {spectrum pole} {
    return [gmid::size::integrate_sampled [gmid::size::sampled $spectrum] $pole]
}

# A white density through the low pass, in closed form
proc gmid::size::integrate_white {density pole} {
    variable band
    lassign $band low high
    if {$pole <= 0} {
        return [expr {$density * ($high - $low)}]
    }
    return [expr {$density * $pole * (atan($high / $pole) - atan($low / $pole))}]
}

# Sums of sampled spectra, point by point
proc gmid::size::add_samples {first second} {
    return [lmap a $first b $second {expr {$a + $b}}]
}
