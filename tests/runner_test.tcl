# The test runner itself: exit status and totals

source tests/harness.tcl

proc runner {args} {
    set code [catch {exec tclsh tests/run.tcl tests/cases/runner/known_misses {*}$args 2>@1} output]
    set totals [lsearch -all -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}]
    set stale [lsearch -all -inline -glob [split $output \n] "listed miss * did not fail*"]
    return [list $code [lindex $totals end] $stale]
}

lassign [runner tests/cases/runner/passing.tcl tclsh] code last stale
expect_true runner/passing {$code == 0 && $last eq "2 passed, 0 failed"} "$code $last"
expect_true runner/stale_miss_reported {[string match "*listed_case*" $stale]} $stale
lassign [runner tests/cases/runner/listed_only.tcl tclsh] code last stale
expect_true runner/known_miss_passes {$code == 0 && $last eq "1 passed, 1 failed"} "$code $last"
expect_true runner/failing_miss_not_stale {[llength $stale] == 0} $stale
lassign [runner tests/cases/runner/failing.tcl tclsh] code last
expect_true runner/unlisted_fails {$code != 0 && $last eq "1 passed, 2 failed"} "$code $last"
lassign [runner tests/cases/runner/crashing.tcl tclsh] code last
expect_true runner/crash_fails {$code != 0 && $last eq "1 passed, 1 failed"} "$code $last"
lassign [runner tests/cases/runner/no_such_file.tcl tclsh] code last
expect_true runner/missing_file_fails {$code != 0} "$code $last"
lassign [runner tests/cases/runner/passing.tcl tclsh tests/cases/runner/crashing.tcl tclsh] code last
expect_true runner/crash_after_pass_fails {$code != 0 && $last eq "3 passed, 1 failed"} "$code $last"

harness::finish
