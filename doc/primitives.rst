Primitive library
=================

Every device of the bandgap is drawn by one of our generators in ``lib/``.
Each generator is a Magic Tcl file with four procedures that take one dict of
parameters: ``defaults``, ``check``, ``draw`` and ``netlist``. The check
refuses a missing or unknown key, a garbled or out-of-range value and any kit
but sky130 before anything is drawn, so a refused call leaves no file behind.
The netlist is written from the parameters alone and never read back from the
drawing, which lets LVS judge the drawing against an independent netlist.

``lib/cells.tcl`` lists the cells that ``make layout`` builds into
``build/cells/``, one ``.mag`` and one ``.spice`` each, and that
``signoff/primitives.toml`` signs off. Every generator has its default cell
there and further parameter sets, among them the ones the bandgap is expected
to use.

Common-centroid PNP array
-------------------------

``pnp_array.tcl`` draws the 1:8 PNP pair of the bandgap core. A 3 x 3 core of
pnp_05v5 units holds Q1 in the centre and the eight Q8 units around it, so both
devices share one centroid. A ring of dummy units surrounds the core, and one
unit in the middle of the ring's top row can be brought out as Q3 for the
bandgap's VREF branch. Dummy emitters are tied to the base.

Each unit follows the kit's W3p40L3p40 geometry: a 3.40 um square emitter in
the middle of a 5.17 um square base well, with an n-tap base ring inside the
well. Magic then extracts the kit device, because it recognises
sky130_fd_pr__pnp_05v5_W3p40L3p40 by its emitter area of 11.56 um2. The units
sit on a 6.57 um pitch. A p-tap strip runs between every two units and joins a
p-tap ring around the array, so every emitter sees its collector at the same
distance, as in the kit's own cell. The base rings are joined on metal 1, which
crosses the collector strips on local interconnect. The emitters go up on
metal 2 tracks, one for each net in a column, and the three E8 tracks are
joined on metal 3 above the array.

Note that each unit has a base well of its own, where the first plan put all
units in one n-well. Magic extracts one device for each connected base region:
with one common well it found a single PNP for the whole array, and LVS
reported one device in the layout against four in the schematic. Separate
wells are also what the kit's model was characterised on. The bases are one
net on metal 1, so the circuit is the same.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Connection
   * - E1
     - metal 2
     - emitter of Q1, the centre unit
   * - E8
     - metal 3
     - emitters of the eight Q8 units
   * - E3
     - metal 2
     - emitter of Q3, only when ``q3`` is true
   * - B
     - metal 1
     - every base, and every dummy emitter
   * - C
     - metal 1
     - collector, the substrate taps

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - kit
     - sky130
     - sky130
     - process kit
   * - ring
     - 1
     - 0 to 3
     - width of the dummy ring, in units
   * - q3
     - true
     - true, false
     - bring one ring unit out as Q3 (needs a ring)
   * - tap_width
     - 0.5
     - 0.41 to 5.0 um
     - width of the outer collector ring

Guard rings
-----------

``sub_ring.tcl`` draws a closed p-tap ring whose inner edge is the given box,
with local interconnect and metal 1 over its whole width and contacts 0.12 um
inside both edges. The PNP array draws its collector ring with the same
procedure. ``nwell_ring.tcl`` draws an n-tap ring in an n-well ring of its own,
whose inner edge is the given box. The well encloses the tap by 0.18 um on both
sides, so the narrowest tap of 0.48 um keeps the well at its minimum width of
0.84 um. A circuit placed inside an n-well ring in its own well must keep
1.27 um from the ring's well.

.. list-table:: Parameters of both rings
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - kit
     - sky130
     - sky130
     - process kit
   * - inner
     - 0 0 10 10
     - a box of at least 1 um (substrate) or 1.27 um (n-well) a side
     - box the ring surrounds, in um
   * - width
     - 0.5
     - 0.41 (substrate) or 0.48 (n-well) to 10 um
     - width of the tap

The port is SUB for the substrate ring and WELL for the n-well ring, on
metal 1 at the middle of the bottom side.

A ring holds no device, and signoff's lvs fails every cell whose schematic
holds none. Until that changes, ``make rings`` runs ``checks/ring_lvs.tcl``
in its place. It extracts each ring cell with Magic and requires the ports of
the ring's netlist, no device, and for the substrate ring a port that is the
substrate node. Whether a ring is closed around the cell it guards is left to
the guard-ring rule deck, which is not written yet.

Sign-off
--------

All figures below are from ``.ci/run`` on a clean clone on 2026-12-25, whose
``make test`` ran ``signoff run signoff/primitives.toml`` with signoff 1.6c.
They are read from that run's ``spec/values.csv`` and ``report.json``.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - all 10 cells clean in the kit's KLayout deck and Magic's full rules
   * - lvs
     - the four PNP arrays match (25, 9, 25 and 49 devices); the six rings
       are open on the tool row in ``signoff/pending``, and ``make rings``
       passes on all six
   * - pex
     - all 10 cells extracted, 59.6 fF of wiring in the default PNP array
   * - spec
     - pnp_dvbe met at every corner and temperature

The locked row asks for delta-VBE over VT ln 8 between 0.98 and 1.03, with
2 uA into E1 and 2 uA into the E8 group. The bench ``lib/bench/pnp.sp``
grounds the base, the collector and E3, and reads VT from the circuit's own
temperature. On the extracted default array it gives:

.. list-table:: dvbe_ratio of pnp_array
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 1.0112
     - 1.0123
     - 1.0142
   * - ss
     - 1.0118
     - 1.0126
     - 1.0144
   * - ff
     - 1.0106
     - 1.0119
     - 1.0139

The ratio sits 1.1 to 1.4 % above one, and it grows with temperature at every
corner. We have not yet separated the model's terms that cause it. The test
``tests/dvbe_test.tcl`` compares the bench with the hand calculation: ideal
diodes with saturation currents in the ratio 8 give exactly 1.000 at -40, 27
and 125 C, a ratio of 4 gives ln 4 / ln 8, swapped units give -1, and the kit
model on the built schematic netlist gives 1.012 against the hand value of
VT ln 8, 53.8 mV at 27 C.

.. list-table:: Area
   :header-rows: 1

   * - Cell
     - Parameters
     - Area, um2
   * - pnp_array
     - defaults
     - 1205.4
   * - pnp_array_r2
     - ring 2, tap_width 1.0
     - 2387.7
   * - pnp_array_core
     - ring 0, q3 false
     - 465.2
   * - pnp_array_noq3
     - q3 false
     - 1205.4
   * - sub_ring_pnp
     - inner 36 x 36 um, width 1.0
     - 1463.1
   * - nwell_ring_pair
     - inner 40 x 30 um, width 1.0
     - 1397.8

Resistor array
--------------

``res_array.tcl`` draws the res_xhigh_po resistors as one row of equal unit
segments, joined on metal into resistors by a connection list. The bandgap
takes R1, R2 and the five source degeneration resistors RS from one such
array, and the output filter's RF from another.

Each unit is a straight segment of the kit's 2 kOhm/sq poly in one of the
kit's five widths. It is drawn as Magic's ``uhrpoly`` body with an ``xpc``
head 2.16 um long at each end, and Magic extracts it as the kit device
sky130_fd_pr__res_xhigh_po_0p35 (or 0p69, 1p41, 2p85, 5p73) with ``l`` equal
to the body plus 0.16 um, as in the kit's own cells. The parameter ``length``
is that ``l``, so the drawn body is 0.16 um shorter. The segments stand side
by side at the kit's 0.48 um spacing, with ``dummies`` further segments at
each end whose heads are tied to SUB. A p-tap ring 0.5 um wide, 0.5 um
outside the end segments and the routing channels, ties the substrate, so the
cell is LVS-clean alone.

The connection list holds three items per resistor: a name, ``series`` or
``parallel``, and its units. Units are numbered from 1 at the left, after the
end dummies, and a range such as ``8-19`` or ``19-8`` stands for every unit
in between, in that order. In a parallel resistor every bottom head is on A
and every top head on B. A series chain starts at the bottom head of its
first listed unit and turns at each unit, so every inner node joins two heads
at the same end. Units that no resistor names are drawn and tied to SUB like
the dummies.

Each head has a metal 1 stub that leaves the row, away from the body, and
meets its net's metal 2 track in a channel above or below the row through a
via. Tracks are assigned by the left-edge rule, so nets whose spans do not
overlap share a track, and the channel grows by 0.68 um for each track that a
list needs. The stubs of the dummies run under the tracks to the ring.

The order of the units is given by the list, and the generator does not
compute one. ``matched`` names the resistors that must share a centroid, and
the check refuses the list when the mean unit numbers of those resistors
differ. In the default cell R1 sits on units 7 and 20 and R2 on 3 to 6, 8 to
19 and 21 to 24, so both are centred on 13.5 and a linear gradient moves
them alike. R1's units are 6.5 units from the centre, close to the root mean
square distance of R2's units (6.3 units), so a bowl-shaped gradient moves
both nearly alike too.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Connection
   * - NAMEA, NAMEB
     - metal 2
     - the two ends of resistor NAME, on its tracks, in the order of the list
   * - SUB
     - metal 1
     - the p-tap ring, every dummy head and the substrate of every unit

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - kit
     - sky130
     - sky130
     - process kit
   * - width
     - 1.41
     - 0.35, 0.69, 1.41, 2.85, 5.73 um
     - width of every segment
   * - length
     - 10.0
     - 1.0 to 200.0 um, on the 0.005 um grid
     - ``l`` of every unit, the drawn body plus 0.16 um
   * - units
     - 27
     - 1 to 200
     - units drawn between the end dummies
   * - dummies
     - 1
     - 1 to 4
     - dummy segments at each end
   * - resistors
     - RS1 and RS2 on units 1 and 2, R1 parallel on 7 and 20, R2 series on
       3-6 8-19 21-24, RS3 to RS5 on 25 to 27
     - one or more resistors, names of capitals and digits, each unit named
       at most once
     - the connection list, ``NAME series|parallel UNITS`` for each resistor
   * - matched
     - R1 R2
     - names from the list, or none
     - resistors that must share a centroid

Magic keeps the parameters as a property of the cell, which it sets with one
command of at most 2048 characters. The check therefore refuses parameters
that take more than 2000 characters on one line, which a list of about 130
single-unit resistors reaches. The shortest ``length`` is 1.0 um because the
body of a 0.5 um unit is 0.34 um long, below the 0.35 um minimum width that
Magic's rules set for the resistor layer.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Parameters
     - Resistors
     - Area, um2
   * - res_array
     - defaults
     - R1 2 x 1.41/10 parallel, R2 20 in series, RS1 to RS5 one unit each
     - 1059.7
   * - res_array_bandgap
     - width 2.85, length 12.5, units 32, dummies 2
     - R1 2 units and R2 20 units in series, RS1 to RS5 2 units each, every
       resistor centred on the middle of the row
     - 2996.2
   * - res_array_rf
     - width 0.35, length 79.78, units 85
     - RF 85 units in series
     - 6447.4
   * - res_array_short
     - width 0.35, length 1.0, units 1
     - R one unit, the shortest unit of the range
     - 35.7

In the bandgap's array each RS takes one unit from each half of the row,
so the five RS share the centroid of R1 and R2. A unit is about 9.0 kOhm, so
R1 and each RS are about 18.0 kOhm and R2 about 180 kOhm, which gives I RS of
0.054 V at 3 uA. These values follow the plan's estimates until the gm/ID
flow sizes the core. RF packs about 25 000 squares of 0.35 um poly into
6447 um2, against about 9 000 um2 in the plan's estimate, because the units
are long and share one track at each end.

Resistor sign-off
-----------------

The figures of this section are from ``make test`` in this clone on
2026-12-25, whose last stage ran ``signoff run signoff/primitives.toml`` with
signoff 1.6c. The row figures are read from that run's
``build/signoff/primitives/spec/values.csv`` and the areas from its
``report.json``. The hand comparisons are printed by
``tests/res_bench_test.tcl`` of the same run, whose decks and ngspice output
stay in ``build/tests/res_bench/``.

All four resistor cells are clean in the kit's KLayout deck and Magic's full
rules, match their netlists in signoff's lvs and are extracted by its pex.
The bench ``lib/bench/res.sp`` drives R2 of the default cell with 3 uA and
the two parallel units of R1 with 6 uA, so that every unit carries 3 uA and
the resistors' voltage terms cancel in the ratio. It prints R1, R2 and
R2/R1, which is not normalised.

.. list-table:: Rows, at tt and 27 C
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - res_matching
     - sigma/mean of R2/R1 over 30 mismatch samples
     - 0.0045 to 0.0125
     - 0.010173
   * - res_ratio
     - R2/R1 without mismatch
     - 39.6 to 40.4
     - 39.992

The kit draws the body's mismatch as rbody (1 + sw_mm AGAUSS / sqrt(w l
mult)), with sw_mm = 0.0464 for res_xhigh_po, and the heads' as
rhead (1 + 0.063 AGAUSS / sqrt(w mult)). For a 1.41 x 10 um unit this gives
1.23 % per unit. R2/R1 then spreads by 1.23 % times sqrt(1/2 + 1/20), which
is 0.91 %. The 30-sample row reads 1.02 %, within the scatter of about 13 %
that a 30-sample sigma has. The test puts 200 copies of the bench circuit into
one ngspice run with a fixed seed and reads 0.94 %, 3 % above the hand value.

ngspice applies no temperature coefficient to the body, whose resistance is
an expression, so the hand value of a unit at 27 C is rbody + 2 rhead from
the model's equations at tt.

.. list-table:: Resistances at tt, 27 C
   :header-rows: 1

   * - Cell, resistor
     - Hand value
     - Simulated
   * - res_array, R1
     - 7.4099 kOhm
     - 7.4096 kOhm
   * - res_array, R2
     - 296.40 kOhm
     - 296.32 kOhm
   * - res_array_bandgap, R1 and each RS
     - 17.990 kOhm
     - 17.989 kOhm
   * - res_array_bandgap, R2
     - 179.90 kOhm
     - 179.87 kOhm
   * - res_array_rf, RF
     - 50.000 MOhm
     - 49.994 MOhm

The default cell's values come from the bench, the others from the test's own
deck, which drives each resistor's A end with its B end and SUB at ground.
All run on the netlists that the generator writes, with the kit's tt models.
Signoff's run of the bench on the extracted default cell reads the same R1
and R2 to five digits.

The kit's mismatch term is larger than the plan assumed. In the bandgap's
array R2/R1 spreads by 0.57 % by the same hand calculation, about 3.1 mV at
VREF, where the mismatch budget carries 0.1 % and 0.6 mV. Each RS spreads by
0.54 %. Wider or longer units buy matching only with area, as 1 / sqrt(w l).
