Design review
=============

The design review of the plan was held on the plan for the bandgap and its
primitive library before any design work began. Three independent passes
looked for failures in normal operation, at the limits and in mode changes,
and in the budgets. A further pass looked at the output filter that the plan
gained afterwards, and a last pass and a transistor-level study looked at
the circuit as the gm/ID flow sized it. The plan was corrected for each
finding, and no finding eased a limit of the specification. This document keeps the
project's table of those findings. Each row names the test or run that covers
the finding and says how far that run exists today.

The primitive library is signed off alone, and the bandgap is laid out from
it and signed off on its extracted netlist at the specification's five
corners. Where a covering run belongs to a later part of the plan, section
Order of work, the row names the part it waits for.

Findings
--------

Severity is given as in the design review of the plan. Where a later finding
changed an earlier fix, the fix column says so, and the plan describes the fix
that stands.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The OTA inputs were first wired the wrong way round. Node B presents
       R1 plus VT/I, about 26.6 kOhm, so a rise in I lowers VA - VB. The loop
       then had positive feedback and could settle with G near ground and VREF
       near 1.5 V, which a start check of VREF above 1 V would have accepted.
     - serious
     - The polarity is corrected. A goes to the input device whose drain
       carries the diode side of the NMOS load.
     - The operating-point bench, which fails when VA - VB exceeds a few
       millivolts, and the loop-gain bench, which prints the phase margin.
     - Covered on the extracted netlist. In the ``signoff run
       signoff/bandgap.toml`` of ``make datasheet`` on 2026-12-26, 13:51 to
       14:11, VA - VB stays within 0.05 mV at every corner and temperature,
       and the loop bench reads at least 69.62 degrees of phase margin.
       ``tests/bandgap_bench_test.tcl`` swaps the OTA's inputs in a copy of
       the netlist. The loop bench fails on that copy, but the op bench can
       land on the swapped loop's unstable balance and regulate there, and
       the loop bench's message no longer names the positive feedback; both
       are listed misses in ``tests/known_misses``.
   * - 2
     - M8 had no source degeneration while M1 to M3 had 0.15 V of it. M8 ran
       with more overdrive and took about three times its share, M9 about
       18 uA and the supply about 30 uA at tt and over 45 uA at 125 C. The
       first-stage load VGS rose to about 1.35 V and the stage lost its
       operating point.
     - serious
     - M1, M2, M3, M8 and M9 all carry the same I RS. M7 and the load it
       copies carry the same degeneration per unit current.
     - The operating-point bench of the schematic at each corner, and the
       current row.
     - Partly covered. The role table gives M1, M2, M3, M8 and M9 0.05 V of
       degeneration each, and M7 the load's per unit current, and the gm/ID
       flow predicts 16.15 uA at tt, 27 C and 24.79 uA at ff, 125 C. The
       op bench of the schematic reads 15.92 uA at tt, 27 C and 24.79 uA at
       ff, 125 C, the worst point, in ``signoff run signoff/bandgap.toml`` of 2026-12-25 on the schematic. On the extracted netlist the current row reads 25.52 uA at ff, 125 C (the ``signoff run`` of ``make datasheet`` on 2026-12-26, 13:51 to 14:11).
   * - 3
     - A CC of a few pF put the crossover at 230 to 450 kHz, above the pole at
       G near 85 kHz and the load pole near 120 kHz, so the loop had no phase
       margin. A Miller CC also coupled VDD into the loop and brought PSRR
       down to about 27 dB.
     - serious
     - CC goes to ground, is sized at the corner with the largest gm5, and is
       placed as MIM over the arrays with a metal 2 shield between. The first
       fix lowered the loop transconductance through A2, and finding 16
       replaced that part.
     - The loop-gain bench at ss, -40 C and ff, 125 C, which must show at
       least 45 degrees of phase margin, and the psrr row.
     - Covered on the schematic. The loop bench, ``bench/loop.tcl``, opens
       G in the schematic's netlist and reads at least 69.19 degrees (ff,
       -40 C) over the five corners at -40, 27 and 125 C, and the psrr row
       at least 77.88 dB at VREF (fs, 125 C), in ``signoff run signoff/bandgap.toml`` of 2026-12-25 on the schematic. On the extracted
       netlist the phase margin is at least 69.62 degrees (fs, -40 C) and
       the psrr 72.89 dB (fs, 125 C), in the ``signoff run`` of ``make
       datasheet`` on 2026-12-26, 13:51 to 14:11.
   * - 4
     - An OTA load at gm/ID 4 has a VGS of 1.0 to 1.1 V at 125 C. That lifts
       the first-stage output above the pair's source, near 0.95 V at ff and
       sf, 125 C, and the OTA loses its gain. The same load would also need a
       gate of about 120 um, far past the kit's longest model.
     - serious
     - The role table holds a headroom rule on the pair, a source-drain
       voltage of at least 0.15 V at each corner and temperature. The load
       runs near gm/ID 12 with up to 0.3 V of degeneration, and longer gates
       are series stacks.
     - The gm/ID flow, which refuses a size that breaks a headroom rule, and
       the schematic benches at 125 C.
     - Partly covered. The flow holds the pair rule at every corner and
       temperature and refuses a load at gm/ID 5 in the test
       ``refuse/pair``. The lvt pair's VSG falls to about 0.2 V at fs,
       125 C, so the plan's 0.3 V of load degeneration did not fit either.
       The load now runs at gm/ID 22 with 0.05 V, and the pair rule keeps
       79 mV at fs, 125 C. The schematic benches are not built yet, and the
       row is completed when they land.
   * - 5
     - With 0.15 V of degeneration, M3 is left with 0.37 V of source-drain
       voltage at 125 C and 0.19 V at ff, 125 C and 1.62 V. That is at the
       edge of saturation, and a cascode, which needs about 0.6 V, cannot fit.
     - serious
     - The degeneration is cut to about 0.05 V and the mirror runs at gm/ID 12
       to 15, where VDSsat is about 0.15 V. M3 takes its output resistance
       from length.
     - The headroom rule for M3 in the role table, the psrr row at 125 C and
       the crossing run at 1.62 V.
     - Covered on the schematic. The flow holds the M3 rule with 315 mV to
       spare at ff, 125 C and 135 mV at 1.62 V, and refuses 0.35 V of
       degeneration in the test ``refuse/m3``. The psrr row is met with at
       least 77.93 dB at fs, 125 C, and the crossing run at ff with high
       resistors, 125 C and 1.62 V reads M3 208 mV above VDSsat
       (``make crossings`` of 2026-12-25, in the bandgap note's section
       Corner crossings). There the power-good holds SF closed, because
       M3's headroom equals its comparator's trip, so the noise and
       settling rows are missed at that crossing and stay listed in
       ``signoff/pending``.
   * - 6
     - A start-up that lets go when VREF reaches about 0.8 V leaves the loop a
       step of 36 to 60 %. At a crossover of 10 to 15 kHz that takes 43 to
       62 us on top of the time from the ramp to the hand-over, which does not
       fit the settling limit.
     - serious
     - The start-up senses a replica of the core current instead of VREF, and
       the loop may run faster at the slow corner as far as the noise budget
       allows. Finding 15 moved the trip and the second review of the plan
       removed the latch.
     - The settling row with 1 us and 1 ms ramps at each corner and
       temperature.
     - Covered on the schematic. The start-up bench settles within 1 % in
       at most 44.2 us, at ss, 125 C after a 1 us ramp, and the start-up
       lets go at 0.12 to 0.55 of the final current (``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic). The settling
       first missed the limit at ss (59 us), because CF hangs on VCORE while
       SF is closed, and the flow now bounds ln(100) R2 CF to 16 us, which
       took CF from 36 to 20 pF (the Bandgap schematic note, section Settling).
   * - 7
     - Signing off each primitive parameter set with mismatch samples at all
       corners and temperatures would add about 3 700 ngspice runs to the
       bandgap's 530, or 72 to 144 CPU minutes of model loading alone.
     - serious
     - Each distinct primitive is signed off once, with its rows at tt and
       27 C. The corner sweeps move to the runs outside CI, and CI prints the
       time of each stage.
     - The CI log.
     - Partly covered. ``.ci/run`` prints the time each stage takes, and the
       primitives run their rows at tt and 27 C only. The exception is the
       locked pnp_dvbe row, which the specification sets at three corners and
       three temperatures. The mirror, resistor and capacitor rows run at tt
       and 27 C only as well. ``.ci/run`` on a clean clone with these rows took
       114 s on 2026-12-25, 20 s of it in signoff, and 135 s when held to two
       cores with taskset, 40 s of it in signoff. With the gm/ID tables
       (27 s) and four more PNP cells it took 148 s on two cores later that
       day, 37 s of it in signoff, at the commit that repaired the PNP
       array's collector contacts. With the gm/ID tables at every corner and
       temperature (257 runs), the loop-gain and cell tests and the
       bandgap's cells drawn from the sizes, it took 188 s on two cores,
       28 s of it in the tables, 107 s in the tests and 51 s in signoff, at
       the commit that brought the sizing repair. With the sweeps of the
       sized mirror in the flow and the tempco and sized-core tests, it took
       322 s on two cores, 35 s of it in the tables, 223 s in the tests and
       59 s in signoff, at the commit that drew R2 with a short unit. The
       rest is completed when the bandgap benches land.
   * - 8
     - The planted design faults move VREF to about 1 V. With the PNP drawn
       1:4 it is about 1.05 V at 27 C and 0.98 V at 125 C, and with M3 at
       half W about 1.0 V. A start check of VREF above 1 V voids the run, and
       signoff counts that as no catch.
     - moderate
     - The benches judge that the core has started from the PTAT branch
       current, above a third of nominal, and print that current as a
       separate figure.
     - The two design faults fail spec:tempco cleanly.
     - Partly covered. Every bench prints the branch current and fails below
       1.01 uA. ``tests/bandgap_bench_test.tcl`` cuts the mirror's supply in
       a copy of the netlist, and the op bench then prints only the branch
       current and fails, and stand-ins at 1.005 and 1.015 uA fall on either
       side of the floor. The start-up's trip stays below 0.667 of the final
       current, the current with the PNP drawn 1:4, at every corner and
       temperature (0.55 at ff, -40 C, the highest), so the design fault
       still starts. The faults come with the layout.
   * - 9
     - The input-pair cell carries its own well tie, so deleting the n-well
       ring around it leaves the netlist unchanged and LVS still passes.
     - moderate
     - The project's guard-ring rule deck catches both ring-deletion faults.
     - The guard-ring check and its tests.
     - Not built yet. The row is completed when the guard-ring check and the
       bandgap layout with its faults land.
   * - 10
     - The primitives lacked ports the bandgap needs. A mirror with one common
       source cannot carry degeneration per device, and M2's error reaches
       VREF at about 0.84 V per unit, not 0.26 V. The PMOS mirror's bulk sits
       on VDD above its sources, and the PNP array had no port for Q3.
     - moderate
     - The mirror generator draws two or more devices on one centroid with a
       source port each, and the mismatch budget is recounted with M2's gain.
       The gm/ID benches tie the bulk as the circuit does, and the PNP array
       brings out E3.
     - The primitive LVS at the bandgap's parameter sets, and the spread row.
     - Partly covered. E3 (Q3) is a port of its own, checked by the LVS of
       the cells pnp_array and pnp_array_r2 in ``signoff/primitives.toml``.
       The mirror draws M1, M2, M3, M8 and M9 as one cell with a source port
       each, and the cell mirror_pair_pmos5 matches its netlist in the same
       run. The recounted budget and the gm/ID benches are not built yet, and
       the row is completed when the spread row lands. The gm/ID benches tie
       the bulk as the circuit does, and the flow counts M2 with its own
       gain. It predicts a sigma of VREF of 4.73 mV against 6.25 mV.
   * - 11
     - The noise budget left out the noise of M7 and M8 at G above the
       crossover, about 17 uV, and did not count the output capacitor's
       filtering of the in-loop noise.
     - moderate
     - Both terms are in the budget. The budget was redone again for the
       output filter in finding 14.
     - The noise row at 125 C.
     - Covered on the schematic. The noise bench reads 53.05 uVrms at sf,
       125 C and 31.39 to 53.05 uVrms over the five corners at 125 C
       (``signoff run signoff/bandgap.toml`` of 2026-12-25 on the
       schematic).
   * - 12
     - The kit's PNP model alone puts the core at about 86 uV from Q1 and Q8 at
       3 uA, and 68 uV at 5 uA with 2 + 16 units, even with a noiseless OTA.
       That is against the noise limit of 80 uV, and more current breaks the
       current limit first.
     - serious
     - An RC filter at the output, RF and CF, with the switch SF that bypasses
       RF during start-up.
     - The noise row. The benches print VCORE's noise as well.
     - Covered on the schematic. The noise bench reads 62.64 uVrms at VREF
       at sf, -40 C, the worst point, against the flow's 64.0 uV, and
       161 to 211 uVrms at VCORE, which shows what the filter removes
       (``signoff run signoff/bandgap.toml`` of 2026-12-25 on the
       schematic).
   * - 13
     - ngspice gives the res_xhigh_po body almost no thermal noise. A 100 kOhm
       segment showed 1.5 nV/rtHz in .noise, where a plain resistor gives
       40.7 nV/rtHz.
     - serious
     - The noise bench restores the thermal noise by running on a copy of the
       netlist in which each res_xhigh_po body is a plain resistor of equal
       value, and it reports that it did.
     - A test that compares the noise of the kit resistor and of its
       substitute with 4kTR.
     - Covered. ``lib/bench/plain_resistors.tcl`` writes the copy,
       and ``tests/res_noise_test.tcl`` compares a 99.4 kOhm kit resistor
       (1.93 nV/rtHz) and its substitute (40.58 nV/rtHz) with 4kTR
       (40.58 nV/rtHz), as the primitives note gives in its section Resistor
       thermal noise. The bandgap's noise bench ``bench/noise.tcl`` runs on
       such a copy, replacing 244 res_xhigh_po units, and prints how many it
       replaced.
   * - 14
     - The first filter, 20 MOhm with 10 pF, was taken for a 0.8 Hz pole. Its
       pole is at 796 Hz, where it passes about 0.69 of a 1/f spectrum and
       adds 20 uV of kT/C. A real 0.8 Hz pole needs an RC of 0.2 s, about a
       hundred times the area.
     - serious
     - RF of 50 MOhm with CF of 20 pF, a pole near 160 Hz that passes about
       0.55 of the 1/f noise and adds 14 uV of kT/C. The noise table is
       redone.
     - The noise row at 27 C and 125 C.
     - Covered on the schematic, with the filter that finding 19 set:
       40.32 uVrms at tt, 27 C and 58.25 uVrms at sf, 27 C, the worst at
       27 C (``signoff run signoff/bandgap.toml`` of 2026-12-25 on the
       schematic).
   * - 15
     - A start-up trip at 90 % of the final current does not track it. The
       final current goes as T / R and a trip from res_xhigh_po and an nfet
       as VGS / R, so 90 % at 27 C becomes about 135 % at -40 C. The start-up
       then holds the core 16 to 45 % high and VREF 70 to 200 mV high, and the
       power-good never opens the filter. With the PNP drawn 1:4 the trip
       would set the current instead of the ratio.
     - serious
     - The trip sits near 40 % of the 27 C current, and the trip-to-final
       ratio is printed. The power-good is keyed on the OTA output leaving its
       rail, followed by a delay. The second review of the plan later removed
       the latch and added M3's headroom to the power-good condition.
     - The settling row at each corner and temperature, and the two design
       faults failing tempco for the right reason.
     - Partly covered. The start-up is drawn without a latch, with its trip
       from RT and MT. Its ratio to the final current, printed by the
       start-up bench, is 0.53 to 0.55 at -40 C, 0.43 to 0.50 at 27 C and
       0.33 to 0.34 at 125 C in ``signoff run signoff/bandgap.toml`` of
       2026-12-25 on the schematic, except 0.12 at ff, 125 C, where it let
       go during the ramp. The power-good is keyed on VA - VB and M3's headroom with a
       delay. The settling row is met on the schematic at every corner and
       temperature with both ramps (at most 44.2 us). The faults wait for
       the layout.
   * - 16
     - A2 cannot be lowered to about 0.1, because M7's degeneration must match
       the load's and the load's is held to about 0.3 V at 125 C. A 30 to
       50 kHz crossover with 10 pF could not be built, and 50 kHz against the
       poles at 85 and 120 kHz leaves about 37 degrees.
     - serious
     - gm5 is lowered with an OTA tail of about 2 uA, and CC is 15 to 20 pF.
       The crossover sits near 30 kHz and stays below 40 kHz at the fastest
       corner. The filter removes the extra white noise of the lower gm5.
     - The loop-gain bench with phase margin at ss, -40 C and ff, 125 C.
     - Partly covered, and the fix did not hold as planned. With the load's
       degeneration held to 54 mV, A2 is 1.21, and the gm/ID flow sizes CC
       at 44.36 pF for 45 degrees at every corner and a crossover of at most
       40 kHz, with a tt, 27 C crossover of 32.1 kHz and 68.2 degrees from a
       two-pole model (finding 20). That CC exceeds the plan's area. The
       loop-gain bench of the sized core at tt, 27 C
       (``tests/gmid_loop_test.tcl``) reads 28.7 kHz with 71.4 degrees. On
       the schematic the loop bench crosses over at 22.9 to 35.9 kHz with at
       least 69.31 degrees at every corner and temperature, and at 28.6 kHz
       with 70.8 degrees at tt, 27 C, in ``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic.
   * - 17
     - Through RF, VREF becomes a high-impedance node. A DC load of 1 nA at
       125 C would move it by 50 mV, and no bench draws a DC current.
     - moderate
     - The datasheet gives the output resistance and the largest DC load. The
       tempco, spread and settling benches run once at 125 C with that load,
       outside CI. A buffered variant is left to a later block.
     - The run with the datasheet's load, outside CI.
     - Partly covered. The bandgap datasheet gives VREF's output resistance,
       RF's 217 MOhm, and 0.46 pA as the largest DC load for a 0.1 mV
       error, checked by the op deck at tt with 2 pA drawn from VREF: 434.2
       uV at 27 C and 429.0 uV at 125 C (runs of 2026-12-25, outside CI,
       in the datasheet's section Output resistance and DC load). The
       tempco, spread and settling benches with that load at 125 C have
       not been run, and the row stays open until they are.

.. note::

   The kit's models have no bin past L = 20 um on this machine, so gates
   longer than that are drawn and benched as series stacks of the same width.

Second review
-------------

The second review of the plan brought two further cases, both about start-up
and the hand-over to the output filter. Both hold on reading the plan, which
latches the start-up off and starts the power-good delay on the OTA output
alone. We took both fixes as rules for the start-up and the power-good, and
the start-up and dip benches of the schematic now cover both.

.. list-table::
   :header-rows: 1
   :widths: 4 34 16 26 20

   * - No.
     - Case
     - Holds for the plan
     - Rule for the design
     - Covered by
   * - 1
     - The start-up latches off for good, so a supply dip can leave the core
       dead. Take the core running at 1.8 V and let VDD sag to 0.5 V until CC
       has discharged. No branch conducts there, because VBE alone is 0.54 to
       0.84 V, but the latch keeps its state. When VDD returns, the core sits
       at zero current with the start-up still off, and VREF stays wrong until
       a full power-off. The same latch also fails the 1 ms ramp at ss,
       -40 C. With G at ground the mirror reaches the trip by VDD = 1.35 V,
       while the OTA needs more than 1.55 V, so the start-up lets go about
       100 us before the loop can take over. The benches all start from 0 V
       and would pass.
     - Yes. The plan, section Loop and start-up, latches the start-up off
       once the trip is reached.
     - The latch is removed. The start-up pulls G low whenever the replica
       current is below its trip. A start-up case is added in which VDD dips
       to 0.5 V, stays there until CC is empty, and returns.
     - Covered on the schematic. The dip bench lowers VDD to 0.5 V for
       200 us, checks that the branch current fell below 1 % of nominal, and
       reads VREF back within 1 % in at most 40.9 us (ss, 125 C) with the
       branch current restored (own rows dip and dip_restart, ``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic).
   * - 2
     - On a 1 ms ramp at 125 C, SF opens before M3 has headroom and freezes a
       low VREF. The OTA regulates from about 1.2 V, the pair's source of
       0.95 V plus I RS and VDSsat. M3 needs VREF plus I RS and VDSsat, about
       1.47 V, which the ramp reaches 150 us later. The power-good delay is
       only about 40 us, so SF opens near VDD = 1.27 V with VCORE at most
       1.2 V, 4 % low. VREF then follows only through RF CF, about 1 ms. It
       is still about 3 % low at the end of the ramp and needs about another
       1 ms to come within 1 %, against the settling limit of 50 us.
     - Yes. The plan, section Budgets, starts the power-good delay when the
       OTA output leaves its rail and states that SF cannot open partway up
       the ramp.
     - The delay starts only when M3 also has headroom, that is when
       VDD - I RS - VCORE is above M3's VDSsat. It restarts whenever either
       condition is lost.
     - Covered on the schematic, after a second mend. The first headroom
       detector, one lvt pfet against an nfet sink, tripped between 0.07
       and 0.58 V over the corners and let SF open at 1.42 V at tt, 125 C
       with VCORE 1.1 % low, so VREF ended outside 1 %. The comparator
       that replaced it asks for VDD - VCORE above a PTAT drop across RH.
       With the 1 ms ramp at 125 C, SF now opens with VDD at 1.67 to
       1.74 V, M3 at least 0.37 V from source to drain and VREF within
       0.03 % (own rows sf_headroom and sf_error, ``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic).

The sized circuit
-----------------

After the gm/ID flow sized every device, a further pass read the sized
circuit and a study simulated it at transistor level with kit devices,
every finger its own instance and plain resistors. It found six more
cases. The flow was mended at the cause of findings 19, 20 and 23, and the
figures below are from its run of 2026-12-25 on the commit that wrote
``doc/sizing_tables.rst``. The others wait for the schematic and its
benches, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 18
     - A start-up that pulls G low and lets go at 40 % of the branch current
       leaves X, CC's node, near ground after a 1 us ramp, because the pair
       puts only 0.2 to 0.3 uA into CC (108 us to reach M7's gate voltage at
       tt, 27 C, 190 us at ss, -40 C). M7 stays off, G rises through M8 and
       the core falls back to 39 nA. A power-good keyed on X leaving its rail
       opens SF far from the final value.
     - serious
     - X is preset from an nfet diode replica of M7 while the start-up runs,
       and the power-good is keyed on VA - VB within a few millivolts and
       M3's headroom, followed by a delay.
     - The settling row with 1 us and 1 ms ramps at each corner and
       temperature, and the supply-dip case of the start-up bench.
     - Covered on the schematic. With the X preset, the start-up bench
       settles within 1 % in 18.4 to 44.2 us after a 1 us ramp over every
       corner and temperature, after CF was bounded by the flow's settling
       tail (finding 6), and the dip case restarts (``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic).
   * - 19
     - The kit's PNP beta falls to 4.1 at sf, -40 C (14.5 at tt, 27 C), so
       the base current's flicker rises. The sized circuit gave 89.1 uV at
       VREF there with the 50 MOhm and 20 pF filter, against 80 uV, while
       the flow's noise tables were at tt, 27 C only.
     - serious
     - PNP noise tables at every corner and temperature, MOS noise tables at
       each temperature, and RF and CF chosen by the flow for a worst noise
       of at most 64 uV at VREF, at the least area.
     - The flow's noise at every corner and temperature, with the hand case
       ``noise/sf_m40_*_hand`` of ``tests/gmid_flow_test.tcl``, and the noise
       row at every corner and temperature.
     - Covered on the schematic. The flow picks CF = 20 pF and
       RF = 217.3 MOhm, a pole of 36.6 Hz and RF CF of 4.35 ms, with CF
       bounded by the settling tail of finding 6, and predicts 64.0 uV at
       sf, -40 C as the worst point and 42.0 uV at tt, 27 C. The noise bench
       reads 62.64 and 40.32 uVrms there (``signoff run
       signoff/bandgap.toml`` of 2026-12-25 on the schematic).
   * - 20
     - CC was oversized. The flow counted CC alone at X and left out M7's
       gate, 16.3 pF, so CC came out at 54.4 pF and the loop crossed at
       22.8 kHz instead of the flow's 32.1 kHz. The larger CC also slows X
       during start-up.
     - moderate
     - CX is CC plus M7's gate plus the drains on X, and CC is the largest
       need less those parts; the flow refuses a CC that would be negative.
     - The loop-gain bench, and a flow test against it.
     - Covered for the flow at tt, 27 C. CC is now 44.36 pF, and CX at tt,
       27 C is 53.54 pF with 9.11 pF of M7's gate and 0.07 pF of drains
       (``loop/cx_hand``). The loop-gain bench of the sized core,
       ``tests/gmid_loop_test.tcl``, reads 28.7 kHz against the flow's
       32.1 kHz, within its 15 %; on the old sizes it read 22.9 kHz and
       failed. The schematic's loop bench reads 28.6 kHz against the flow's
       32.1 kHz at tt, 27 C, in ``signoff run signoff/bandgap.toml`` of 2026-12-25 on the schematic.
   * - 21
     - At fs, 125 C the pair sits 75 mV above VDSsat and the DC loop gain
       falls from 41 to 24 dB. The offset stays small.
     - risk
     - Margins are printed by the benches at every corner, and extraction
       must not eat them.
     - The operating-point bench, which prints VDS - VDSsat of M5 and M9.
     - Covered on the schematic. The op bench reads VDS - VDSsat of 69 mV for
       M5 at fs, 125 C and 64 mV for M9 at sf, -40 C, and the loop bench a
       DC loop gain of 22.89 dB at fs, 125 C, the least, above the own row's
       20 dB, in ``signoff run signoff/bandgap.toml`` of 2026-12-25 on the schematic. On the extracted netlist the DC loop gain is 22.885 dB
       at fs, 125 C, in the ``signoff run`` of ``make datasheet`` on
       2026-12-26, 13:51 to 14:11; the op bench no longer prints the
       margins, because the extracted netlist renames the devices it read.
   * - 22
     - Thirty samples gave sigma / mean of 0.0041 with a 90 % range up to
       0.0053, most of it the pair's offset.
     - risk
     - The 200-sample run outside CI decides, and the pair gets more area if
       it misses.
     - The spread row and the 200-sample study.
     - Partly covered. The role table holds M2, the largest mirror term, to
       1.5 mV instead of the plan's 2.0 mV, and the flow predicts a sigma of
       4.73 mV against 6.25 mV. On the extracted netlist the spread row's
       30 samples give sigma / mean of 0.00374 at -40 C, 0.00385 at 27 C
       and 0.00413 at 125 C (the ``signoff run signoff/bandgap.toml`` of
       ``make datasheet`` on 2026-12-26, 13:51 to 14:11). On the schematic
       the same seeds give 0.00411 at 27 C and 0.00480 at 125 C, and 0.00381
       at -40 C from 28 samples, because the kit's res_xhigh_po overflowed
       in two (``signoff sim signoff/bandgap.toml op --schematic`` of
       2026-12-26). Each added device changes which random values the
       others draw, so every change of the circuit is a new draw. The
       200-sample study is pending as ``release:study:monte_carlo``.
   * - 23
     - VREF peaks at 15 to 20 C, so the 125 C end sets the box (29 ppm/C).
     - minor
     - R2/R1 is chosen for the least box tempco over -40 to 125 C.
     - The tempco row, and the box pick's hand cases in
       ``tests/gmid_choice_test.tcl``.
     - The fix did not reach the cause. The flow took the least box of its
       ideal-loop core, 9.517 drawn as 38/4, which is also the ratio of equal
       ends, and the curve stayed lopsided. Finding 24 gives the cause, M3's
       drain voltage, and the mended flow's figures.

The resized circuit
-------------------

After the sizing repair the sizes were simulated once more at transistor
level, in the same way. One case followed, and the flow was mended at its
cause. The figures are from ``make sizes`` and the tests named in the row,
run on 2026-12-25 on the commit that wrote ``doc/sizing_tables.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 24
     - Tempco of 30.2 ppm/C at tt (29.0 to 30.5 over the corners) against the
       flow's 19.3. M3 sits at about 0.53 V source-drain, M1 and M2 at 0.94 to
       1.19 V, so channel-length modulation leaves M3 1.2 % short of their
       current, which acts as an R2/R1 1.2 % low. The flow's core held every
       mirror device at one drain voltage.
     - moderate
     - The flow chooses R2/R1 on a sweep of the core with the sized M1, M2
       and M3 as kit devices with their RS, each at its own drain voltage,
       and with R1 and R2 drawn as the array's 5.73 um units. Whole units of
       R2 are kept within 1 ppm/C of the least box, otherwise the drawable
       choice of least array area is taken.
     - ``tests/gmid_tempco_test.tcl``, a DC sweep of the sized core and OTA
       at tt against the flow's box and VREF, and a single device's M3 over
       M1 against the flow's; the choice's cases in
       ``tests/gmid_choice_test.tcl``; the tempco row.
     - Covered for the flow at tt. The sweep puts M3 at 0.9877 of M1 at
       tt, 27 C (0.9873 to 0.9883 over the corners and temperatures), and
       the least box at 9.6436. Whole units give 25.9 ppm/C at 39/4 and
       19.3 ppm/C at 77/8, so R2 is drawn as 38 units and one of 7.23 um,
       9.6435, for one unit more of array (14 543 um2 against 14 379 um2).
       The flow's box is 17.8 ppm/C at tt and 19.3 to 20.4 ppm/C over the
       other corners. The sweep of the sized core and OTA reads 18.16 ppm/C
       and 1.22735 V at 27 C against the flow's 17.81 ppm/C and 1.22740 V;
       before the repair it read 30.52 ppm/C and 1.21971 V against 19.25
       ppm/C and 1.22633 V. The tempco row of the schematic is not built yet.

Findings from the primitives
----------------------------

Building and characterising the mirror, the resistor array and the MIM
capacitor brought four results that bear on the plan's budgets. The gm/ID
flow has taken up the first three, as the last sentences of each row say,
with figures from the sizing note. The other figures are from the
primitives note and the landing run that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - Bearing on the plan
   * - 1
     - The kit's res_xhigh_po mismatch is 4.64 % um on the body, so a
       2.85 by 12.5 um unit spreads by 0.77 %. In the bandgap's array R2/R1
       spreads by 0.57 % and each RS by 0.54 %, by the kit's formula.
     - The mismatch budget carries 0.1 % for R2/R1 (0.6 mV at VREF). With
       0.57 % that term is about 3.1 mV, and the RS terms, which move the
       mirror currents, have no line yet. Better matching costs area as
       1 / sqrt(w l). The flow draws the array 5.73 um wide, where R2/R1
       spreads by 0.28 % and gives 1.49 mV at VREF, and counts each RS. The
       total sigma is 4.73 mV against 6.25 mV.
   * - 2
     - The plan's A_VT figures (5.0 mV um for nfet_01v8, 8.7 mV um for
       pfet_01v8) are the coefficients of the difference of two devices. The
       kit's single-device coefficients are 3.36 and 5.86 mV um.
     - The sigma of a current ratio is (gm/ID) A_VT / sqrt(W L) with the
       plan's figures. The 30-sample rows of the mirror agree with that, so
       the budget's mirror terms stand as written. The flow's 200-sample runs
       give single-device figures of 3.62, 6.29 and 9.87 mV um for
       nfet_01v8, pfet_01v8 and pfet_01v8_lvt and uses them per device.
   * - 3
     - The PMOS array of five devices of 1000 um2 each, drawn in one row with
       its dummies and ten source and drain tracks, takes 10 554 um2.
     - The plan estimates about 5 500 um2 with dummies. The stretch area row
       is at more risk than the plan's area budget shows. The flow's sizes
       give the five devices 7 655 um2 of gate, and CC comes out at
       44.36 pF.
   * - 4
     - ngspice applies no temperature coefficient to the res_xhigh_po body,
       which is an expression, so a unit moves by 0.04 % from 27 to 125 C.
     - This agrees with the plan's supply-current budget, which assumes
       almost no change of resistance with temperature. It is a property of
       the model in ngspice, and the datasheet must say so.

The sub-1 V reference
---------------------

The review of the plan for the sub-1 V current-mode reference brought five
cases, read against its locked specification. The plan's fixes stand as
written. The reference is not designed yet, and ``signoff/pending`` lists
it as ``subref:*``, so every covering run below waits for it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - Input pair headroom of the plan's first sub-1 V amplifier: a
       pfet_01v8_lvt pair fed from a half tap of R2 leaves saturation by
       about 0.2 V at fs, 125 C, and the full node does not help it cold at
       1.62 V.
     - serious
     - An nfet_01v8_lvt pair on A and B with a pfet_01v8_lvt mirror load, one
       stage, output at G; headroom rules for the pair and tail at every
       corner and temperature at 1.62 V and at the vmin limit.
     - A vmin row at every corner and temperature, and the flow's headroom
       rules with their tests.
     - Waits for the sub-1 V reference; not run.
   * - 26
     - Spread budget of the sub-1 V reference: with the inputs at half taps
       the offset's gain to VCORE is 11.9, and the offset and the tap
       dividers give about 0.96 % against 0.5 %.
     - serious
     - Full-node inputs, the pair sized for 0.2 mV, M3 sized against M1 and
       M2 like a matched pair, and all three terms in the flow.
     - The spread row of 30 samples and the 200-sample study outside CI.
     - Waits for the sub-1 V reference; not run.
   * - 27
     - Noise of the sub-1 V reference without a filter: the pair's white
       noise times 11.9, the PNPs' flicker and M3 exceed the noise limit, and
       a slower loop settles in 135 us.
     - serious
     - The bandgap's RF, CF, SF and power-good at the output, sized by the
       flow for at most 64 uV at the worst corner; SF as an nfet at 0.6 V.
     - The noise row at every corner and temperature.
     - Waits for the sub-1 V reference; not run.
   * - 28
     - Start-up of the sub-1 V reference in the PNP-off states: a start-up
       that lets go at 40 to 46 % of the final current leaves about half the
       mismatch samples at -40 C in a stuck state that a mirror-current check
       calls started.
     - serious
     - The start-up holds G low until Q1's emitter is above a replica PNP fed
       with a few tens of nA; Q1's current is the started figure in every
       bench.
     - The settling row with 1 us and 1 ms ramps at every corner and
       temperature and over 30 mismatch samples at tt, and a start-up case
       with the offset of each sign.
     - Waits for the sub-1 V reference; not run.
   * - 29
     - Supply current of the sub-1 V reference: the budget left out the
       second stage and the kit's res_xhigh_po temperature coefficients, 18.9
       to 24.5 uA against 20 uA, and the DC load on VCORE was taken as 0.1 %
       where it is 0.17 %.
     - moderate
     - One-stage amplifier, branch currents near 3.3 uA at tt, 27 C and a 2
       uA tail, budgeted with the kit's coefficients; 3.6 nA for 0.1 %.
     - The current row at ff, 125 C, and the flow's current total against it.
     - Waits for the sub-1 V reference; not run.

Findings from the bandgap's runs
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - MSU held G an nfet VGS up, so at -40 C with slow devices the
       start-up stayed on below its release: VREF 16 % low at 1.78 V.
     - serious
     - MSU feeds RSU's current into MXD, and M7 pulls G.
     - ``signoff/crossings_cold.toml``; ``make cold-study``
