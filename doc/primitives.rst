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

MIM capacitor
-------------

``mim_cap.tcl`` draws sky130_fd_pr__cap_mim_m3_1 as rows and columns of equal
units. It serves the bandgap's output filter capacitor CF and its compensation
capacitor CC, which are placed over the transistor and resistor arrays. Each
unit is a rectangle of MIM dielectric, w wide in x and l long in y, and the
units sit 1.0 um apart. One metal 3 plate under all units is the bottom plate,
so every unit shares it. The plate reaches 0.5 um past the units and carries a
1.5 um strip below them for the BOT port.

Each unit's top plate is contacted by one MIM contact that covers all of it but
a 0.2 um border, and Magic writes that contact as an array of via3 cuts. We
cover the whole top plate because it is thin and resistive, which is also what
the kit's own generator does by default. A metal 4 bar runs down each column
over the contacts, and a metal 4 bus 0.6 um above the bottom plate joins the
bars and carries TOP. With ``shield`` set, a metal 2 plate lies under
everything and reaches 1.0 um past it, so the field of the bottom plate ends on
the shield rather than on the circuit below. The shield has a port of its own,
which the level above ties to ground.

The netlist has one kit device for each unit, written with the top plate first
(``XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20``), because Magic extracts
the dielectric's net as the device's first terminal. Magic also reports w as
the unit's size in x, as the generator draws it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Connection
   * - TOP
     - metal 4
     - top plates, through the MIM contacts
   * - BOT
     - metal 3
     - bottom plate, shared by all units
   * - SHIELD
     - metal 2
     - shield under the array, only when ``shield`` is true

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
   * - w
     - 20
     - 2.0 to 30.0 um, on the 0.005 um grid
     - unit width, in x
   * - l
     - 20
     - 2.0 to 30.0 um, on the 0.005 um grid
     - unit length, in y
   * - rows
     - 2
     - 1 to 16
     - units in y
   * - columns
     - 2
     - 1 to 16
     - units in x
   * - shield
     - true
     - true, false
     - draw the metal 2 shield and its port

The unit size follows the range of the kit's Magic device generator, 2 to 30 um
a side. The design rules allow a 1 um unit (capm.1), but we keep to the sizes
that the generator offers. The rules give no figure for the largest unit or its
aspect ratio, and 30 by 2 um is a ratio of 15. We stop at 16 rows and
columns, 256 units, to keep the extraction time of a cell near half a minute.

.. list-table:: MIM rules and the drawn values
   :header-rows: 1

   * - Rule
     - Limit
     - Drawn
   * - capm.1, unit width
     - at least 1.0 um
     - 2.0 to 30.0 um
   * - capm.2a, unit to unit
     - at least 0.84 um
     - 1.0 um
   * - capm.2b, separate bottom plates
     - at least 1.2 um
     - one plate for all units
   * - capm.3, metal 3 around a unit
     - at least 0.14 um
     - 0.5 um
   * - capm.4, unit around a via3 cut
     - at least 0.14 um
     - at least 0.26 um (contact 0.2 um inside, cuts at least 0.06 um inside it)
   * - metal 4 around a via3 cut (m4.3)
     - at least 0.065 um
     - at least 0.16 um
   * - capm.11, unrelated metal 3 to a unit
     - at least 0.5 um (KLayout), 1.34 um (Magic)
     - none in the cell

Note that capm.11 binds the level above. Magic's rules want unrelated metal 3
1.34 um from a unit, which is 0.84 um from the edge of the bottom plate.

The cells of ``lib/cells.tcl`` are:

.. list-table:: MIM cells
   :header-rows: 1

   * - Cell
     - Parameters
     - Units
     - Model value at tt, pF
     - Bench at tt, pF
     - Area, um2
   * - mim_cap
     - defaults
     - 4
     - 3.248
     - 3.405
     - 2094.4
   * - mim_cap_cf
     - 5 rows, 5 columns
     - 25
     - 20.30
     - 21.25
     - 11834
   * - mim_cap_cc
     - 4 rows, 5 columns
     - 20
     - 16.24
     - 17.00
     - 9587.2
   * - mim_cap_unit
     - w 2, l 2, one unit, no shield
     - 1
     - 0.009245
     -
     - 19.8

The model value is the kit's tt formula, 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
for each unit. The 0.15 um edge term adds 1.5 % to a 20 um unit and 16 % to a
2 um one. The bench column is the capacitance bench below on the extracted
cell. For CF and CC it comes from ``signoff sim`` on 2026-12-25 with a scratch
copy of the bench that names the cell, outside CI. The areas are from the
``make test`` run named below.

Capacitance
~~~~~~~~~~~

The bench ``lib/bench/mim.sp`` drives TOP of the default cell with 1 V of AC
at 1 MHz, holds BOT and SHIELD at ground, and prints the capacitance from the
imaginary part of the source's current. It therefore counts everything between
TOP and BOT and TOP's own capacitance to the shield and the substrate. It does
not count BOT's capacitance to the shield and the substrate. In the bandgap
both CF and CC have BOT at ground, where that capacitance does nothing. The row ``mim_cap_pf`` asks for 3.20 to
3.45 pF at tt and 27 C. The lower limit is the area term alone, and the upper
one leaves room for about 5 % of extracted wiring.

Most of that wiring is Magic's count of metal 4 over metal 3 inside each unit,
about 0.084 fF/um2, because Magic does not take the MIM top plate between the
two metals as a shield. It adds 4.6 % in the default cell. If the plates were
swapped, BOT's 0.166 pF to the shield would be on the driven side. A
``signoff sim`` run on 2026-12-25 of a scratch copy of the bench with TOP and
BOT exchanged in its instance line gave 3.568 pF, which fails the row.

.. list-table:: mim_cap_pf of mim_cap
   :header-rows: 1

   * - Corner
     - Figure, pF
     - Model value, pF
     - Extracted wiring on TOP, pF
   * - tt, 27 C
     - 3.4051
     - 3.2482
     - 0.1569

The figure is from ``make test`` on the ``mim`` branch on 2026-12-25, whose
``signoff run signoff/primitives.toml`` (signoff 1.6c) read it into
``build/signoff/primitives/spec/values.csv``. The wiring is the sum of the
TOP capacitors in that run's ``build/signoff/primitives/netlists/mim_cap.spice``
(0.1486 pF to BOT, 0.0033 pF to the shield and 0.0050 pF to the substrate).
Outside CI, ``signoff sim`` of the same bench on the same day gave 3.8129 pF
at ss and 3.0206 pF at ff, which no row judges.

The test ``tests/mim_bench_test.tcl`` compares the bench with the formula. An
ideal 3.3 pF capacitor reads 3.300 pF, also with 10 pF from BOT to the shield
and to ground, and one with its plates swapped and a tenth of its value on TOP
reads 3.630 pF. With the kit model at tt, the default cell's netlist gives
3.248 pF, a single 2 um unit 9.245 fF and six 5 by 12 um units 0.7509 pF, each
within 0.2 % of the formula. A missing or garbled cell gives no figure.

Drawn ranges and run times
~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/mim_sweep.tcl`` draws the 32 combinations of the ends of every range
(w and l at 2 and 30 um, rows and columns at 1 and 16, with and without the
shield) and eight sets drawn inside the ranges with a fixed seed. On
2026-12-25, ``signoff run build/mim_sweep/sweep.toml --only drc,lvs,pex``
found all 40 cells clean in drc (the kit's KLayout deck and Magic's full
rules), matching in lvs, and extracted, as its
``build/signoff/mim_sweep/report.json`` shows. It is a score outside CI, not a
gate.
Run alone from a scratch configuration, the largest cell, 256 units of 30 by
30 um with the shield, took 140 s in drc and 24 s in lvs and pex, with "c"
parasitics.

Each cell of ``lib/cells.tcl`` run alone by ``signoff run --only drc,lvs,pex``
from a scratch configuration on the same day took the times below, as each
run printed them.

.. list-table:: Sign-off time on one cell
   :header-rows: 1

   * - Cell
     - drc, s
     - lvs and pex, s
   * - mim_cap
     - 5
     - 1
   * - mim_cap_cf
     - 11
     - 2
   * - mim_cap_cc
     - 10
     - 2
   * - mim_cap_unit
     - 4
     - 1

signoff prints the same time for lvs and for pex.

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
