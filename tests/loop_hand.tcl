# Hand values of two-pole loops, for the loop-gain tests

proc degrees {radians} {
    return [expr {$radians * 180 / acos(-1)}]
}

proc capacitance {resistance pole} {
    return [expr {1.0 / (2 * acos(-1) * $resistance * $pole)}]
}

# Crossover and margin of T0 / ((1 + jf/p1) (1 + jf/p2)), from the
# quadratic in f^2 of (1 + a f^2) (1 + b f^2) = T0^2
proc two_pole {gain p1 p2} {
    set a [expr {1.0 / $p1 ** 2}]
    set b [expr {1.0 / $p2 ** 2}]
    set square [expr {(-($a + $b) + sqrt(($a + $b) ** 2 - 4 * $a * $b * (1 - $gain ** 2))) / (2 * $a * $b)}]
    set f [expr {sqrt($square)}]
    return [list $f [expr {180 - [degrees [expr {atan($f / $p1) + atan($f / $p2)}]]}]]
}

# T0 of the two-pole loop whose margin is the given one, by bisection on the
# crossover, where the margin falls as the crossover rises
proc gain_for_margin {margin p1 p2} {
    set low [expr {min($p1, $p2) * 1e-3}]
    set high [expr {max($p1, $p2) * 1e3}]
    for {set step 0} {$step < 100} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {180 - [degrees [expr {atan($f / $p1) + atan($f / $p2)}]] > $margin} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
}
