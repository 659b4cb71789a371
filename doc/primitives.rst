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

Resistor thermal noise
----------------------

The kit's res_xhigh_po body is an expression resistor whose value depends on
the voltage across it, and ngspice gives such a resistor no thermal noise.
Only the two plain head resistors of the model are noisy. On one 0p35 instance
13.5 um long, 99.36 kOhm, .noise gives 1.93 nV/rtHz where sqrt(4kTR) is
40.58 nV/rtHz, about 21 times too low. Without a correction every noise figure
that holds a resistor would miss its thermal noise, and the bandgap's RF with
CF would lose its kT/C term.

We restore it by running .noise on a copy of the netlist in which every
res_xhigh_po instance is a plain resistor of the same value.
``lib/bench/plain_resistors.tcl`` writes that copy. It reads a flat netlist as
Magic's extraction writes it (``X0 R1B R1A SUB
sky130_fd_pr__res_xhigh_po_0p35 l=20``) and our own schematic netlists, which
may use the generic ``sky130_fd_pr__res_xhigh_po`` with ``w`` and ``l``,
continuation lines and ``m``. Each distinct model and parameter set is then
simulated alone in one ngspice run, with the same header as the bench, so the
corner and the temperature are the bench's own. A DC current of 1 nA through
one instance gives R, and an AC run at 1 MHz with the other end and the
substrate grounded gives the capacitance at each end. In the copy each
instance becomes one resistor and two capacitors to its substrate node, so a
long resistor keeps its parasitic pole, and the original line is kept as a
comment. The first line of the copy names the script and says how many
instances were replaced, and the lines below it list each kind's values. The
script can be sourced (``plain_resistors::convert HEADER NETLIST OUTPUT``) or
run as ``tclsh lib/bench/plain_resistors.tcl HEADER NETLIST OUTPUT``.

The copy leaves out the following:

- the body's voltage coefficient at the real bias, because R is found with
  almost no voltage across it (with 0.1 V across the 99 kOhm of the tests
  below it moves by 0.005 %)
- the substrate bias term, because the substrate and one end sit at 0 V
- mismatch, because each kind is one lone instance, so with mismatch switched
  on the copy would hold one draw per kind, not one per instance
- flicker noise, which neither the kit's model nor a plain resistor has
- temperature, because the plain resistors have no coefficient, so a copy
  holds only at the temperature it was made for

The script refuses a netlist that it cannot copy faithfully, and then writes
no copy and removes an old one. It refuses a netlist that cannot be read, one
with no res_xhigh_po instance, an instance line that it cannot parse (a wrong
count of nodes, a parameter that is not a number or not one of ``l``, ``w``,
``m`` and ``mult``), a ``.include`` or ``.lib`` line, whose resistors it would
not see, and an ngspice run that reports an error or misses a value. It also
refuses ``m`` other than 1 on the fixed-width models such as
``sky130_fd_pr__res_xhigh_po_0p35``. In ngspice 45 such an ``m`` was ignored
unless some instance of the generic model in the same deck also carried ``m``,
so the value of that instance depends on the rest of the deck. The test
records this for a 10 um resistor. Repeat the instance, or use the generic
model with ``w``.

Noise bench
~~~~~~~~~~~

``lib/bench/res_noise.tcl`` is a signoff command bench. It makes the copy of
``$SIGNOFF_NETLIST`` in ``$SIGNOFF_DIR``, drives a current of 1 uA with an AC
source into the first port of one resistor, grounds its second port, SUB and
every other port, and reads R from the operating point and the output noise
density at 10 Hz on the same copy. The resistor is the first pair of ports
other than SUB, or the pair named after the cell:

.. code-block:: sh

   tclsh lib/bench/res_noise.tcl res_array
   tclsh lib/bench/res_noise.tcl res_array R2A R2B

The bench fails with a message and prints no figure when the copy or an
ngspice run fails, when a figure is missing, and when the run's temperature
differs from ``SIGNOFF_TEMP`` by more than 0.1 C. It also fails when ngspice
finds no clean operating point, for example with a dummy resistor whose ends
float. ngspice then reports a singular matrix and goes on with a shunt of its
own, so the figures read slightly off. A dummy in res_array must therefore
have its ends tied, for example to SUB.

.. list-table:: Figures of res_noise
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio
     - noise density over sqrt(4kTR), with T the run's own temperature
   * - density_nv
     - noise density across the resistor, nV/rtHz
   * - r_kohm
     - DC value of the resistor on the copy, kOhm
   * - temp_c
     - temperature of the run, C

The row ``res_noise`` asks for a ratio between 0.98 and 1.02 at tt and 27 C on
the extracted res_array. It waits in ``signoff/res_noise.toml.part`` until the
res_array generator is in the library.

Tests
~~~~~

``tests/res_noise_test.tcl`` runs the bench on made-up netlists in
``tests/cases/``, which have the form of Magic's extraction and of our
schematic netlists, and compares it with hand calculations. The expected R of
each case is the kit's value by a second method, 10 mV across a lone instance
and the current read back, combined by hand in series or in parallel. For the
kit body alone it is the kit's sheet by hand. The figures below are from ``tclsh
tests/res_noise_test.tcl`` on 2026-12-25 with ngspice 45, read from
``build/tests/res_noise/figures.txt``. All 0p35 lengths are in um.

.. list-table:: Resistor noise against hand calculations, tt
   :header-rows: 1

   * - Case
     - R, kOhm
     - Expected R, kOhm
     - Density, nV/rtHz
     - sqrt(4kTR) by hand, nV/rtHz
   * - kit body alone, l 13.5, 27 C
     - 99.357
     - 99.362
     - 1.93
     - 40.58
   * - copy, l 13.5, 27 C
     - 99.3622
     - 99.3622
     - 40.5837
     - 40.5837
   * - copy, l 13.5, 125 C
     - 99.3237
     - 99.3237
     - 46.7327
     - 46.7327
   * - l 10 and 30 in series, both orders
     - 294.6115
     - 294.6115
     - 69.8820
     - 69.8821
   * - l 20 and 40 in parallel, both orders
     - 98.2275
     - 98.2275
     - 40.3513
     - 40.3513

The substituted value of the 13.5 um resistor is 99362.18 Ohm. By hand, the
kit's sheet of 2000 Ohm per square over an effective width of 0.27115 um and a
length of 13.4408 um, with two heads of 188.2 / (0.27115 + 1.41) Ohm, gives
99362.2 Ohm. Note that the value falls by only 0.04 % from 27 to 125 C, because
ngspice applies no temperature coefficient to the expression body and only
the heads change.

The test also checks that the first pair is taken when none is named, with
the longer resistor first and last, that the generic model with ``m = 2``
gives half the value, and that each refusal above fails with its message. A
missing figure is planted by ``tests/faults/res_noise_no_density.patch`` on a
copy of the bench, which must then fail.
