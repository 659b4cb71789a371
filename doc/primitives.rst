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
there and further parameter sets, among them the ones the bandgap uses.

Cells of the bandgap
--------------------

The bandgap's own cells are not typed in. ``blocks/bandgap/cells.tcl`` reads
the sizes that the gm/ID flow writes into ``blocks/bandgap/sizes.tcl`` and
the sizes of the start-up, the X preset, the power-good and the filter switch
in ``blocks/bandgap/support.tcl``, and derives a parameter set for every cell
that the bandgap places, except the PNP array, which is the default cell
pnp_array. ``lib/cells.tcl`` lists these sets after its other cells, so new
sizes redraw the cells at the next ``make layout``. From the sizes come
res_array_bandgap, res_array_rf, mim_cap_cf, mim_cap_cc, mirror_pair_pmos5,
mirror_pair_input, mirror_pair_load and mirror_pair_m7, and how each of them
is derived is described with its generator below. From the support sizes
come one mirror_pair cell for each size of transistor, the resistor cells
res_array_rt, res_array_rp, res_array_rxd and res_array_rh, and mim_cap_cd.

M7 has a cell of its own. It cannot join the load mirror of M10 and M11,
because mirror_pair draws one finger width for every device of a row, and
M7's fingers are 10.265 um wide against the load's 10.135 um. Drawn at the
load's width, M7 would come out 1.3 % narrow. mirror_pair_m7 therefore holds
M7 alone in two units of 8 fingers (pattern AA), as every core device has two
units. The level above can place mirror_pair_load and mirror_pair_m7 side by
side in one substrate ring.

A support transistor is drawn as a mirror_pair cell with one device and the
pattern A, so its single unit holds all its fingers, and an odd count such as
MNA1's five is drawn as it is. Transistors that agree in kind, length, stack,
unit, width, finger count and finger width share one cell, named after the
first of them in the support sizes. MPA1, MPB1, MPA2 and MPB2, for example,
are all placed as mirror_pair_mpa1, and MBN2 of the second inverter before
SF's gate uses mirror_pair_mr1 like MR1, MR2 and MR3, which discharge CD.
Sizes are compared as numbers, so 4 and 4.0 are one size. MD's 60 um gate is a
stack of three 20 um gates, since 20 um is the longest gate of the kit's
models. Every support size lies within the generator's ranges, and no range
was eased.

Each support resistor is one res_array cell with the width, the unit length
and the unit count of the support sizes, its units in series from unit 1 and
one dummy at each end. CD is given as one unit of 34.5 by 34.5 um, 2.401 pF
by the kit's formula, but mim_cap stops at 30 um a side. mim_cap_cd is
therefore derived as CF and CC are, in the fewest square units of at most
30 um, here one row of two units of 24.35 um, within 0.01 % of the value.
The schematic draws CD in the same two units, so that LVS of the bandgap
compares like with like.

.. list-table:: Cells of M7 and the support sizes
   :header-rows: 1

   * - Cell
     - Parameters
     - Devices
     - Area, um2
   * - mirror_pair_m7
     - w 10.265, l 12, fingers 8, pattern AA (nfet_01v8)
     - M7
     - 4180.1
   * - mirror_pair_sf
     - pfet_01v8_lvt, w 1, l 0.35
     - SF
     - 65.3
   * - mirror_pair_mr
     - pfet_01v8, w 4, l 12
     - MR
     - 508.2
   * - mirror_pair_mt
     - w 1, l 2
     - MT
     - 107.8
   * - mirror_pair_msu
     - w 1, l 1
     - MSU
     - 81.0
   * - mirror_pair_mxd
     - w 10.265, l 12, fingers 4
     - MXD
     - 1448.6
   * - mirror_pair_sx
     - w 1, l 0.5
     - SX
     - 67.5
   * - mirror_pair_mpt1
     - pfet_01v8, w 2, l 12
     - MPT1, MPT2, MHS
     - 423.9
   * - mirror_pair_mpa1
     - pfet_01v8_lvt, w 4, l 4
     - MPA1, MPB1, MPA2, MPB2
     - 218.9
   * - mirror_pair_mna1
     - w 2, l 8, fingers 5
     - MNA1, MNB2
     - 637.0
   * - mirror_pair_mnb1
     - w 2, l 8, fingers 6
     - MNB1, MNA2
     - 721.5
   * - mirror_pair_mhd
     - w 2, l 4
     - MHD, MHQ, MHT
     - 179.5
   * - mirror_pair_mha
     - w 4, l 4
     - MHA, MHB
     - 215.6
   * - mirror_pair_mhl1
     - pfet_01v8, w 2, l 4
     - MHL1, MHL2
     - 182.6
   * - mirror_pair_mhp
     - pfet_01v8, w 2, l 0.5
     - MHP
     - 77.0
   * - mirror_pair_mhn
     - w 0.42, l 2
     - MHN
     - 100.8
   * - mirror_pair_md
     - pfet_01v8, w 1, l 20, stack 3
     - MD
     - 970.3
   * - mirror_pair_mr1
     - w 0.42, l 0.5
     - MR1, MR2, MR3, MBN2
     - 63.2
   * - mirror_pair_mbp1
     - pfet_01v8, w 0.84, l 1
     - MBP1
     - 81.5
   * - mirror_pair_mbn1
     - w 0.42, l 1
     - MBN1
     - 75.7
   * - mirror_pair_mbp2
     - pfet_01v8, w 0.84, l 0.5
     - MBP2
     - 68.1
   * - res_array_rt
     - width 0.35, length 182, units 5
     - RT
     - 1435.4
   * - res_array_rp
     - width 0.35, length 184, units 7
     - RP
     - 1768.3
   * - res_array_rxd
     - width 0.35, length 9.8, units 1
     - RXD
     - 73.1
   * - res_array_rh
     - width 0.35, length 107, units 2
     - RH
     - 582.1
   * - mim_cap_cd
     - w 24.35, l 24.35, 1 row, 2 columns
     - CD
     - 1631.1

Every support mirror cell has one device, the pattern A and a common source,
and one finger unless the table gives more. A device without a kind in the
table is an nfet_01v8. mirror_pair_sf has the parameters of the fixed cell
mirror_pair_switch. The areas are from the run on the support cells named in
the section Sign-off.

Placement
~~~~~~~~~

``bandgap::cells::placement`` tells the layout where every device of
``blocks/bandgap/topology.tcl`` is drawn. It returns a dict from each device,
in the order of the topology, to its cell and to the cell's port for each of
the device's terminals, and for a mirror cell also to the device's letter in
the pattern. A shared cell is placed once for every device that names it.
For example:

.. code-block:: tcl

   M1  {cell mirror_pair_pmos5 letter A ports {d D1 g G s S1 b B}}
   RS1 {cell res_array_bandgap ports {p RS1A m RS1B b SUB}}
   Q8  {cell pnp_array ports {c C b B e E8}}
   MHQ {cell mirror_pair_mhd letter A ports {d D1 g G s S b B}}

The terminals are those of the topology: d, g, s and b of a transistor, p, m
and b of a resistor, top and bottom of a capacitor, and c, b and e of a PNP.
A resistor's p end is its A port, where its series chain starts. Q1, Q8 and
Q3 are the emitters E1, E8 and E3 of pnp_array. The procedure takes the
paths of the sizes, the support sizes and the topology, and each defaults to
the file in ``blocks/bandgap/``.

The placement is refused for a topology that names a device twice, a device
that has no cell, a sized device that the topology leaves out, and a device
whose type or terminals differ from those of its cell. It is also refused
for a PNP whose unit count in the sizes differs from the units that
pnp_array draws on its emitter, one for Q1 and Q3 and eight for Q8.

Refusals and tests
~~~~~~~~~~~~~~~~~~

The script refuses a sizes or support file that is missing or garbled or
lacks a part or key that it needs. It also refuses a core mirror device with
an odd number of fingers, because every core device has two units that take
half its fingers each, mirror devices of one cell that differ in kind,
finger width, length or finger count, any transistor whose W or l disagrees
with its fingers and stack, core resistors of differing widths or unit
values, and an RF that brings units of its own. A set that passes and still
lies outside a generator's range is refused by that generator's check at
build, like any other set, and no range was eased for these cells.

``tests/bandgap_cells_test.tcl`` compares the built netlists in
``build/cells/`` with both sizes files: each transistor's total W, gate
length and finger count in the cell that the placement gives it, each
resistor's value from its units' w and l by the kit's model within 0.2 %,
and each capacitor by the kit's formula within 0.5 %. A copy of the sizes or
the support sizes under ``build/tests/`` with one value changed must fail
the comparison, also for a device whose cell is shared, and every refusal
above has its case. The test also requires that the placement names every
device of the topology exactly once with ports that the built cell has, and
a placement with a device left out or named twice must fail that check.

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

Where a strip meets the ring, the contacts of the strip stop 0.17 um (the
licon.2 spacing) short of the ring's, which sit 0.12 um inside the ring.
Magic places the contact cuts of each contact area on its own, so the two
sets of cuts are only kept apart by the space between the areas. With less
than 0.17 um there, a ring whose contact area is too narrow for Magic's cut
grid, such as one of 0.41 um, put its cuts 0.14 um from the strip's.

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

Interdigitated mirror
---------------------

``mirror_pair.tcl`` draws two or more MOS devices of one kind in one row,
interdigitated around a common centroid, with dummy gates at both ends. It
draws every transistor group of the bandgap that must match: the OTA's
nfet_01v8 load mirror of M10 and M11, the pfet_01v8 array of M1, M2, M3, M8
and M9, the pfet_01v8_lvt input pair of M5 and M6 with its gate strap split,
and single devices such as the filter's bypass switch.

The pattern gives the units from left to right, one letter per unit, A for the
first device, B for the second and so on. A unit is ``fingers`` gates of width
``w`` and length ``l``, so a device is as wide as its letter count times
fingers times w, and ratios come from the pattern. ABBBBA with one finger, for
example, makes B twice as wide as A. With ``stack`` above one, each finger is
that many gates in series in one diffusion. That is how we draw gates longer
than the kit's models reach (20 um), so a stack of two 20 um gates stands for
a 40 um gate.

The generator accepts only patterns that read the same backwards. In one row
that puts the centroid of every device at the centre of the cell, and it gives
every unit a mirror twin with the same neighbours, so a linear gradient
cancels and the ends of the row treat all devices alike. A few other patterns
share a centroid too (ABBABAAB), but their units of one device see different
neighbours and none of our circuits needs them, so they are refused with the
rest. A single device is the pattern A.

The row runs horizontally with vertical gates. Between two gates lies a
contacted source or drain strip 0.5 um wide, and inside a stack an uncontacted
strip of the same width, so the poly pitch stays even. Two neighbouring units
share their end strip where both ends are the same net. Otherwise the
diffusion is cut with a 0.3 um gap, so with separate sources two units of
different devices never share a diffusion. With an odd number of fingers a
unit has a source at one end and a drain at the other. Units of the left half
are then turned to share an end with their left neighbour where they can, or
else to end on their source, and the right half mirrors the left. The dummies
at each end sit in a diffusion of their own, with gate, drain and source on B.
They appear in the netlist as devices whose four terminals are all B, which
signoff's lvs drops as shorted dummies.

Sources and drains leave on metal 1 downwards to one metal 2 track per net
below the row. Each gate has a poly contact head above the diffusion and rises
on metal 1 to its gate track above. The ports are labelled at the left end of
their tracks. A tap ring of B surrounds the cell, p-tap for nfet_01v8 and
n-tap for the PMOS, whose n-well covers the whole cell, so every cell carries
its own bulk tie and is LVS-clean alone. Two more tap rows of B run the length
of the cell, 0.43 um below the diffusion and 0.865 um above it, because the
kit's latch-up rules (LU.2, LU.3) want a tap within 15 um of every diffusion.
This is why ``w`` stops at 25 um. B is wired as the circuit needs it, for
example the PMOS array's well on VDD while its sources sit I RS lower.

The netlist has one kit device line per gate, with the finger's w and l and
no m=, and a stacked finger is a chain of devices through nets of its own.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Connection
   * - D1, D2, ...
     - metal 2
     - drain of each device
   * - S, or S1, S2, ...
     - metal 2
     - the common source, or each device's source when ``source`` is separate
   * - G, or G1, G2, ...
     - metal 2
     - the shared gate, or each device's gate when ``gate`` is split
   * - B
     - metal 1
     - bulk: the tap ring and tap rows, and every dummy terminal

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
   * - device
     - nfet_01v8
     - nfet_01v8, pfet_01v8, pfet_01v8_lvt
     - the kit device, without the sky130_fd_pr\_\_ prefix
   * - w
     - 2.0
     - 0.42 to 25 um, on the 0.005 um grid
     - width of one finger
   * - l
     - 8.0
     - 0.15 um (0.35 um for pfet_01v8_lvt) to 20 um, on the 0.005 um grid
     - length of one gate
   * - fingers
     - 2
     - 1 to 8
     - gates of one unit
   * - devices
     - 2
     - 1 to 6
     - number of devices, named A, B, ... in the pattern
   * - pattern
     - ABBA
     - 1 to 16 letters, a palindrome that names every device
     - units from left to right
   * - gate
     - shared
     - shared, split
     - one gate port G, or G1, G2, ... (the differential pair)
   * - source
     - separate
     - common, separate
     - one source port S, or S1, S2, ... for degeneration
   * - dummies
     - 1
     - 1 to 4
     - dummy gates at each end of the row
   * - stack
     - 1
     - 1 to 4
     - gates in series in each finger

A row holds at most 64 gates, counted as pattern length times fingers times
stack. The lengths bound the kit's model bins, whose shortest gate is 0.15 um
for nfet_01v8 and pfet_01v8 and 0.35 um for pfet_01v8_lvt, and whose narrowest
finger is 0.42 um. The plan's circuits use no nfet_01v8_lvt, and the
generator refuses it like any other device it does not know.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Parameters
     - Use
     - Area, um2
   * - mirror_pair
     - defaults, W L 64 um2 per device
     - the generator's own characterisation
     - 1088.8
   * - mirror_pair_pmos5
     - pfet_01v8, w 10.635, l 12, fingers 6, devices 5, pattern EACBDDBCAE
     - PMOS array, A to E being M1, M2, M3, M8 and M9, 12 fingers and
       W L 1531 um2 each
     - 20979.9
   * - mirror_pair_input
     - pfet_01v8_lvt, w 9.02, l 16, fingers 5, pattern ABBA, gate split,
       source common
     - OTA input pair M5 and M6, 10 fingers and W L 1443 um2 each
     - 7013.1
   * - mirror_pair_load
     - w 10.13, l 12, fingers 4 (nfet_01v8, pattern ABBA, gate shared and
       source separate by default)
     - OTA load mirror M10 and M11, 8 fingers and W L 972 um2 each
     - 4640.3
   * - mirror_pair_switch
     - pfet_01v8_lvt, w 1, l 0.35, fingers 1, devices 1, pattern A, source
       common
     - filter bypass switch SF
     - 65.3
   * - mirror_pair_stack2
     - w 2, l 20, fingers 1, stack 2, source common
     - an nfet_01v8 pair with 40 um gates
     - 2293.5

The cells mirror_pair_pmos5, mirror_pair_input, mirror_pair_load and
mirror_pair_m7 follow the sizes. Every device of the sizes has an even finger
count, and each pattern gives a device two units, so a unit holds half the
device's fingers, with ``w`` the finger width and ``l`` the gate length of the
sizes. The parameters above are those of the sizes at the time of writing, and
the areas are from the sign-off run on them named in the section Sign-off.
mirror_pair_m7 is listed with the support cells in the section Cells of the
bandgap.

The PMOS array puts the diode M8 in the middle, then M2, M3, M1 and M9
outwards, in the order of how far each device's error moves VREF. At the
sizes it is one row of 60 gates, about 786 um long and 27 um high, and takes
almost four times the plan's 5500 um2. Its gates take 7900 um2 with the two
dummies, and the rest goes to the source and drain strips between them and
to the ten tracks of the separate sources and drains below the row.

Characterisation
~~~~~~~~~~~~~~~~

Two benches hold the output drains at the diode's voltage with an ideal
voltage-controlled source. ``lib/bench/mirror.sp`` pushes 2 uA into D1 of the
default pair, with G on D1 and both sources and B at ground.
``lib/bench/mirror_array.sp`` draws 2 uA from the diode M8 of the PMOS array,
with every source and the well on VDD, and compares M1, M2, M3 and M9 with it.
Each bench prints the ratio of output to input current, its error in percent,
and the diode's gm/ID from a 1 % step of its current.

The matching limits follow Pelgrom at the bench's gm/ID. Note that the plan's
A_VT values (5.0 mV um for nfet_01v8, 8.7 mV um for pfet_01v8) are the
coefficients of the difference of two devices. The kit's own single-device
coefficients are 3.36 and 5.86 mV um, and sqrt(2) times those is 4.75 and
8.28 mV um, near the plan's figures before the kit's small geometry factors. The sigma of a current ratio
is therefore (gm/ID) A_VT / sqrt(W L) with the plan's A_VT, or sqrt(2) times
that expression with a single-device A_VT, not sqrt(2) times it with the
plan's. For the default pair this gives 0.85 %, and its limit is 1.4 times
that, three times the 13 % scatter of a sigma taken from 30 samples. For the
array at the sizes, 1531 um2 per device at the bench's gm/ID of 16.0, it gives
0.36 %. We keep the array's limit of 0.0044, which is now only 1.24 times its
estimate. A 30-sample sigma that scatters about an exact estimate would then
exceed it in about 3 % of runs, for each of the four rows. The ratio errors
must stay within 0.1 %, because the devices are drawn alike and nothing
systematic should remain.

.. list-table:: Rows, at tt and 27 C
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - mirror_ratio
     - mirror.ratio_error_pct
     - -0.1 to 0.1 %
     - -4.2e-10 %
   * - mirror_matching
     - sigma/mean of mirror.ratio, 30 samples
     - at most 0.012
     - 0.00918
   * - mirror_array_ratio
     - mirror_array.ratio_error_pct, each of M1, M2, M3, M9
     - -0.1 to 0.1 %
     - 5.9e-10 to 1.3e-9 %
   * - mirror_array_matching_m1
     - sigma/mean of mirror_array.ratio_m1, 30 samples
     - at most 0.0044
     - 0.00380
   * - mirror_array_matching_m2
     - as above for M2
     - at most 0.0044
     - 0.00311
   * - mirror_array_matching_m3
     - as above for M3
     - at most 0.0044
     - 0.00306
   * - mirror_array_matching_m9
     - as above for M9
     - at most 0.0044
     - 0.00346

The pair's figures are from the landing run named in the section Sign-off,
which gave it a gm/ID of 13.65. The array's are from the spec run on the
cells that follow the sizes, also named there, which read the pair's rows
alike and gave the array a gm/ID of 15.97. The ratio
errors are zero to the simulator's precision, because the extraction carries
no stress or well-proximity parameters and wire resistance is not extracted.
They show that both sides sum to the same devices, and no more. Over 100
samples outside CI (``signoff sim CONFIG mirror_array --samples 100`` on a
scratch configuration of the same cell, 2026-12-25) the array's four sigmas
were 0.271 to 0.331 %, below the estimate of 0.36 %, on the cell of the sizes
as they stand. The array of the earlier
estimates, 25 by 20 um units, gave 0.307 to 0.337 % in the same way against
its 0.31 %.

``tests/mirror_bench_test.tcl`` compares the benches with hand calculations.
Square-law devices 2 % wider and 2 % narrower read +2.000 % and -2.000 %
although they have channel-length modulation, and their gm/ID reads
2 / (VGS - VT), 14.14 at 2 uA. A square-law array whose M1, M2, M3 and M9 are
2 % wide, 2 % narrow, equal and 5 % wide reads those four ratios in that
order. The kit model on the built netlist reads 0, and with m=1.02 on D2's
fingers it reads 2.000 %. Over 30 fixed seeds on the built schematic netlist
the pair's sigma/mean was 0.978 % against 0.853 % from Pelgrom, within the
test's 25 %. A missing or garbled cell gives no figure. Parameter and netlist
checks are in ``tests/mirror_params_test.tcl`` and
``tests/mirror_netlist_test.tcl``.

``tests/sweeps/mirror_pair.tcl`` draws every range at its edges: 20 sets
(each range's ends, the largest row of 64 gates of 25 um by 20 um, the
smallest single lvt device, six devices with split gates and separate
sources, four-gate stacks at the shortest and longest gates) and 8 sets drawn
at random with a fixed seed. The section Sign-off gives the run in which all
28 were clean. Note that only two of the random sets hold more than one
device. The corner sweeps and the 200-sample Monte Carlo have not been run,
nor pex with wire resistance.

Resistor array
--------------

``res_array.tcl`` draws the res_xhigh_po resistors as one row of equal unit
segments, joined on metal into resistors by a connection list. The bandgap
takes R1, R2 and the source degeneration resistors RS from one such array,
and the output filter's RF from another.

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
   * - lengths
     - absent
     - a Tcl dict of unit number to l: each unit from 1 to ``units``, named
       once and in a series resistor; each l on the 0.005 um grid, from
       1.0 um to below ``length``
     - ``l`` of each short unit, the drawn body plus 0.16 um, as
       ``lengths {4 7.2}``

Magic keeps the parameters as a property of the cell, which it sets with one
command of at most 2048 characters. The check therefore refuses parameters
that take more than 2000 characters on one line, which a list of about 130
single-unit resistors reaches. The shortest ``length`` is 1.0 um because the
body of a 0.5 um unit is 0.34 um long, below the 0.35 um minimum width that
Magic's rules set for the resistor layer. A first sweep of the ranges found
that failure at 0.5 um, and the cell res_array_short now stands at the
shortest length. ``tests/sweeps/res_array.tcl`` draws 11 sets at the ends of
the ranges (among them 80 resistors on 200 units, and a chain that crosses
the row 100 times) and 8 sets at random with a fixed seed. It now also
draws 12 sets with short units and 8 more at random with a seed of their
own. The 12 put the shortest unit of 1.0 um in the narrowest and the widest
segments, units one grid step below ``length`` (199.995 um among them), four
short units in one chain, short units side by side, short units at both
ends of the row next to the dummies, and a matched pair of 4 and 39 units
with a part unit in the middle. The section Sign-off gives the runs in which
all 19 and then all 39 were clean.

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
     - width 5.73, length 12.66, units 83, dummies 2, lengths {42 7.23}
     - R1 4 units and R2 39 units in series, R2's unit 42 in the middle of
       the row short, RS1, RS2, RS3, RS7, RS8 and RS9 4 units each, RS10 and
       RS11 8 units each, every resistor centred on the middle of the row
     - 14542.9
   * - res_array_rf
     - width 0.35, length 197.87, units 81
     - RF 81 units in series
     - 14502.3
   * - res_array_short
     - width 0.35, length 1.0, units 1
     - R one unit, the shortest unit of the range
     - 35.7
   * - res_array_part
     - width 5.73, length 12.665, units 7, dummies 2, lengths {4 7.2}
     - R2 in series on units 1, 2, 4, 6 and 7, with unit 4 of 7.2 um; R1 in
       series on 3 and 5; both centred on unit 4 and matched
     - 1499.4

The two bandgap cells follow the sizes, and the parameters above are those
of the sizes at the time of writing. Every core resistor of the sizes has a
unit count, all share one width, and each value is its unit count times one
unit value, R1's value over R1's units, except that a resistor with a short
unit has that unit's value at its own length on top of its whole units. The
unit's ``length`` is the one that gives that value (4494.9 Ohm at 5.73 um),
and every core resistor is a series chain of its units. The row is built
from the middle outwards. R1 and R2 fill the middle, with R1's units spread
evenly through R2's, here on units 25, 36, 48 and 59 among R2's 21 to 63.
A short unit takes the unit of its resistor nearest the middle of the row,
here R2's unit 42 at 7.23 um, so that the weighted centroid stays there. Each RS then takes half its units on
each side, RS1 innermost and the rest in the order of their names, and two
dummies close each end. The row reads the same backwards, so R1, R2 and every
RS share one centroid and all are listed in ``matched``. A unit count that
cannot sit on both halves is refused, namely an odd count for an RS, or odd
counts for both R1 and R2, since only one resistor can take the middle unit.

RF has no units in the sizes. Its cell takes the fewest 0.35 um units that
reach its value at the longest unit of 200 um, and then the length that gives
each unit an equal share, so 217.3 MOhm becomes 148 units of 199.085 um,
in a cell of 26 069 um2. The value must come within 0.1 % of RF, which
only a unit of a few um could miss on the grid.

``res_array::unit_length WIDTH OHMS`` gives the ``length`` of one unit of a
value at tt, on the 0.005 um grid. It reads the sheet, the length and width
offsets, the narrowing below 0.69 um and the head term of res_xhigh_po from
the kit's tt section in ``$PDK_ROOT``, and refuses a model file it cannot
read or whose terms do not have the form it expects, so a changed model
stops the build rather than giving wrong lengths. The voltage terms of the
body are left out, because they are one with no voltage across the unit.
``res_array::unit_ohms WIDTH LENGTH`` gives the value back from the same
terms.

Short units
~~~~~~~~~~~

A ratio finer than whole units needs a segment shorter than the rest, as the
bandgap's R2 needs 38 units and a part of about 0.57 unit. The optional
parameter ``lengths`` gives such units their own ``l``, and every unit that
it does not name has ``length``. A short unit keeps its bottom head where
every unit has it. Its body is shorter and its top head sits directly on
that body, so the row keeps its bottom edge. The unit's top stub on metal 1
runs up past its neighbours' bodies to the top channel, which stays above
the heads of the full units, so a short unit saves no area. The netlist
gives each segment its own ``l``, written as ``l=7.200``.

A short unit must belong to a series resistor. We refuse one in a parallel
resistor, whose units would then share the current unequally, and one on a
unit that no resistor names, which is drawn as a dummy of full length. In
the centroid check of ``matched`` each unit counts with its ``l``: a
resistor's centre is the sum of its unit numbers times their ``l``, over the
sum of the ``l``. Without short units this is the mean of the unit numbers
as before. A short unit in the middle of its resistor's units leaves the
centre in place. In the bandgap's row, where R2 would hold 39 segments with
the part unit, that unit can take the middle of the row.

The check refuses, before anything is drawn, a ``lengths`` that is not a
dict (an odd count or a broken brace), a unit that is not a whole number or
lies outside 1 to ``units``, a unit named twice (also as ``5`` and ``05``),
an ``l`` that is not a number, lies below 1.0 um or not below ``length``, or
is off the grid. An empty ``lengths`` is dropped by the check, so it gives the
cell and the netlist of the same parameters without it. With the key absent,
the generator wrote the same files byte for byte as before the change for
every cell of ``lib/cells.tcl``, the 19 sets of the earlier sweep and 60
sets drawn at random (Magic's time stamp aside), and the same netlists for
400 random sets. ``tests/res_netlist_test.tcl`` keeps two such netlists in
``tests/cases/res_array_netlists.spice``, written by the generator before
the change, and compares them byte for byte.

Plan, outline and area
~~~~~~~~~~~~~~~~~~~~~~

``res_array::plan PARAMS`` computes the cell's geometry in plain Tcl: each
segment with its heads, the pitch and length of the row, the tracks and
their depths, the channel edges and the ring's boxes. ``res_array::draw``
paints from that plan, so the drawing and the plan cannot drift apart. Two
procedures read it, and both check the parameters first:

.. list-table:: Geometry without Magic
   :header-rows: 1

   * - Procedure
     - Returns
   * - ``res_array::outline PARAMS``
     - the outer box ``x0 y0 x1 y1`` of the drawn cell in um, which is the
       ring's outer edge
   * - ``res_array::area PARAMS``
     - the cell's area in um2 as the GDS holds it: the outline grown by
       0.125 um on each side, the p+ implant that Magic's GDS output draws
       around the tap ring

Neither needs Magic, so the gm/ID sizing can cost array options in tclsh,
where ``tests/res_netlist_test.tcl`` runs them. ``tests/res_params_test.tcl``
compares the outline with the bounding box of the cell that Magic draws for
six sets, among them short units at both ends of the row.
``res_array::area`` matched the area that signoff reported for each of the
five resistor cells of ``lib/cells.tcl`` and the 39 cells of the sweep, to
the four decimals of its report, in the runs named in the section Sign-off.

Characterisation
~~~~~~~~~~~~~~~~

The row figures of this section and the areas of res_array and
res_array_short are from the landing run named in the section Sign-off, and
the areas of the bandgap's two arrays from the run on the sizes named there.
The hand comparisons are printed by ``tests/res_bench_test.tcl``, whose decks
and ngspice output stay in ``build/tests/res_bench/``.

All four resistor cells are clean in the kit's KLayout deck and Magic's full
rules, match their netlists in signoff's lvs and are extracted by its pex.
The fifth, res_array_part, is too, in the run on the part unit named in the
section Sign-off.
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
   * - res_array_bandgap, R1 and RS1 to RS9
     - 17.979 kOhm
     - 17.978 kOhm
   * - res_array_bandgap, RS10 and RS11
     - 35.958 kOhm
     - 35.956 kOhm
   * - res_array_bandgap, R2
     - 173.38 kOhm
     - 173.36 kOhm
   * - res_array_rf, RF
     - 217.30 MOhm
     - 217.17 MOhm
   * - res_array_part, R1
     - 8.9930 kOhm
     - 8.9928 kOhm
   * - res_array_part, R2
     - 20.556 kOhm
     - 20.556 kOhm

The default cell's values come from the bench, the others from the test's own
deck, which drives each resistor's A end with its B end and SUB at ground.
All run on the netlists that the generator writes, with the kit's tt models.
Signoff's run of the bench on the extracted default cell reads the same R1
and R2 to five digits. The rows of res_array_bandgap and res_array_rf are
from ``tclsh tests/res_bench_test.tcl`` on 2026-12-25, the latter after CF
was bounded by the settling tail. The sizes ask for 17.98, 35.96 and
173.39 kOhm and 217.3 MOhm, and the test holds each simulated value to its
hand value, summed over its units at their own lengths, and to the sizes
within 0.3 %. R2's short unit of 7.23 um is 2.581 kOhm by hand, 0.574 of a
whole unit.

res_array_part stands for the bandgap's short unit: its short unit of 7.2 um
is 2.5702 kOhm by hand, 0.572 of a whole unit of 4.4965 kOhm. Its rows are
from ``tclsh tests/res_bench_test.tcl`` on 2026-12-25, which holds both to
the hand values within 0.3 %.

The same test runs one unit of each of seven values from 4.5 kOhm to
1.45 MOhm, across all five widths, at the length ``res_array::unit_length``
gives, and each reads within 0.04 % of its value in ngspice against the
test's bound of 0.2 %.

The kit's mismatch term is larger than the plan assumed. In the bandgap's
array R2/R1 spreads by 0.28 % by the same hand calculation, 0.54 % per unit
times sqrt(1/4 + 1/39), where the mismatch budget carries 0.1 %. The gm/ID
sizing counts this term as 1.49 mV of VREF's sigma against 0.6 mV. Each RS
of 4 units spreads by 0.27 % and each of 8 units by 0.19 %. Wider or longer
units buy matching only with area, as 1 / sqrt(w l).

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
     - w 28.72, l 28.72, 3 rows, 4 columns
     - 12
     - 20.000
     - not run
     - 11455
   * - mim_cap_cc
     - w 29.635, l 29.635, 5 rows, 5 columns
     - 25
     - 44.357
     - 46.360
     - 24637.9
   * - mim_cap_unit
     - w 2, l 2, one unit, no shield
     - 1
     - 0.009245
     -
     - 19.8

The model value is the kit's tt formula, 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
for each unit. The 0.15 um edge term adds 1.5 % to a 20 um unit and 16 % to a
2 um one. The bench column is the capacitance bench below on the extracted
cell. For CC it comes from ``signoff sim`` on 2026-12-25 with a scratch
copy of the bench that names the cell, outside CI, run on the cell that
follows the sizes. That bench was not run on the 20 pF cell of CF. The areas
of mim_cap and mim_cap_unit are from the landing run named in the section
Sign-off, that of CC from the run on the sizes named there, and that of CF
from the primitives' sign-off run of 2026-12-25 after CF was bounded by the
settling tail.

mim_cap_cf and mim_cap_cc follow the sizes, which give CF as 20 pF and CC as
44.36 pF at the time of writing. Each takes the fewest square units of at most
30 um that reach its value by the formula above, rounded up to fill an array
whose columns equal its rows or exceed them by one, so that the array stays
near square. The side is then the one on the grid that gives the value, which
must come within 0.5 %. CF needs 12 units of 30 um and is drawn as 3 by 4
units of 28.72 um, and CC needs 25 and is drawn as 5 by 5 units of
29.635 um.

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

The figure is from the landing run named in the section Sign-off. The wiring
is the sum of the TOP capacitors in that run's
``build/signoff/primitives/netlists/mim_cap.spice``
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

``tests/sweeps/mim_cap.tcl`` draws the 32 combinations of the ends of every
range (w and l at 2 and 30 um, rows and columns at 1 and 16, with and without
the shield) and eight sets drawn inside the ranges with a fixed seed. The
section Sign-off gives the run in which all 40 were clean.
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
     - 10
     - 2
   * - mim_cap_cc
     - 8
     - 2
   * - mim_cap_unit
     - 4
     - 1

signoff prints the same time for lvs and for pex. The rows of CF and CC are
from runs on 2026-12-25 of the cells that follow the sizes, made in the same
way on a machine shared with other runs.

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
ngspice run fails, when a figure is missing, when ``SIGNOFF_TEMP`` is unset
or not a number, and when the run's temperature differs from it by more than
0.1 C. It also fails when ngspice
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

The row ``res_noise`` runs the bench across R2 of the extracted default
res_array, 20 units of 1.41 by 10 um in series, and asks for a ratio between
0.98 and 1.02 at tt and 27 C. The landing run named in the section Sign-off
read 1.0, with R2 at 296.3 kOhm and 70.09 nV/rtHz.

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

Sign-off
--------

All figures below, and the row figures and areas in the sections above, are
from ``.ci/run`` on a clean clone of the commit that landed the mirror, the
resistor array and the MIM capacitor, on 2026-12-25, with an empty HOME,
except those of the bandgap's cells, which come from the run on the sizes
further below.
Its ``make test`` ran ``signoff run signoff/primitives.toml`` with signoff
1.6c, and the figures are read from that run's
``build/signoff/primitives/spec/values.csv`` and ``report.json``.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - all 23 cells clean in the kit's KLayout deck and Magic's full rules
   * - lvs
     - the 17 cells with devices match; the six rings are open on the tool
       rows in ``signoff/pending``, and ``make rings`` passes on all six
   * - pex
     - all 23 cells extracted, with "c" parasitics
   * - spec
     - every row met: pnp_dvbe at every corner and temperature, the twelve
       characterisation rows at tt and 27 C

The characterisation rows of the mirror, the resistor array and the MIM
capacitor run at tt and 27 C only, to keep CI within its time. Their corner
sweeps and the 200-sample Monte Carlo run outside CI and have not been made.

Run on the sizes
~~~~~~~~~~~~~~~~

When the bandgap's cells came to follow ``blocks/bandgap/sizes.tcl``, we ran
``make test`` in the work tree on 2026-12-25 at the commit that merged them,
with signoff 1.6c. The list had 28 cells by then, with mirror_pair_load new.

.. list-table:: Checks on the sizes
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - all 28 cells clean, the seven of the bandgap among them
   * - lvs
     - the 22 cells with devices match; the six rings are open as above, and
       ``make rings`` passes on all six
   * - pex
     - all 28 cells extracted, with "c" parasitics
   * - spec
     - every row met; the rows of the cells that did not change read as in
       the landing run

The areas and the extracted wiring of the bandgap's cells in this document
are from that run's ``report.json``, and its spec figures from its
``spec/values.csv``, except for the three cells that the run on the repaired
R2/R1 below names.

Run on the part unit
~~~~~~~~~~~~~~~~~~~~

When short units and res_array_part came in, we ran ``make`` in the work
tree on 2026-12-25, on two cores, with the generator and the cell list of
the commit that added res_array_part and with signoff 1.6c. The list had 29
cells. After it, ``make gmid`` and ``tclsh tests/run.tcl`` on the same tree
with the bench test of res_array_part gave 1700 cases passed and 6 failed,
the six being the known misses of ``tests/known_misses``.

.. list-table:: Checks with res_array_part
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - all 29 cells clean, res_array_part among them
   * - lvs
     - the 23 cells with devices match, res_array_part with 11 devices and
       5 ports; the six rings are open as above, and ``make rings`` passes
       on all six
   * - pex
     - all 29 cells extracted, with "c" parasitics; res_array_part has
       29.5 fF of wiring
   * - spec
     - every row met (13 of 13), each figure as this document gives it

The area of res_array_part is from that run's ``report.json``. A run of
``signoff run signoff/primitives.toml --only drc,lvs,pex`` just before it
gave the same items and areas. signoff's lvs does not compare resistor
bodies, so we compared the extracted netlist of res_array_part by hand: its
short unit has l = 7.2 and every other segment l = 12.665, as in the
netlist from the parameters.

Run on the repaired R2/R1
~~~~~~~~~~~~~~~~~~~~~~~~~

When the gm/ID flow came to draw R2 with a short unit, its filter and R1
moved as well, and res_array_bandgap, res_array_rf and mim_cap_cf were drawn
anew. We ran ``make`` in the work tree on 2026-12-25 with signoff 1.6c, on
the sizes that ``make sizes`` wrote in that change. All 29 cells were clean
in drc and extracted in pex, the 23 cells with devices matched in lvs with
the six rings open as above, and every spec row was met (13 of 13). The
areas and the extracted wiring of those three cells in this document are
from that run's ``report.json``. CF's bench figure of 37.63 pF is from
``signoff sim`` on a scratch copy of the bench that names mim_cap_cf, run
after it at tt.

Run on the support cells
~~~~~~~~~~~~~~~~~~~~~~~~

When mirror_pair_m7 and the cells of the support sizes came in, we ran
``make layout`` and ``signoff run signoff/primitives.toml`` in the work tree
on 2026-12-25 from 22:44 to 22:46 UTC, on four cores, with signoff 1.6c. The
list had 55 cells, 26 of them new.

.. list-table:: Checks with the support cells
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - all 55 cells clean, the 26 new ones among them
   * - lvs
     - the 49 cells with devices match; the six rings are open as above, and
       ``make rings`` passes on all six
   * - pex
     - all 55 cells extracted, with "c" parasitics
   * - spec
     - every row met (13 of 13)

The areas of the new cells are from that run's ``report.json``. Because lvs
does not compare resistor bodies, we read the extracted netlists of the four
support resistors, and every segment there has the ``l`` of the support
sizes, dummies included.

Range sweeps
~~~~~~~~~~~~

The cells of ``lib/cells.tcl`` cover a few parameter sets of each generator.
Every set inside a documented range must also draw a clean cell, so the PNP
array, the mirror, the resistor array and the MIM capacitor each have a sweep
in ``tests/sweeps/`` that draws the ends of its ranges and a few sets at
random with a fixed seed. A sweep runs inside
Magic and writes its cells and a signoff configuration into
``build/sweep_GENERATOR/``. It is a score outside CI, not a gate, and a
failing set is mended and then added to ``lib/cells.tcl``. On 2026-12-25 each
sweep was built and judged by
``signoff run build/sweep_GENERATOR/sweep.toml --only drc,lvs,pex``:

.. list-table:: Range sweeps
   :header-rows: 1

   * - Generator
     - Sets
     - drc
     - lvs and pex
     - drc time, s
   * - mirror_pair
     - 28
     - 28 clean
     - 28 match, 28 extracted
     - 55
   * - res_array
     - 39
     - 39 clean
     - 39 match, 39 extracted
     - 58
   * - mim_cap
     - 40
     - 40 clean
     - 40 match, 40 extracted
     - 376
   * - pnp_array
     - 57
     - 57 clean
     - 57 match, 57 extracted
     - 153

The first three sweeps ran on four cores of a machine shared with other runs,
so the times are a guide only. The resistor array's row is from a later run
on the same day on two cores, after short units came in. Its first run had
19 sets, all clean, with drc in 36 s, and those 19 were drawn byte for byte
as before in the later run. Because lvs does not compare resistor bodies,
we compared the sorted ``l`` of each extracted netlist of the later run with
those of its schematic netlist, and they were equal in all 39 cells. The
PNP array's sweep ran later on the same day on two cores, after the repair
of its collector contacts. It holds every
ring and q3 setting at tap_width 0.41, 0.415, 0.42, 0.5, 1.0, 3.26 and 5.0 um
and eight sets drawn with seed 8. Before the repair, a draw of 20 random sets
(seed 12251013) and a short sweep of tap_width found licon.2 errors at
tap_width 0.41 and 0.415 with ring 1, 3.26 with ring 2 and 0.41 with ring 3
and Q3. Those four sets are now cells of ``lib/cells.tcl`` and are signed off
in CI.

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
   * - pnp_array_tap041
     - q3 false, tap_width 0.41
     - 1192.9
   * - pnp_array_tap0415
     - q3 false, tap_width 0.415
     - 1193.6
   * - pnp_array_r2_tap326
     - ring 2, q3 false, tap_width 3.26
     - 2850.0
   * - pnp_array_r3_tap041
     - ring 3, tap_width 0.41
     - 3699.9
   * - sub_ring_pnp
     - inner 36 x 36 um, width 1.0
     - 1463.1
   * - nwell_ring_pair
     - inner 40 x 30 um, width 1.0
     - 1397.8

The areas of the mirror, resistor and capacitor cells are in their own
sections. The extracted wiring of the cells the bandgap uses is below, that
of pnp_array from the landing run, those of res_array_bandgap, res_array_rf
and mim_cap_cf from the run on the repaired R2/R1 and the others from the
run on the sizes.

.. list-table:: Extracted wiring
   :header-rows: 1

   * - Cell
     - Wiring, fF
   * - pnp_array
     - 59.6
   * - mirror_pair_pmos5
     - 3753.4
   * - mirror_pair_input
     - 1187.7
   * - mirror_pair_load
     - 207.2
   * - res_array_bandgap
     - 711.4
   * - res_array_rf
     - 75.3
   * - mim_cap_cf
     - 3710.4
   * - mim_cap_cc
     - 4550.5
