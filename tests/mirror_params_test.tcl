# Parameter checks of the mirror generator, run inside Magic

set root [pwd]
source tests/harness.tcl
source lib/common.tcl
source lib/mirror_pair.tcl
set scratch [file join $root build tests mirror_params]
file delete -force $scratch

# Builds a cell from the defaults with some keys changed or dropped. The
# error must match and the folder must stay empty.
proc refused {name changes pattern {drop {}}} {
    set params [dict merge [mirror_pair::defaults] $changes]
    foreach key $drop {
        dict unset params $key
    }
    refused_raw $name $params $pattern
}

proc refused_raw {name params pattern} {
    set folder [file join $::scratch [string map {/ _} $name]]
    expect_error $name $pattern {pohaku::build mirror_pair cell $params $folder}
    expect_true $name/nothing_written {[llength [glob -nocomplain -directory $folder *]] == 0}
}

proc builds {name changes} {
    set params [dict merge [mirror_pair::defaults] $changes]
    set folder [file join $::scratch [string map {/ _} $name]]
    set code [catch {pohaku::build mirror_pair cell $params $folder} message]
    expect_true $name {$code == 0 && [file exists [file join $folder cell.mag]]
        && [file exists [file join $folder cell.spice]]} $message
}

# sizes just past each limit, and the kit's shortest gates
refused w_narrow      {w 0.415}                        "*'w' = 0.415 is outside 0.42 to 25.0*"
refused w_wide        {w 25.005}                       "*'w' = 25.005 is outside 0.42 to 25.0*"
refused l_short       {l 0.145}                        "*'l' = 0.145 is outside 0.15 to 20.0*"
refused l_long        {l 20.005}                       "*'l' = 20.005 is outside 0.15 to 20.0*"
refused lvt_short     {device pfet_01v8_lvt l 0.345}   "mirror_pair: l = 0.345 is below the shortest pfet_01v8_lvt gate of the kit's models, 0.35 um"
refused fingers_none  {fingers 0}                      "*'fingers' = 0 is outside 1 to 8*"
refused fingers_many  {fingers 9}                      "*'fingers' = 9 is outside 1 to 8*"
refused devices_none  {devices 0 pattern A}            "*'devices' = 0 is outside 1 to 6*"
refused devices_many  {devices 7 pattern ABCDEFGGFEDCBA} "*'devices' = 7 is outside 1 to 6*"
refused dummies_none  {dummies 0}                      "*'dummies' = 0 is outside 1 to 4*"
refused dummies_many  {dummies 5}                      "*'dummies' = 5 is outside 1 to 4*"
refused stack_none    {stack 0}                        "*'stack' = 0 is outside 1 to 4*"
refused stack_many    {stack 5}                        "*'stack' = 5 is outside 1 to 4*"
refused gates_65      {pattern ABBABBABBABBA fingers 5} "mirror_pair: the row holds 65 gates (pattern x fingers x stack), more than 64"
refused pattern_17    {pattern ABBAABBAABBAABBAA}      "*'pattern' must be 1 to 16 letters*"
refused w_off_grid    {w 2.002}                        "mirror_pair: w 2.002 is off the 0.005 um grid"
refused l_off_grid    {l 8.001}                        "mirror_pair: l 8.001 is off the 0.005 um grid"

# devices and choices the generator does not know
refused nfet_lvt      {device nfet_01v8_lvt}           "mirror_pair: parameter 'device' must be one of nfet_01v8, pfet_01v8, pfet_01v8_lvt, not 'nfet_01v8_lvt'"
refused full_name     {device sky130_fd_pr__nfet_01v8} "*'device' must be one of*"
refused gate_both     {gate both}                      "mirror_pair: parameter 'gate' must be one of shared, split, not 'both'"
refused source_shared {source shared}                  "mirror_pair: parameter 'source' must be one of common, separate, not 'shared'"
refused nokit         {kit nokit}                      "mirror_pair: kit 'nokit' is not supported, only sky130"
refused unknown_key   {ratio 2}                        "mirror_pair: unknown parameter 'ratio'"

# patterns
refused unknown_letter {pattern ACCA}                  "mirror_pair: pattern letter 'C' names no device; devices 2 gives A, B"
refused lower_case    {pattern abba}                   "mirror_pair: pattern letter 'a' names no device*"
refused unused_device {devices 3}                      "mirror_pair: device C has no unit in the pattern 'ABBA'"
refused asymmetric    {pattern AABB}                   "mirror_pair: pattern 'AABB' is not symmetric about its centre*"
refused interleaved   {pattern ABAB}                   "*'ABAB' is not symmetric about its centre*"
refused pattern_empty {pattern {}}                     "*'pattern' must be 1 to 16 letters, not ''*"
refused pattern_list  {pattern {A B B A}}              "*'pattern' must be 1 to 16 letters, not 'A B B A'*"

# garbled values
refused w_unit        {w 2um}                          "*'w' must be a number, not '2um'*"
refused l_empty       {l {}}                           "*'l' must be a number, not ''*"
refused fingers_word  {fingers two}                    "*'fingers' must be a whole number, not 'two'*"
refused fingers_real  {fingers 1.5}                    "*'fingers' must be a whole number, not '1.5'*"
refused stack_real    {stack 2.0}                      "*'stack' must be a whole number, not '2.0'*"
refused_raw not_a_dict {kit sky130 device}             "mirror_pair: the parameters are not a Tcl dict"

# missing keys
foreach key [dict keys [mirror_pair::defaults]] {
    refused missing_$key {} "mirror_pair: parameter '$key' is missing" $key
}

# the edges of every range still build
builds defaults       {}
builds w_narrowest    {w 0.42 l 0.15}
builds w_widest       {w 25}
builds l_longest      {l 20}
builds lvt_shortest   {device pfet_01v8_lvt l 0.35 w 0.42}
builds pfet_shortest  {device pfet_01v8 l 0.15 w 0.42}
builds fingers_8      {fingers 8}
builds devices_6      {devices 6 pattern ABCDEFFEDCBA fingers 1}
builds single         {devices 1 pattern A fingers 1 source common}
builds dummies_4      {dummies 4}
builds stack_4        {stack 4 fingers 1 l 20}
builds gates_64       {pattern ABBAABBAABBAABBA fingers 4}

harness::finish
quit -noprompt
