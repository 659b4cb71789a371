# Netlists of mim_cap, written from parameters alone

source tests/harness.tcl
source lib/common.tcl
source lib/mim_cap.tcl

set device sky130_fd_pr__cap_mim_m3_1

foreach {case changes ports units} {
    default    {}                                    {TOP BOT SHIELD} 4
    no_shield  {shield false}                        {TOP BOT}        4
    single     {w 2 l 2 rows 1 columns 1}            {TOP BOT SHIELD} 1
    largest    {w 30 l 30 rows 16 columns 16}        {TOP BOT SHIELD} 256
    uneven     {w 5.5 l 12 rows 3 columns 2}         {TOP BOT SHIELD} 6
    uneven_t   {w 12 l 5.5 rows 2 columns 3}         {TOP BOT SHIELD} 6
} {
    set params [dict merge [mim_cap::defaults] $changes]
    set w [dict get $params w]
    set l [dict get $params l]
    set text [mim_cap::netlist cell $params]
    expect_true mim_cap/$case/ports {[regexp -line "^\\.subckt cell $ports\$" $text]} "ports are not $ports"

    # top plate first, then the bottom plate, at the unit's own size
    set pattern "^XC\\d+ TOP BOT $device w=$w l=$l\$"
    expect_true mim_cap/$case/units {[regexp -all -line $pattern $text] == $units} \
        "[regexp -all -line $pattern $text] units, not $units"
    expect_true mim_cap/$case/top_first {![regexp -line "^X\\S+ BOT" $text]}
    expect_true mim_cap/$case/only_units {[regexp -all -line {^[XMRCQD]} $text] == $units}
    set names [regexp -all -inline -line {^X\S+} $text]
    expect_true mim_cap/$case/names_unique {[llength [lsort -unique $names]] == $units}
    expect_true mim_cap/$case/no_m {![regexp -nocase {\mm\s*=} $text]}
    expect_true mim_cap/$case/shield_unwired {![regexp -line {^X.*SHIELD} $text]}
}

# the netlist follows the parameters, not a fixed cell
set text [mim_cap::netlist other [dict merge [mim_cap::defaults] {w 7.25 l 3}]]
expect_true mim_cap/sizes_follow {[regexp -line "^XC1 TOP BOT $device w=7.25 l=3\$" $text]}
expect_true mim_cap/name_follows {[regexp -line {^\.ends other$} $text]}

harness::finish
