# Case helpers for the project's own tests

namespace eval harness {
    variable passed 0
    variable failed 0
}

proc harness::report {name ok {detail ""}} {
    if {$ok} {
        incr harness::passed
        puts "pass $name"
    } else {
        incr harness::failed
        puts "FAIL $name: $detail"
    }
}

# The script must raise an error whose message matches the glob pattern
proc expect_error {name pattern script} {
    set code [catch {uplevel 1 $script} message]
    if {$code != 1} {
        harness::report $name 0 "no error was raised"
    } elseif {![string match $pattern $message]} {
        harness::report $name 0 "message '$message' does not match '$pattern'"
    } else {
        harness::report $name 1
    }
}

proc expect_true {name script {detail ""}} {
    if {[catch {uplevel 1 [list expr $script]} result]} {
        harness::report $name 0 $result
    } else {
        harness::report $name $result $detail
    }
}

proc expect_near {name value want tolerance} {
    if {![string is double -strict $value]} {
        harness::report $name 0 "'$value' is not a number"
    } else {
        harness::report $name [expr {abs($value - $want) <= $tolerance}] "$value is not within $tolerance of $want"
    }
}

proc harness::finish {} {
    puts "$harness::passed passed, $harness::failed failed"
}
