# Role table of the bandgap, read by the gm/ID flow

kit sky130A

# bench lengths in um; a longer gate is a stack of the longest
lengths {0.5 1 2 3 4 6 8 12 16 20}
w_tb 10

# one bench for each bias a device kind sees in the circuit; vds and vsb are
# magnitudes, so a PMOS source sits vsb below its bulk and its drain vds
# below its source
benches {
    mirror {kind pfet_01v8     vds 0.5 vsb 0.05 stacks {2 3}}
    pair   {kind pfet_01v8_lvt vds 0.3 vsb 0    stacks {}}
    load   {kind nfet_01v8     vds 0.5 vsb 0.2  stacks {2 3}}
    second {kind nfet_01v8     vds 0.6 vsb 0.2  stacks {2 3}}
}

# PNP noise table: current per side in uA, units of the single side
pnp {currents {1 2 3 5 7 10 15 20} units {1 2 4} ratio 8}

# core bench with an ideal loop, for the headroom rules at every corner
core {current 3e-6 ratio 8 unit {w 2.85 l 12.5} r1_units 2 r2_units 20}

# fixed-seed mismatch run of each kind
mismatch {samples 200 seed 11 geometries {{10 2} {20 8}} gmid 15}

roles {}
