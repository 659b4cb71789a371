# Cells built by make and signed off in signoff/primitives.toml
# cell  generator  parameters that differ from the generator's defaults

set cells {
    pnp_array        pnp_array  {}
    pnp_array_r2     pnp_array  {ring 2 tap_width 1.0}
    pnp_array_core   pnp_array  {ring 0 q3 false}
    pnp_array_noq3   pnp_array  {q3 false}
    pnp_array_tap041 pnp_array  {q3 false tap_width 0.41}
    pnp_array_tap0415 pnp_array {q3 false tap_width 0.415}
    pnp_array_r2_tap326 pnp_array {ring 2 q3 false tap_width 3.26}
    pnp_array_r3_tap041 pnp_array {ring 3 tap_width 0.41}
    sub_ring         sub_ring   {}
    sub_ring_pnp     sub_ring   {inner {0 0 36 36} width 1.0}
    sub_ring_narrow  sub_ring   {inner {0 0 4 20} width 0.41}
    nwell_ring       nwell_ring {}
    nwell_ring_pair  nwell_ring {inner {0 0 40 30} width 1.0}
    nwell_ring_narrow nwell_ring {inner {0 0 4 20} width 0.48}
    mirror_pair      mirror_pair {}
    mirror_pair_switch mirror_pair {device pfet_01v8_lvt w 1 l 0.35 fingers 1 devices 1 pattern A source common}
    mirror_pair_stack2 mirror_pair {w 2 l 20 fingers 1 stack 2 source common}
    mim_cap          mim_cap    {}
    mim_cap_unit     mim_cap    {w 2 l 2 rows 1 columns 1 shield false}
    res_array        res_array  {}
    res_array_short  res_array  {width 0.35 length 1.0 units 1 resistors {R series 1} matched {}}
    res_array_part   res_array  {width 5.73 length 12.665 units 7 dummies 2 resistors {R1 series {3 5} R2 series {1 2 4 6 7}} matched {R1 R2} lengths {4 7.2}}
}

# the bandgap's own cells follow its sizes
source [file join [file dirname [file normalize [info script]]] .. blocks bandgap cells.tcl]
lappend cells {*}[bandgap::cells::sets]
