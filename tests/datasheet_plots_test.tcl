# The datasheet plots of cace/plots.py on synthetic spec folders: a good
# folder writes both images, and each missing or garbled input stops it

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
set scratch [file join $root build tests datasheet_plots]
file delete -force $scratch
file mkdir $scratch

set python [file join $root build venv bin python]
if {![file executable $python]} {
    harness::report venv 0 "$python is missing, so the plots cannot run: 'make venv' builds it"
    harness::finish
    exit 1
}

set noise_runs {tt 27 ss 27 ff 27 sf 27 fs 27 sf -40}
set temperatures {-40 27 125}
set count 30

# white densities in V/rtHz of VREF and VCORE, 20 points a decade from 10 Hz
# to 100 kHz
set white {vref 300e-9 vcore 1.5e-6}

# VREF of sample N at a temperature, spread over a few mV
proc vref_of {temperature sample} {
    return [expr {1.22 + 1e-5 * $temperature + 1e-3 * (($sample * 7) % 11 - 5)}]
}

proc spectrum_lines {density} {
    set lines [list " frequency         onoise_spectrum  "]
    for {set index 0} {$index <= 80} {incr index} {
        lappend lines [format " %.10e  %.10e " [expr {10 * 10 ** ($index / 20.0)}] $density]
    }
    return $lines
}

# An op bench's run.log as signoff leaves it, around the line of VREF
proc log_lines {vref_line} {
    return [list "Circuit: * run at tt, 1.8 v, 27 c" "" "No. of Data Rows : 1" "ibranch_ua = 3.0300000000e+00" \
        $vref_line "idd_ua = 1.2883410628e+01" "vref_vcore_uv = 4.2106198528e-03" \
        "Note: Simulation executed from .control section "]
}

# A spec folder with every run that the plots read, a corner run of the op
# bench beside the samples, and samples 1 to last at each temperature;
# returns its path
proc good_folder {case {last 30}} {
    set spec [file join $::scratch $case spec]
    file delete -force [file join $::scratch $case]
    foreach {corner temperature} $::noise_runs {
        set folder [file join $spec noise ${corner}_temp_$temperature]
        file mkdir $folder
        dict for {name density} $::white {
            harness::rewrite [file join $folder noise_$name.txt] [spectrum_lines $density]
        }
    }
    foreach temperature $::temperatures {
        set folder [file join $spec op tt_temp_$temperature]
        file mkdir $folder
        harness::rewrite [file join $folder run.log] [log_lines "vref_v = 1.5000000000e+00"]
        for {set sample 1} {$sample <= $last} {incr sample} {
            set folder [file join $spec op tt_temp_${temperature}_sample_$sample]
            file mkdir $folder
            harness::rewrite [file join $folder run.log] \
                [log_lines [format "vref_v = %.10e" [vref_of $temperature $sample]]]
        }
    }
    return $spec
}

# Runs the plots on a spec folder into the case's out folder and returns a
# dict of the exit code, standard output and standard error, as
# harness::script does for a Tcl script
proc plots {case args} {
    file mkdir [file join $::scratch $case]
    return [harness::program [file join $::scratch $case stderr.txt] $::python cace/plots.py {*}$args]
}

proc out_folder {case} {
    return [file join $::scratch $case out]
}

# The run on the case's folder must fail with one line that matches the
# pattern, and write no image
proc expect_refused {case spec pattern} {
    set out [out_folder $case]
    set run [plots $case $spec $out]
    harness::expect_refused_run $case $pattern $run
    expect_true $case/one_line {[llength [split [dict get $run stderr] \n]] == 1} [dict get $run stderr]
    expect_true $case/writes_nothing {[llength [glob -nocomplain -directory $out *.png]] == 0}
}

# The image must be a PNG of some size
proc expect_png {case path} {
    if {![file exists $path]} {
        harness::report $case 0 "there is no $path"
        return
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    expect_true $case {$head eq "\x89PNG\r\n\x1a\n" && [file size $path] > 20000} \
        "$path is not a PNG image of more than 20 kB ([file size $path] bytes)"
}

# a good folder

set spec [good_folder good]
set out [out_folder good]
set run [plots good $spec $out]
expect_true good/runs {[dict get $run code] == 0} "exit [dict get $run code]: [dict get $run stderr]"
expect_true good/quiet {[dict get $run stderr] eq ""} [dict get $run stderr]
set want [list "wrote [file join $out noise_density.png]" "wrote [file join $out vref_histogram.png]"]
expect_true good/prints {[split [dict get $run output] \n] eq $want} [dict get $run output]
expect_png good/noise_density [file join $out noise_density.png]
expect_png good/vref_histogram [file join $out vref_histogram.png]

# the figures behind the images, against hand values: the integral of a
# white and a 1/f density, and sigma/mean with n - 1 as signoff takes it
proc python_figures {case code args} {
    if {[catch {exec $::python -c "import sys; sys.path.insert(0, 'cace'); import plots; $code" {*}$args 2>@1} output]} {
        harness::report $case 0 $output
        return {}
    }
    return $output
}
set density [dict get $white vref]
set hand [expr {$density * sqrt(1e5 - 10)}]
set ours [python_figures integral/white "print(plots.integral(*plots.spectrum(sys.argv\[1\])))" \
    [file join $spec noise tt_temp_27 noise_vref.txt]]
if {$ours ne ""} {
    expect_near integral/white $ours $hand [expr {1e-9 * $hand}]
}
set hand [expr {sqrt(4e-12 * log(1e4))}]
set ours [python_figures integral/flicker \
    "f = \[10 * 10 ** (i / 20) for i in range(81)\]; print(plots.integral(f, \[(4e-12 / x) ** 0.5 for x in f\]))"]
if {$ours ne ""} {
    expect_near integral/flicker $ours $hand [expr {1e-9 * $hand}]
}

set samples [python_figures samples \
    "v = plots.sample_vrefs(sys.argv\[1\]); print(' '.join('%d %.12g %.12g' % (len(v\[t\]), *plots.statistics(v\[t\])) for t in (-40, 27, 125)))" \
    $spec]
foreach temperature $temperatures {n mean sigma} $samples {
    set sum 0.0
    for {set sample 1} {$sample <= $count} {incr sample} {
        set sum [expr {$sum + [vref_of $temperature $sample]}]
    }
    set hand_mean [expr {$sum / $count}]
    set squares 0.0
    for {set sample 1} {$sample <= $count} {incr sample} {
        set squares [expr {$squares + ([vref_of $temperature $sample] - $hand_mean) ** 2}]
    }
    set hand_sigma [expr {sqrt($squares / ($count - 1))}]
    expect_true samples/$temperature/count {$n == $count} "$n samples, where the corner run must not count"
    expect_near samples/$temperature/mean $mean $hand_mean 1e-9
    expect_near samples/$temperature/sigma $sigma $hand_sigma 1e-9
}

# more samples than the spread row asks are all taken
set spec [good_folder extra_sample 31]
set run [plots extra_sample $spec [out_folder extra_sample]]
expect_true extra_sample/runs {[dict get $run code] == 0} "exit [dict get $run code]: [dict get $run stderr]"

# missing folders and files

set run [plots usage $spec]
harness::expect_refused_run usage "usage: plots.py SPEC_FOLDER OUT_FOLDER" $run
expect_true usage/exit_2 {[dict get $run code] == 2} "exit [dict get $run code]"
set missing [file join $scratch no_spec spec]
expect_refused no_spec $missing "plots: there is no spec folder '$missing'"

set spec [good_folder no_noise_folder]
file delete -force [file join $spec noise]
expect_refused no_noise_folder $spec "plots: there is no folder '[file join $spec noise]'"

set spec [good_folder no_noise_run]
file delete -force [file join $spec noise sf_temp_-40]
expect_refused no_noise_run $spec "plots: there is no run folder '[file join $spec noise sf_temp_-40]'"

set spec [good_folder no_noise_file]
file delete [file join $spec noise fs_temp_27 noise_vcore.txt]
expect_refused no_noise_file $spec "plots: there is no file '[file join $spec noise fs_temp_27 noise_vcore.txt]'"

set spec [good_folder no_op_folder]
file delete -force [file join $spec op]
expect_refused no_op_folder $spec "plots: there is no folder '[file join $spec op]'"

set spec [good_folder no_sample_run 31]
file delete -force [file join $spec op tt_temp_27_sample_17]
expect_refused no_sample_run $spec "plots: there is no run folder '[file join $spec op tt_temp_27_sample_17]'"

set spec [good_folder few_samples]
file delete -force [file join $spec op tt_temp_125_sample_30]
expect_refused few_samples $spec "plots: '[file join $spec op]' holds 29 folders tt_temp_125_sample_N,\
    fewer than the 30 mismatch samples at tt, 125 C; missing tt_temp_125_sample_30"

set spec [good_folder no_samples_at_-40]
foreach folder [glob -directory [file join $spec op] tt_temp_-40_sample_*] {
    file delete -force $folder
}
expect_refused no_samples_at_-40 $spec "*'[file join $spec op]' holds 0 folders tt_temp_-40_sample_N, fewer than the 30*"

set spec [good_folder no_run_log]
file delete [file join $spec op tt_temp_-40_sample_5 run.log]
expect_refused no_run_log $spec "plots: there is no file '[file join $spec op tt_temp_-40_sample_5 run.log]'"

# the line of VREF
proc spoil_log {case lines} {
    set spec [good_folder $case]
    set path [file join $spec op tt_temp_27_sample_3 run.log]
    harness::rewrite $path $lines
    return [list $spec $path]
}
foreach {case lines pattern} {
    no_vref_line {} "has no line 'vref_v = <number>'"
    garbled_vref {"vref_v = 1.22x5"} "holds 'vref_v = 1.22x5', whose value is not a number"
    nan_vref {"vref_v = nan"} "holds 'vref_v = nan', whose value is not a number"
    empty_vref {"vref_v ="} "holds 'vref_v =', whose value is not a number"
    vref_with_unit {"vref_v = 1.22 V"} "holds 'vref_v = 1.22 V', whose value is not a number"
    two_vrefs {"vref_v = 1.22" "vref_v = 1.23"} "has 2 lines 'vref_v = ...', not one*"
} {
    set log [log_lines ""]
    lassign [spoil_log $case [lreplace $log 4 4 {*}$lines]] spec path
    expect_refused $case $spec "plots: '$path' $pattern"
}
lassign [spoil_log empty_log {}] spec path
expect_refused empty_log $spec "plots: '$path' has no line 'vref_v = <number>'"

# the spectra
set good [spectrum_lines [dict get $white vref]]
proc spoil_spectrum {case lines pattern} {
    set spec [good_folder $case]
    set path [file join $spec noise sf_temp_-40 noise_vref.txt]
    harness::rewrite $path $lines
    expect_refused $case $spec [string map [list PATH $path] $pattern]
}
set row [lindex $good 10]
spoil_spectrum spectrum_garbled [lreplace $good 10 10 [lreplace $row 1 1 3.0e-7x]] \
    "plots: line 11 of 'PATH' holds '3.0e-7x', which is not a number*"
spoil_spectrum spectrum_word [lreplace $good 10 10 [lreplace $row 0 0 ten]] \
    "plots: line 11 of 'PATH' holds 'ten', which is not a number*"
spoil_spectrum spectrum_nan [lreplace $good 10 10 [lreplace $row 1 1 nan]] \
    "plots: line 11 of 'PATH' holds 'nan', which is not a number*"
spoil_spectrum spectrum_short_row [lreplace $good 10 10 [lindex $row 0]] \
    "plots: line 11 of 'PATH' holds 1 fields, not 2*"
spoil_spectrum spectrum_long_row [lreplace $good 10 10 "$row 1.0"] \
    "plots: line 11 of 'PATH' holds 3 fields, not 2*"
spoil_spectrum spectrum_no_names [lrange $good 1 end] \
    "plots: 'PATH' begins with numbers, not with the vector names that wr_vecnames writes"
spoil_spectrum spectrum_wrong_vector [lreplace $good 0 0 "frequency inoise_spectrum"] \
    "plots: 'PATH' has the columns 'frequency inoise_spectrum', where 'inoise_spectrum' should be 'onoise_spectrum'"
spoil_spectrum spectrum_empty {} "plots: 'PATH' is empty"
spoil_spectrum spectrum_names_only [lrange $good 0 0] "plots: 'PATH' holds 0 points, too few for a spectrum"
spoil_spectrum spectrum_falling [lreplace $good 10 11 [lindex $good 11] $row] \
    "plots: line 12 of 'PATH' has the frequency * Hz after * Hz, where the sweep must rise from above zero"
spoil_spectrum spectrum_zero_density [lreplace $good 10 10 [lreplace $row 1 1 0.0]] \
    "plots: line 11 of 'PATH' has the density 0 V/rtHz, where every density must be above zero"
spoil_spectrum spectrum_ends_early [lrange $good 0 end-1] \
    "plots: 'PATH' runs from 10 to 89125.1 Hz and does not cover 10 to 100000 Hz"

harness::finish
