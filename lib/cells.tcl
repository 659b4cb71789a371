# Cells built by make and signed off in signoff/primitives.toml
# cell  generator  parameters that differ from the generator's defaults

set cells {
    pnp_array        pnp_array  {}
    pnp_array_r2     pnp_array  {ring 2 tap_width 1.0}
    pnp_array_core   pnp_array  {ring 0 q3 false}
    pnp_array_noq3   pnp_array  {q3 false}
    sub_ring         sub_ring   {}
    sub_ring_pnp     sub_ring   {inner {0 0 36 36} width 1.0}
    sub_ring_narrow  sub_ring   {inner {0 0 4 20} width 0.41}
    nwell_ring       nwell_ring {}
    nwell_ring_pair  nwell_ring {inner {0 0 40 30} width 1.0}
    nwell_ring_narrow nwell_ring {inner {0 0 4 20} width 0.48}
    mirror_pair      mirror_pair {}
    mirror_pair_pmos5 mirror_pair {device pfet_01v8 w 25 l 20 fingers 1 devices 5 pattern EACBDDBCAE gate shared source separate}
    mirror_pair_input mirror_pair {device pfet_01v8_lvt w 20 l 3 fingers 6 pattern ABBAABBA gate split source common}
    mirror_pair_switch mirror_pair {device pfet_01v8_lvt w 1 l 0.35 fingers 1 devices 1 pattern A source common}
    mirror_pair_stack2 mirror_pair {w 2 l 20 fingers 1 stack 2 source common}
    mim_cap          mim_cap    {}
    mim_cap_cf       mim_cap    {rows 5 columns 5}
    mim_cap_cc       mim_cap    {rows 4 columns 5}
    mim_cap_unit     mim_cap    {w 2 l 2 rows 1 columns 1 shield false}
}
