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
