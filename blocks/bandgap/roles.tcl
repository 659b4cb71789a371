# Role table of the bandgap, read by the gm/ID flow

kit sky130A

# bench lengths in um; a longer gate is a stack of the longest
lengths {0.5 1 2 3 4 6 8 12 16 20}
w_tb 10

# One bench for each bias a device kind sees in the circuit. vds and vsb are
# magnitudes, so a PMOS source sits vsb below its bulk and its drain vds
# below its source.
benches {
    mirror {kind pfet_01v8     vds 0.5 vsb 0.054 stacks {2 3}}
    pair   {kind pfet_01v8_lvt vds 0.3 vsb 0     stacks {}}
    load   {kind nfet_01v8     vds 0.5 vsb 0.054 stacks {2 3}}
    second {kind nfet_01v8     vds 0.6 vsb 0.054 stacks {2 3}}
}

# PNP noise table: current per side in uA, units of the single side
pnp {currents {1 2 3 5 7 10 15 20} units {1 2 4} ratio 8}

# Core bench with an ideal loop, for the headroom rules at every corner. Its
# resistors are units of the core's array as drawn.
core {current 3e-6 ratio 8 unit {w 5.73 l 12.665} r1_units 4 r2_units 38}

# fixed-seed mismatch run of each kind
mismatch {samples 200 seed 11 geometries {{10 2} {20 8}} gmid 15}

# The core as built: PNP units of the single side, and R1 drawn as r1_units
# units of the resistor array, whose unit then sets R2 and every RS. The
# filter is first sized against the plan's RF and CF, then against its own
# choice until that repeats. Node X carries CC, the gates and the drains.
design {
    units 1
    vdd 1.8
    r1_units 4
    filter {
        start {rf 150e6 cf 25e-12}
        noise_target 64e-6
        capacitors {10e-12 60e-12 1e-12}
        # ln(100) R2 CF. The start-up runs at ss, 125 C took about 23 us
        # plus 1.23 times this tail to settle within 1 %, against 50 us.
        settling_tail 16e-6
        rf_width 0.35
        rf_pitch 0.83
        mim_density 2e-15
    }
    node_x {gates {M7} drains {M6 M11}}
    crossover_max 40e3
    phase_margin 45
    start_up_current 1e-6
    resistor_widths {0.35 0.69 1.41 2.85 5.73}
    ratio_budget 0.6e-3
    degeneration_tolerance 0.1
}

# Limits the totals are held against, in V and A
budgets {
    mismatch 6.25e-3
    noise 80e-6
    current 30e-6
}

# Devices in the order they are sized. A current may name the current of a
# device sized before it as id(NAME). Gains are to VCORE, written in the core
# quantities vt, i, r1, r2 and ln_ratio at tt and 27 C: a 'current' gain
# multiplies a relative current error, an 'input' gain an OTA input offset.
# A 'load' device is referred to the OTA input through the gm of its pair.
# Mismatch and noise budgets are sigma and rms at VREF, in V. A headroom
# rule names the devices it reads besides its own. A gain of 0
# marks an error that reaches VREF only weakly: M8's moves M1, M2 and M3
# alike and their gains sum to zero, M9's is common to the pair, and M7's
# is divided by the first stage's gain.
roles {
    M5 {
        kind pfet_01v8_lvt bench pair group pair
        what "OTA input, on A"
        current {i / 2} gmid 13 degeneration 0
        mode input gain {(r2 + vt / i) / r1}
        mismatch 2.97e-3 noise 7e-6
        headroom {pair {load M10}}
    }
    M6 {
        kind pfet_01v8_lvt bench pair group pair
        what "OTA input, on B"
        current {i / 2} gmid 13 degeneration 0
        mode input gain {(r2 + vt / i) / r1}
        mismatch 2.97e-3 noise 7e-6
    }
    M10 {
        kind nfet_01v8 bench load group load
        what "first-stage load, diode side"
        current {id(M5)} gmid 22 degeneration 0.054
        mode load pair M5 gain {(r2 + vt / i) / r1}
        mismatch 1.0e-3 noise 10e-6
    }
    M11 {
        kind nfet_01v8 bench load group load
        what "first-stage load, output side"
        current {id(M6)} gmid 22 degeneration 0.054
        mode load pair M5 gain {(r2 + vt / i) / r1}
        mismatch 1.0e-3 noise 10e-6
    }
    M7 {
        kind nfet_01v8 bench second group load
        what "second stage"
        current {i} gmid 22 degeneration 0.054
        mode current gain 0
        mismatch none noise none
        headroom {second {master M8}}
    }
    M1 {
        kind pfet_01v8 bench mirror group mirror
        what "branch source of Q1"
        current {i} gmid 15 degeneration 0.054
        mode current gain {(vt + i * r2) / ln_ratio}
        mismatch 0.6e-3 noise 3e-6
        supply 1
    }
    M2 {
        kind pfet_01v8 bench mirror group mirror
        what "branch source of R1 and Q8"
        current {i} gmid 15 degeneration 0.054
        mode current gain {-(vt + i * r2) / ln_ratio - (vt + i * r2)}
        mismatch 1.5e-3 noise 6e-6
        supply 1
    }
    M3 {
        kind pfet_01v8 bench mirror group mirror
        what "source of R2 and Q3"
        current {i} gmid 15 degeneration 0.054
        mode current gain {vt + i * r2}
        mismatch 1.3e-3 noise 4e-6
        supply 1
        headroom {m3 {}}
    }
    M8 {
        kind pfet_01v8 bench mirror group mirror
        what "mirror master, load of M7"
        current {i} gmid 15 degeneration 0.054
        mode current gain 0
        mismatch none noise none
        supply 1
    }
    M9 {
        kind pfet_01v8 bench mirror group mirror
        what "OTA tail"
        current {i} gmid 15 degeneration 0.054
        mode current gain 0
        mismatch none noise none
        supply 1
        headroom {tail {pair M5}}
    }
}
