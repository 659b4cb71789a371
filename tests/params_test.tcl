# Parameter checks of every generator, run inside Magic

set root [pwd]
source tests/harness.tcl
source lib/common.tcl
foreach generator {pnp_array sub_ring nwell_ring} {
    source lib/$generator.tcl
}
set scratch [file join $root build tests params]
file delete -force $scratch

# defaults build
foreach generator {pnp_array sub_ring nwell_ring} {
    set folder [file join $scratch ok_$generator]
    expect_true $generator/defaults_build {
        [catch {pohaku::build $generator ok_$generator [${generator}::defaults] $folder}] == 0
        && [file exists [file join $folder ok_$generator.mag]]
        && [file exists [file join $folder ok_$generator.spice]]
    }
}

# pnp_array
expect_refused pnp_array/ring_above   pnp_array {ring 4}            "*'ring' = 4 is outside 0 to 3*"
expect_refused pnp_array/ring_below   pnp_array {ring -1}           "*'ring' = -1 is outside 0 to 3*"
expect_refused pnp_array/tap_narrow   pnp_array {tap_width 0.405}   "*'tap_width' = 0.405 is outside 0.41 to 5.0*"
expect_refused pnp_array/tap_wide     pnp_array {tap_width 5.005}   "*'tap_width' = 5.005 is outside 0.41 to 5.0*"
expect_refused pnp_array/tap_off_grid pnp_array {tap_width 0.502}   "*0.502 is off the 0.005 um grid*"
expect_refused pnp_array/ring_garbled pnp_array {ring two}          "*'ring' must be a whole number, not 'two'*"
expect_refused pnp_array/ring_real    pnp_array {ring 1.5}          "*'ring' must be a whole number, not '1.5'*"
expect_refused pnp_array/q3_garbled   pnp_array {q3 maybe}          "*'q3' must be true or false, not 'maybe'*"
expect_refused pnp_array/tap_unit     pnp_array {tap_width 0.5um}   "*'tap_width' must be a number, not '0.5um'*"
expect_refused pnp_array/unknown_key  pnp_array {ratio 8}           "pnp_array: unknown parameter 'ratio'"
expect_refused pnp_array/nokit        pnp_array {kit nokit}         "pnp_array: kit 'nokit' is not supported, only sky130"
expect_refused pnp_array/q3_no_ring   pnp_array {ring 0 q3 true}    "*q3 is drawn in the dummy ring*"
foreach key {kit ring q3 tap_width} {
    expect_refused pnp_array/missing_$key pnp_array {} "pnp_array: parameter '$key' is missing" $key
}
expect_refused_params pnp_array/not_a_dict pnp_array {ring 1 q3} "pnp_array: the parameters are not a Tcl dict"

# sub_ring
expect_refused sub_ring/width_narrow  sub_ring {width 0.405}          "*'width' = 0.405 is outside 0.41 to 10.0*"
expect_refused sub_ring/width_wide    sub_ring {width 10.005}         "*'width' = 10.005 is outside 0.41 to 10.0*"
expect_refused sub_ring/inner_small   sub_ring {inner {0 0 0.995 5}}  "*at least 1.0 um on each side*"
expect_refused sub_ring/inner_flipped sub_ring {inner {5 5 0 0}}      "*at least 1.0 um on each side*"
expect_refused sub_ring/inner_short   sub_ring {inner {0 0 10}}       "*'inner' must be a list of 4 to 4 numbers*"
expect_refused sub_ring/inner_garbled sub_ring {inner {0 0 a 10}}     "*'inner' must be a list of numbers*"
expect_refused sub_ring/off_grid      sub_ring {inner {0 0 10.002 10}} "*10.002 is off the 0.005 um grid*"
expect_refused sub_ring/width_garbled sub_ring {width wide}           "*'width' must be a number, not 'wide'*"
expect_refused sub_ring/unknown_key   sub_ring {depth 1}              "sub_ring: unknown parameter 'depth'"
expect_refused sub_ring/nokit         sub_ring {kit nokit}            "sub_ring: kit 'nokit' is not supported, only sky130"
foreach key {kit inner width} {
    expect_refused sub_ring/missing_$key sub_ring {} "sub_ring: parameter '$key' is missing" $key
}

# nwell_ring
expect_refused nwell_ring/width_narrow  nwell_ring {width 0.475}          "*'width' = 0.475 is outside 0.48 to 10.0*"
expect_refused nwell_ring/width_wide    nwell_ring {width 10.005}         "*'width' = 10.005 is outside 0.48 to 10.0*"
expect_refused nwell_ring/inner_small   nwell_ring {inner {0 0 10 1.265}} "*at least 1.27 um on each side*"
expect_refused nwell_ring/inner_short   nwell_ring {inner {0 0 10 10 10}} "*'inner' must be a list of 4 to 4 numbers*"
expect_refused nwell_ring/inner_garbled nwell_ring [list inner "0 0 \{10 10"] "*'inner' must be a list*"
expect_refused nwell_ring/off_grid      nwell_ring {width 0.501}          "*0.501 is off the 0.005 um grid*"
expect_refused nwell_ring/unknown_key   nwell_ring {well nwell}           "nwell_ring: unknown parameter 'well'"
expect_refused nwell_ring/nokit         nwell_ring {kit nokit}            "nwell_ring: kit 'nokit' is not supported, only sky130"
foreach key {kit inner width} {
    expect_refused nwell_ring/missing_$key nwell_ring {} "nwell_ring: parameter '$key' is missing" $key
}

# the narrowest values still build
foreach {name generator changes} {
    pnp_array/edges   pnp_array  {ring 3 tap_width 0.41}
    sub_ring/edges    sub_ring   {inner {0 0 1 1} width 0.41}
    nwell_ring/edges  nwell_ring {inner {0 0 1.27 1.27} width 0.48}
} {
    set params [dict merge [${generator}::defaults] $changes]
    expect_true $name {[catch {pohaku::build $generator edge [dict merge $params] [file join $scratch [string map {/ _} $name]]}] == 0}
}

harness::finish
quit -noprompt
