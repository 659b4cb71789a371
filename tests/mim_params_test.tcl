# Parameter checks of mim_cap, run inside Magic

set root [pwd]
source tests/harness.tcl
source lib/common.tcl
source lib/mim_cap.tcl
set scratch [file join $root build tests mim_params]
file delete -force $scratch

# just past each limit
expect_refused mim_cap/w_narrow mim_cap      {w 1.995}      "*'w' = 1.995 is outside 2.0 to 30.0*"
expect_refused mim_cap/w_wide mim_cap        {w 30.005}     "*'w' = 30.005 is outside 2.0 to 30.0*"
expect_refused mim_cap/l_narrow mim_cap      {l 1.995}      "*'l' = 1.995 is outside 2.0 to 30.0*"
expect_refused mim_cap/l_wide mim_cap        {l 30.005}     "*'l' = 30.005 is outside 2.0 to 30.0*"
expect_refused mim_cap/rows_none mim_cap     {rows 0}       "*'rows' = 0 is outside 1 to 16*"
expect_refused mim_cap/rows_above mim_cap    {rows 17}      "*'rows' = 17 is outside 1 to 16*"
expect_refused mim_cap/columns_none mim_cap  {columns 0}    "*'columns' = 0 is outside 1 to 16*"
expect_refused mim_cap/columns_above mim_cap {columns 17}   "*'columns' = 17 is outside 1 to 16*"
expect_refused mim_cap/w_off_grid mim_cap    {w 20.002}     "mim_cap: w 20.002 is off the 0.005 um grid"
expect_refused mim_cap/l_off_grid mim_cap    {l 2.001}      "mim_cap: l 2.001 is off the 0.005 um grid"

# garbled values
expect_refused mim_cap/w_unit mim_cap        {w 20um}       "*'w' must be a number, not '20um'*"
expect_refused mim_cap/l_garbled mim_cap     {l long}       "*'l' must be a number, not 'long'*"
expect_refused mim_cap/rows_garbled mim_cap  {rows two}     "*'rows' must be a whole number, not 'two'*"
expect_refused mim_cap/rows_real mim_cap     {rows 1.5}     "*'rows' must be a whole number, not '1.5'*"
expect_refused mim_cap/columns_empty mim_cap {columns {}}   "*'columns' must be a whole number, not ''*"
expect_refused mim_cap/shield_garbled mim_cap {shield maybe} "*'shield' must be true or false, not 'maybe'*"
expect_refused mim_cap/unknown_key mim_cap   {spacing 1.2}  "mim_cap: unknown parameter 'spacing'"
expect_refused mim_cap/nokit mim_cap         {kit nokit}    "mim_cap: kit 'nokit' is not supported, only sky130"

# missing keys and a dict that is not one
foreach key {kit w l rows columns shield} {
    expect_refused mim_cap/missing_$key mim_cap {} "mim_cap: parameter '$key' is missing" $key
}
set folder [file join $scratch not_a_dict]
expect_error mim_cap/not_a_dict "mim_cap: the parameters are not a Tcl dict" \
    {pohaku::build mim_cap cell {w 20 l} $folder}
expect_true mim_cap/not_a_dict/nothing_written {[llength [glob -nocomplain -directory $folder *]] == 0}

# the ends of every range still build
foreach {name changes} {
    defaults {}
    smallest {w 2 l 2 rows 1 columns 1 shield false}
    largest  {w 30 l 30 rows 16 columns 16 shield true}
    narrow   {w 2 l 30 rows 16 columns 1}
    flat     {w 30 l 2 rows 1 columns 16 shield false}
} {
    set folder [file join $scratch edge_$name]
    set params [dict merge [mim_cap::defaults] $changes]
    expect_true mim_cap/builds_$name {
        [catch {pohaku::build mim_cap edge_$name $params $folder}] == 0
        && [file exists [file join $folder edge_$name.mag]]
        && [file exists [file join $folder edge_$name.spice]]
    }
}

harness::finish
quit -noprompt
