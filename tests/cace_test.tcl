# The CACE datasheet: corner headers, its spelling against signoff's, its figures against signoff's, and its failures

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source cace/corners.tcl
package require json
set scratch [file join $root build tests cace]
file delete -force $scratch
file mkdir $scratch
set python [file join $root build venv bin python]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# exit code and output of a command
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

# corners: the limits file

set corners [corners::read_corners signoff/bandgap.limits.toml]
expect_true corners/names {[lmap corner $corners {dict get $corner name}] eq {tt ss ff sf fs}}
expect_true corners/ss_high {[dict get [lindex $corners 1] res] eq "high" && [dict get [lindex $corners 1] cap] eq "high"}
expect_true corners/tt_nominal {![dict exists [lindex $corners 0] res]}
expect_true corners/options {[corners::read_options signoff/bandgap.toml] eq "reltol=1e-5 itl1=100 pivrel=1e-2"}

set header [corners::header [lindex $corners 1] "reltol=1e-5" $env(PDK_ROOT)]
expect_true corners/ss_parts {[string match "*parameters_fet_ss.spice*parameters_res_high.spice*parameters_cap_high.spice*rescap/res_high__cap_high.spice*" $header]}
set header [corners::header [lindex $corners 0] "reltol=1e-5" $env(PDK_ROOT)]
expect_true corners/tt_parts {[string match "*parameters_res_nom.spice*rescap/res_typical__cap_typical__lin.spice*" $header]}
expect_true corners/options_last {[lindex [split $header \n] end] eq ".option seed=1 reltol=1e-5"}

expect_error corners/missing_file "*cannot be read*" {corners::read_corners [file join $scratch none.toml]}
write_file [file join $scratch garbled.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
expect_error corners/garbled_line "*line 3*not a key and a value*" {corners::read_corners [file join $scratch garbled.toml]}
write_file [file join $scratch unquoted.toml] "\[\[corner\]\]\nname = tt\n"
expect_error corners/unquoted "*line 2*quoted string or a number*" {corners::read_corners [file join $scratch unquoted.toml]}
write_file [file join $scratch res_only.toml] "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 27\nres = \"high\"\n"
expect_error corners/res_only "*only one of res and cap*" {corners::read_corners [file join $scratch res_only.toml]}
write_file [file join $scratch process.toml] "\[\[corner\]\]\nname = \"xx\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n"
expect_error corners/unknown_process "*process 'nokit'*" {corners::read_corners [file join $scratch process.toml]}
write_file [file join $scratch level.toml] "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 27\nres = \"mid\"\ncap = \"high\"\n"
expect_error corners/unknown_level "*res 'mid'*" {corners::read_corners [file join $scratch level.toml]}
write_file [file join $scratch no_corner.toml] "\[\[spec\]\]\nname = \"a\"\n"
expect_error corners/none "*holds no*corner*" {corners::read_corners [file join $scratch no_corner.toml]}
write_file [file join $scratch no_spice.toml] "\[library\]\ncells = \[\]\n"
expect_error corners/no_options "*gives no options*" {corners::read_options [file join $scratch no_spice.toml]}
expect_error corners/no_kit_part "*kit has no*" {corners::header [lindex $corners 0] "" [file join $scratch nokit]}

if {![file executable $python]} {
    harness::report venv 0 "'$python' is missing; make venv builds it"
    puts "$harness::passed passed, $harness::failed failed"
    exit 1
}
if {[catch {exec make -s schematic venv build/cace/corners/built 2>@1} message]} {
    harness::report make 0 "make failed: $message"
    puts "$harness::passed passed, $harness::failed failed"
    exit 1
}

# The datasheet as a dict, through the venv's YAML reader
proc datasheet {path} {
    return [json::json2dict [exec $::python -c {import json, sys, yaml; print(json.dumps(yaml.safe_load(open(sys.argv[1]))))} $path]]
}

# Rows of a TOML file's [[spec]] tables, each as a dict of its plain keys
proc spec_rows {path} {
    set rows {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    if {$inside} {
        lappend rows $current
    }
    return $rows
}

# spelling: the datasheet's conditions and limits against signoff's

set sheet [datasheet cace/bandgap.yaml]
set limits [concat [spec_rows signoff/bandgap.limits.toml] [spec_rows signoff/bandgap.toml]]
set corner_names [lmap corner $corners {dict get $corner name}]
foreach {parameter result row} {current idd current psrr psrr psrr ibranch ibranch ibranch} {
    set spec [dict get $sheet parameters $parameter spec $result]
    set limit [lsearch -inline -index 1 $limits $row]
    foreach {kind key} {maximum max minimum min} {
        if {[dict exists $limit $key]} {
            expect_true spelling/$parameter/$kind {[dict exists $spec $kind value] && [dict get $spec $kind value] == [dict get $limit $key]} \
                "the datasheet's $kind is [expr {[dict exists $spec $kind value] ? [dict get $spec $kind value] : {missing}}] and signoff's [dict get $limit $key]"
        }
    }
    expect_true spelling/$parameter/unit {[dict get $spec unit] eq [dict get $limit unit]}
    expect_true spelling/$parameter/corners {[dict get $sheet parameters $parameter conditions corner enumerate] eq $corner_names}
    expect_true spelling/$parameter/temperatures {[dict get $sheet parameters $parameter conditions temperature enumerate] eq {-40 27 125}}
    expect_true spelling/$parameter/at {[dict get $limit at] eq "{temp = \[-40, 27, 125\]}"}
}
foreach corner $corners {
    expect_true spelling/vdd/[dict get $corner name] {[dict get $sheet default_conditions vdd typical] == [dict get $corner vdd]}
}
foreach name [dict keys [dict get $sheet parameters]] {
    foreach corner [dict get $sheet parameters $name conditions corner enumerate] {
        expect_true spelling/corner/$name/$corner {$corner in $corner_names}
    }
}
expect_true spelling/ramp_us {[dict get $sheet parameters settling conditions ramp_us enumerate] eq {1}
    && [string match "*ramp_us = \\\[1, 1000\\\]*" [read_file signoff/bandgap.limits.toml]]}
foreach template {tb_op tb_ac tb_tempsweep tb_startup} {
    set text [read_file xschem/$template.sch]
    expect_true spelling/$template/block {[string match "*.include CACE\\\\\{root\\\\\}/build/cace/corners/CACE\\\\\{corner\\\\\}.spice*" $text]
        && [string match "*.temp CACE\\\\\{temperature\\\\\}*" $text]
        && [string match "*.param vdd=CACE\\\\\{vdd\\\\\}*" $text]
        && [string match "*\\\\\{vdd\\\\\}*" [string map {CACE\\\{vdd\\\} {}} $text]]}
}
expect_true spelling/startup_ramp {[string match "*.param ramp_us=CACE\\\\\{ramp_us\\\\\}*" [read_file xschem/tb_startup.sch]]}

# The CACE block stays out of signoff's netlists
foreach template {tb_op tb_ac tb_tempsweep tb_startup} {
    expect_true signoff_netlist/$template {![string match "*CACE*" [read_file build/xschem/$template.spice]]}
}

# CACE against signoff, one run each

proc cace_figure {case parameter result corner temperature} {
    set folder [file join $::scratch $case]
    lassign [run $::python cace/run.py cace/bandgap.yaml $folder --parameter $parameter --corner $corner --temperature $temperature] status output
    if {$status != 0 || ![regexp "$parameter.$result = (\\S+) \\S+ \\(\[^)\]*\\) at $corner temperature=$temperature, (\\w+)" $output -> value verdict]} {
        return [list "" "exit $status: $output"]
    }
    return [list $value $verdict]
}

proc signoff_figure {bench figure corner temperature} {
    lassign [run signoff sim signoff/bandgap.toml $bench --corner $corner --at temp=$temperature --schematic --samples 0] status output
    if {$status != 0 || ![regexp "$figure=(\\S+?)," "$output," -> value]} {
        return ""
    }
    return $value
}

foreach {case parameter result bench figure corner temperature} {
    current_tt_27 current idd op idd_ua tt 27
    psrr_ss_m40 psrr psrr ac psrr_db ss -40
} {
    lassign [cace_figure $case $parameter $result $corner $temperature] value verdict
    set theirs [signoff_figure $bench $figure $corner $temperature]
    expect_true against_signoff/$case {[string is double -strict $value] && [string is double -strict $theirs]
        && abs($value / $theirs - 1) <= 0.005} "CACE gave '$value' ($verdict) and signoff '$theirs'"
    expect_true against_signoff/$case/met {$verdict eq "met"} $verdict

    set run_header [file join build signoff bandgap.sim.$bench spec $bench ${corner}_temp_$temperature.0 run.sp]
    if {![file readable $run_header]} {
        set run_header [file join build signoff bandgap.sim.$bench spec $bench ${corner}_temp_$temperature run.sp]
    }
    set ours [lrange [split [read_file build/cace/corners/$corner.spice] \n] 1 end]
    set theirs [expr {[file readable $run_header] ? [lrange [split [read_file $run_header] \n] 1 [llength $ours]] : {}}]
    expect_true header/$corner {$ours eq $theirs} "the header of '$run_header' differs from build/cace/corners/$corner.spice"
}

# failures of the CACE run

lassign [run $python cace/run.py [file join $scratch none.yaml] [file join $scratch missing]] status output
expect_true fails/missing_datasheet {$status != 0 && [string match "*none.yaml*cannot be read*" $output]} $output
write_file [file join $scratch garbled.yaml] "name: bandgap\nparameters: \[current\n  tool: {\n"
lassign [run $python cace/run.py [file join $scratch garbled.yaml] [file join $scratch garbled]] status output
expect_true fails/garbled_datasheet {$status != 0 && [string match "*is not YAML*" $output]} $output
write_file [file join $scratch empty.yaml] "name: bandgap\npaths: {root: ..}\nparameters: {}\n"
lassign [run $python cace/run.py [file join $scratch empty.yaml] [file join $scratch empty]] status output
expect_true fails/no_parameter {$status != 0 && [string match "*names no parameter*" $output]} $output
lassign [run $python cace/run.py cace/bandgap.yaml [file join $scratch unknown] --parameter noise] status output
expect_true fails/unknown_parameter {$status != 0 && [string match "*no parameter 'noise'*" $output]} $output

# A copy whose op testbench writes no figure
set copy [file join $scratch copy]
file mkdir [file join $copy build cace]
file copy xschem cace [file join $copy]
file copy build/cace/corners [file join $copy build cace corners]
set patched [catch {exec patch -p1 -d $copy -i [file join $root tests faults cace_no_figure.patch]} message]
expect_true fails/no_figure_patch_applies {!$patched} $message
lassign [run $python [file join $copy cace run.py] [file join $copy cace bandgap.yaml] [file join $scratch no_figure] \
    --parameter current --corner tt --temperature 27] status output
expect_true fails/no_figure {$status != 0 && [string match "*CACE exited with 1*No such result file*" $output]} $output

# judging CACE runs with known answers

# A CACE run folder of the current parameter with one run per value, in order
proc fake_runs {case parameter template values {columns 3}} {
    set folder [file join $::scratch $case]
    set index 0
    foreach value $values {
        set run [file join $folder parameters $parameter run_$index]
        write_file [file join $run conditions.yaml] "corner: c$index\ntemperature: 27\n"
        write_file [file join $run ${template}_$index.data] "$value\n"
        incr index
    }
    return $folder
}

proc judge {case parameter folder} {
    return [run $::python cace/run.py cace/bandgap.yaml [file join $::scratch $case.out] --parameter $parameter --judge $folder]
}

foreach {case values want where verdict} {
    current_over_second {"29.9e-6 0 1.2" "30.1e-6 0 1.2"} 30.1 c1 missed
    current_over_first {"30.1e-6 0 1.2" "29.9e-6 0 1.2"} 30.1 c0 missed
    current_just_under {"29.99e-6 0 1.2" "1e-6 0 1.2"} 29.99 c0 met
} {
    lassign [judge $case current [fake_runs $case current tb_op $values]] status output
    expect_true judge/$case {$status == 0 && [regexp {current.idd = (\S+) uA .* at (\S+) temperature=27, (\w+)} $output -> value place result]
        && abs($value - $want) < 1e-9 && $place eq $where && $result eq $verdict} $output
}
foreach {case values want where verdict} {
    ibranch_under_second {"0 1.02e-6 1.2" "0 1.00e-6 1.2"} 1.0 c1 missed
    ibranch_under_first {"0 1.00e-6 1.2" "0 1.02e-6 1.2"} 1.0 c0 missed
    ibranch_just_over {"0 1.011e-6 1.2" "0 3e-6 1.2"} 1.011 c0 met
} {
    lassign [judge $case ibranch [fake_runs $case ibranch tb_op $values]] status output
    expect_true judge/$case {$status == 0 && [regexp {ibranch.ibranch = (\S+) uA .* at (\S+) temperature=27, (\w+)} $output -> value place result]
        && abs($value - $want) < 1e-9 && $place eq $where && $result eq $verdict} $output
}
foreach {case values pattern} {
    garbled_value {"1.6e-5x 0 1.2"} "*gives '1.6e-5x' for idd*"
    short_row {"16e-6 1.2"} "*has 2 values where 3 belong*"
    empty_file {""} "*wrote no figure*"
} {
    lassign [judge $case current [fake_runs $case current tb_op $values]] status output
    expect_true judge/$case {$status != 0 && [string match $pattern $output]} $output
}
lassign [judge no_runs current [file join $scratch nowhere]] status output
expect_true judge/no_runs {$status != 0 && [string match "*left no folder*" $output]} $output

# summary: worst, margin and failures on small inputs

set limits_toml [file join $scratch limits.toml]
write_file $limits_toml "\[\[spec\]\]\nname = \"current\"\nfigure = \"op.idd_ua\"\nmax = 30\nunit = \"uA\"\n\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.vn_uvrms\"\nmax = 80\nunit = \"uVrms\"\n"
set own_toml [file join $scratch own.toml]
write_file $own_toml "\[\[spec\]\]\nname = \"sf_error\"\nfigure = \"startup.e\"\nmin = -0.1\nmax = 0.1\nunit = \"%\"\n"
set figures_tsv [file join $scratch figures.tsv]
write_file $figures_tsv "current\tidd\t25.5\tuA\tmaximum 30\tff temperature=125\tmet\n"

proc summary {case values} {
    set csv [file join $::scratch $case.csv]
    write_file $csv "row,where,value,unit,netlist\n$values"
    return [run $::python cace/summary.py $::limits_toml $::own_toml $csv $::figures_tsv \
        [file join $::scratch $case.rst] --command "make datasheet" --date today]
}

foreach {case values want} {
    noise_second "noise,a,79.9,uVrms,schematic\nnoise,b,80.1,uVrms,schematic\nsf_error,a,0.05,%,schematic\n" {noise: 80.1 uVrms at b, margin -0.1}
    noise_first "noise,b,80.1,uVrms,schematic\nnoise,a,79.9,uVrms,schematic\nsf_error,a,0.05,%,schematic\n" {noise: 80.1 uVrms at b, margin -0.1}
    two_sided_low "noise,a,1,uVrms,schematic\nsf_error,a,0.05,%,schematic\nsf_error,b,-0.099,%,schematic\n" {sf_error: -0.099 % at b, margin 0.001}
    two_sided_high "noise,a,1,uVrms,schematic\nsf_error,b,-0.09,%,schematic\nsf_error,a,0.1001,%,schematic\n" {sf_error: 0.1001 % at a, margin -0.0001}
} {
    lassign [summary $case $values] status output
    expect_true summary/$case {$status == 0 && [string first $want $output] >= 0} $output
}
lassign [summary cace_row "noise,a,1,uVrms,schematic\nsf_error,a,0,%,schematic\n"] status output
expect_true summary/cace_row {$status == 0 && [string match "*current: 25.5 uA at ff temperature=125, margin 4.5, CACE*" $output]} $output
expect_true summary/rst_first_line {[string match ".. Written by cace/summary.py*" [read_file [file join $scratch cace_row.rst]]]}
lassign [summary missing_row "noise,a,1,uVrms,schematic\n"] status output
expect_true summary/missing_row {$status != 0 && [string match "*no figure for row 'sf_error'*" $output]} $output
lassign [summary garbled "noise,a,x1,uVrms,schematic\nsf_error,a,0,%,schematic\n"] status output
expect_true summary/garbled {$status != 0 && [string match "*gives 'x1'*" $output]} $output
lassign [run $python cace/summary.py $limits_toml $own_toml [file join $scratch none.csv] $figures_tsv [file join $scratch none.rst] --command c --date d] status output
expect_true summary/missing_values {$status != 0 && [string match "*none.csv*cannot be read*" $output]} $output

puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed != 0}]
