# Parameter checks of the mirror generator, run inside Magic

set root [pwd]
source tests/harness.tcl
source lib/common.tcl
source lib/mirror_pair.tcl
set scratch [file join $root build tests mirror_params]
file delete -force $scratch

# sizes just past each limit, and the kit's shortest gates
expect_refused w_narrow mirror_pair      {w 0.415}                        "*'w' = 0.415 is outside 0.42 to 25.0*"
expect_refused w_wide mirror_pair        {w 25.005}                       "*'w' = 25.005 is outside 0.42 to 25.0*"
expect_refused l_short mirror_pair       {l 0.145}                        "*'l' = 0.145 is outside 0.15 to 20.0*"
expect_refused l_long mirror_pair        {l 20.005}                       "*'l' = 20.005 is outside 0.15 to 20.0*"
expect_refused lvt_short mirror_pair     {device pfet_01v8_lvt l 0.345}   "mirror_pair: l = 0.345 is below the shortest pfet_01v8_lvt gate of the kit's models, 0.35 um"
expect_refused fingers_none mirror_pair  {fingers 0}                      "*'fingers' = 0 is outside 1 to 8*"
expect_refused fingers_many mirror_pair  {fingers 9}                      "*'fingers' = 9 is outside 1 to 8*"
expect_refused devices_none mirror_pair  {devices 0 pattern A}            "*'devices' = 0 is outside 1 to 6*"
expect_refused devices_many mirror_pair  {devices 7 pattern ABCDEFGGFEDCBA} "*'devices' = 7 is outside 1 to 6*"
expect_refused dummies_none mirror_pair  {dummies 0}                      "*'dummies' = 0 is outside 1 to 4*"
expect_refused dummies_many mirror_pair  {dummies 5}                      "*'dummies' = 5 is outside 1 to 4*"
expect_refused stack_none mirror_pair    {stack 0}                        "*'stack' = 0 is outside 1 to 4*"
expect_refused stack_many mirror_pair    {stack 5}                        "*'stack' = 5 is outside 1 to 4*"
expect_refused gates_65 mirror_pair      {pattern ABBABBABBABBA fingers 5} "mirror_pair: the row holds 65 gates (pattern x fingers x stack), more than 64"
expect_refused pattern_17 mirror_pair    {pattern ABBAABBAABBAABBAA}      "*'pattern' must be 1 to 16 letters*"
expect_refused w_off_grid mirror_pair    {w 2.002}                        "mirror_pair: w 2.002 is off the 0.005 um grid"
expect_refused l_off_grid mirror_pair    {l 8.001}                        "mirror_pair: l 8.001 is off the 0.005 um grid"

# devices and choices the generator does not know
expect_refused nfet_lvt mirror_pair      {device nfet_01v8_lvt}           "mirror_pair: parameter 'device' must be one of nfet_01v8, pfet_01v8, pfet_01v8_lvt, not 'nfet_01v8_lvt'"
expect_refused full_name mirror_pair     {device sky130_fd_pr__nfet_01v8} "*'device' must be one of*"
expect_refused gate_both mirror_pair     {gate both}                      "mirror_pair: parameter 'gate' must be one of shared, split, not 'both'"
expect_refused source_shared mirror_pair {source shared}                  "mirror_pair: parameter 'source' must be one of common, separate, not 'shared'"
expect_refused nokit mirror_pair         {kit nokit}                      "mirror_pair: kit 'nokit' is not supported, only sky130"
expect_refused unknown_key mirror_pair   {ratio 2}                        "mirror_pair: unknown parameter 'ratio'"

# patterns
expect_refused unknown_letter mirror_pair {pattern ACCA}                  "mirror_pair: pattern letter 'C' names no device; devices 2 gives A, B"
expect_refused lower_case mirror_pair    {pattern abba}                   "mirror_pair: pattern letter 'a' names no device*"
expect_refused unused_device mirror_pair {devices 3}                      "mirror_pair: device C has no unit in the pattern 'ABBA'"
expect_refused asymmetric mirror_pair    {pattern AABB}                   "mirror_pair: pattern 'AABB' is not symmetric about its centre*"
expect_refused interleaved mirror_pair   {pattern ABAB}                   "*'ABAB' is not symmetric about its centre*"
expect_refused pattern_empty mirror_pair {pattern {}}                     "*'pattern' must be 1 to 16 letters, not ''*"
expect_refused pattern_list mirror_pair  {pattern {A B B A}}              "*'pattern' must be 1 to 16 letters, not 'A B B A'*"

# garbled values
expect_refused w_unit mirror_pair        {w 2um}                          "*'w' must be a number, not '2um'*"
expect_refused l_empty mirror_pair       {l {}}                           "*'l' must be a number, not ''*"
expect_refused fingers_word mirror_pair  {fingers two}                    "*'fingers' must be a whole number, not 'two'*"
expect_refused fingers_real mirror_pair  {fingers 1.5}                    "*'fingers' must be a whole number, not '1.5'*"
expect_refused stack_real mirror_pair    {stack 2.0}                      "*'stack' must be a whole number, not '2.0'*"
expect_refused_params not_a_dict mirror_pair {kit sky130 device}             "mirror_pair: the parameters are not a Tcl dict"

# missing keys
foreach key [dict keys [mirror_pair::defaults]] {
    expect_refused missing_$key mirror_pair {} "mirror_pair: parameter '$key' is missing" $key
}

# the edges of every range still build
expect_builds defaults mirror_pair       {}
expect_builds w_narrowest mirror_pair    {w 0.42 l 0.15}
expect_builds w_widest mirror_pair       {w 25}
expect_builds l_longest mirror_pair      {l 20}
expect_builds lvt_shortest mirror_pair   {device pfet_01v8_lvt l 0.35 w 0.42}
expect_builds pfet_shortest mirror_pair  {device pfet_01v8 l 0.15 w 0.42}
expect_builds fingers_8 mirror_pair      {fingers 8}
expect_builds devices_6 mirror_pair      {devices 6 pattern ABCDEFFEDCBA fingers 1}
expect_builds single mirror_pair         {devices 1 pattern A fingers 1 source common}
expect_builds dummies_4 mirror_pair      {dummies 4}
expect_builds stack_4 mirror_pair        {stack 4 fingers 1 l 20}
expect_builds gates_64 mirror_pair       {pattern ABBAABBAABBAABBA fingers 4}

harness::finish
quit -noprompt
