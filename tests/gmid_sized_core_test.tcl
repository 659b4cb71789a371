# The sweep of the core with the sized mirror: its deck, its reader and its hand values

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/gmid_harness.tcl
source gmid/size.tcl
set scratch [file join $root build tests gmid_sized_core]
file delete -force $scratch
file mkdir $scratch
set tables build/gmid

if {[catch {gmid::size::run blocks/bandgap/roles.tcl $tables} state]} {
    harness::report sized_core/flow_runs 0 $state
    harness::finish
    exit
}
set drawn [gmid::size::drawn $state]
set runs [file join $tables runs sized_core]
set ratio [dict get $state roles core ratio]

# the deck draws what the sizes and the array give
set deck [gmid::sized_core::deck sky130A tt [dict get $state sized] $drawn]
proc count {pattern} {
    return [llength [lsearch -all -regexp $::deck $pattern]]
}
set short [expr {[dict get $drawn short] ne ""}]
expect_true deck/r1_units {[count {^xr1_\d+ }] == [dict get $drawn r1]}
expect_true deck/r2_units {[count {^xr2_\d+ }] + [count {^xr2s }] == [dict get $drawn r2]}
expect_true deck/rs_units {[count {^xrs3_\d+ }] == [dict get $drawn rs M3]}
expect_true deck/m3_fingers {[count {^xm3_\d+_1 d3 g s3 vdd sky130_fd_pr__pfet_01v8 }] == [dict get $state sized M3 fingers]}
expect_true deck/unit_length {[count "w=[dict get $drawn unit w] l=[dict get $drawn unit l]\$"] >= [dict get $drawn r1] + [dict get $drawn r2] - $short}
# a rise of the current lowers VA - VB, so G must rise as VA - VB falls
expect_true deck/loop_sign {[count {^eamp g bias b a }] == 1}
set lone [dict replace $drawn short 7.0 r2 1]
expect_error deck/short_alone "*R2 of 1 units has no whole unit beside its short one*" {gmid::sized_core::deck sky130A tt [dict get $state sized] $lone}

# hand values at 27 C from the run's own columns
set records [gmid::sized_core::rows [file join $runs tt] $ratio]
expect_true rows/every_degree {[llength $records] == 166 && [dict get [lindex $records 0] temp] == -40 && [dict get [lindex $records end] temp] == 125}
set first [lindex [gmid::run::data [file join $runs tt cold.txt] 10] 0]
lassign $first temp i1 i2 i3 va vb e8 vref e3 gate
set record [lindex $records [lsearch -exact [lmap record $records {expr {[dict get $record temp] == 27}}] 1]]
expect_near rows/share_hand [dict get $record share] [expr {$i3 / $i1}] 1e-6
expect_near rows/ptat_hand [dict get $record ptat] [expr {($vb - $e8) * $i3 / $i2}] 1e-9
expect_near rows/dvbe_hand [dict get $record dvbe] [expr {$vb - $e8}] 1e-9
expect_true rows/columns {[dict get $record vref] == $vref && [dict get $record vbe3] == $e3 && [dict get $record gate] == $gate}

# damaged runs: each must be refused with its cause
proc damaged {case} {
    set copy [file join $::scratch damaged $case]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy [file join $::runs tt] $copy
    return $copy
}
proc replace_row {run half temp change} {
    set path [file join $run $half.txt]
    set lines {}
    foreach line [split [string trimright [gmid_harness::read_file $path] \n] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] && abs([lindex $values 0] - $temp) < 1e-6} {
            set line " [join [apply [list values $change] $values] {  }]"
        }
        lappend lines $line
    }
    gmid_harness::write_file $path "[join $lines \n]\n"
}

set run [damaged missing]
file delete [file join $run hot.txt]
expect_error reader/missing "*wrote no*hot.txt*" {gmid::sized_core::rows $run $ratio}
set run [damaged garbled]
replace_row $run cold 0 {lreplace $values 3 3 garbled}
expect_error reader/garbled "*holds 'garbled'*" {gmid::sized_core::rows $run $ratio}
set run [damaged nan]
replace_row $run hot 100 {lreplace $values 1 1 nan}
expect_error reader/nan "*holds nan at 100*" {gmid::sized_core::rows $run $ratio}
set run [damaged short_line]
replace_row $run hot 90 {lrange $values 0 5}
expect_error reader/short_line "*a line of 6 values, not 10*" {gmid::sized_core::rows $run $ratio}
set run [damaged gap]
replace_row $run hot 58 {list}
expect_error reader/gap "*has no row at 58 C*" {gmid::sized_core::rows $run $ratio}
set run [damaged off]
replace_row $run cold -10 {lreplace $values 1 1 0}
expect_error reader/current_zero "*a branch current at -10 C is 0 A*" {gmid::sized_core::rows $run $ratio}

# the loop error just past and just inside its bound
foreach {case error outcome} {past 1.1e-5 refused inside 0.9e-5 accepted} {
    set run [damaged loop_$case]
    replace_row $run cold 0 "lreplace \$values 5 5 \[expr {\[lindex \$values 4\] - $error}\]"
    set code [catch {gmid::sized_core::rows $run $ratio} message]
    if {$outcome eq "refused"} {
        expect_true reader/loop_$case {$code == 1 && [string match "*v(a) - v(b) is 1.1e-05 V at 0 C*" $message]} $message
    } else {
        expect_true reader/loop_$case {$code == 0} $message
    }
}

# M3 over M1 at the three temperatures, and a sweep that lacks one of them
expect_true shares/three {[llength [gmid::sized_core::shares $records]] == 6}
expect_error shares/no_125 "*lacks one of -40, 27, 125 C*" {gmid::sized_core::shares [lrange $records 0 end-1]}

# the drawn array needs an RS for each of M1, M2 and M3
set broken $state
dict unset broken resistors values RS3
expect_error drawn/no_rs3 "*M3 has no degeneration resistor*" {gmid::size::drawn $broken}

harness::finish
