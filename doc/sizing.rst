gm/ID sizing of the bandgap
===========================

Every transistor of the bandgap core and its OTA is sized by the gm/ID flow
in ``gmid/`` from tables of the kit's own devices. ``make gmid`` builds the
tables into ``build/gmid/``, and ``make sizes`` reads them with the role
table ``blocks/bandgap/roles.tcl`` and writes ``blocks/bandgap/sizes.tcl``,
which the schematic and the layout will read, and the tables of this note
in ``sizing_tables.rst``. Both files say on their first line that the flow
wrote them. The test ``flow/sizes_current`` reruns the flow on the tables
that CI has just built and fails when either file differs from what it
writes, so every figure below is the figure of the latest ``make gmid`` and
``make sizes``. The figures quoted in the text are from that pair of runs
on 2026-12-25, on the commit that last changed this note.

Tables
------

One DC bench is written for each bias a device kind sees in the circuit.
Each sweeps VGS from 0 to 1.8 V in 5 mV steps at bench lengths of 0.5, 1,
2, 3, 4, 6, 8, 12, 16 and 20 um and at the stacks of two and three 20 um
gates that the longer roles need, at the bench width W_tb of 10 um. Stacks
are benched as stacks.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Kind
     - VDS (V)
     - VSB (V)
     - Devices
   * - mirror
     - pfet_01v8
     - 0.5
     - 0.054, bulk on VDD
     - M1, M2, M3, M8, M9
   * - pair
     - pfet_01v8_lvt
     - 0.3
     - 0, bulk on the common source
     - M5, M6
   * - load
     - nfet_01v8
     - 0.5
     - 0.054
     - M10, M11
   * - second
     - nfet_01v8
     - 0.6
     - 0.054
     - M7

The VSB of a bench is the I RS drop of the devices on it, and the flow
refuses a role table in which the two differ.

Each bench records gm, ID, gds, Vth, VDSsat, the gate capacitance and the
capacitance at the drain end, with abs() taken of every PMOS quantity, at
tt, ss, ff, sf and fs and at -40, 27 and 125 C. A .noise run of each bench
at tt and at each of the three temperatures gives the input noise per unit
gate area at 10 Hz to 100 kHz, a 200-sample mismatch run with seed 11 gives
A_VT for each kind, and a PNP bench at every corner and temperature gives
the delta-VBE noise of the 1:8 pair against the current per side (1 to
20 uA) and the units per side (1, 2 and 4). A core bench with an ideal loop
at every corner, temperature and supply gives the branch current, VA and
VREF for the headroom rules, and sweeps each corner from -40 to 125 C in
1 C steps at 1.8 V for VBE of Q3 and delta-VBE. Its R1 and R2 are units of
the bandgap's resistor array as drawn, 5.73 by 12.665 um. The whole set is
257 ngspice runs, one thread each, spread over the cores. It took 25 s of
run time (28 s wall) on two cores. ``make sizes`` then runs five more, the
sweep of the core with the sized mirror at each corner (see R2/R1 below),
and a run whose deck has not changed since it last ended well is not
repeated.

.. list-table:: A_VT of the 200-sample runs at gm/ID 15, W/L = 10/2 um
   :header-rows: 1

   * - Kind
     - Single device (mV um)
     - Pair difference (mV um)
   * - nfet_01v8
     - 3.62
     - 5.12
   * - pfet_01v8
     - 6.29
     - 8.89
   * - pfet_01v8_lvt
     - 9.87
     - 13.95

The lvt figure is the one the plan needed first. Its pair value of
13.95 mV um sits just below the plan's estimate of about 15 mV um. The flow
takes A_VT from the spread of VGS at a fixed current, which for the lvt
device is about 10 % below the spread of its threshold alone.

Method
------

The role table gives each device its kind, bench, current or gm target,
gm/ID, source degeneration, mode, gain to VREF, noise and mismatch budgets
and headroom rule. For a gm target the flow applies the margin of 1.2 for
parasitics, Id_need = 1.2 gm / (gm/ID), reads id_sim at that gm/ID and L
from the tt, 27 C table, and sets W = Id_need / id_sim x W_tb. Devices that
share a layout array form a group with one L. The flow steps through the
bench lengths, shortest first, and takes the first L at which every member
meets its flicker and mismatch budgets at VREF. A group that meets them at
no length takes the longest and is marked unmet.

The kit's pfet_01v8 carries a width effect. At L = 12 um a 128 um device
carries 7.5 % less current per um than a 10 um one at the same VSG. The
layout therefore draws each W as fingers close to W_tb. The count is even,
so that a common-centroid pattern puts half of each device on either side,
and each finger width lies on the 5 nm grid. The sizes give the count and
the width, and W is their product.

Each sized device is then biased at every corner and temperature with the
core table's current, and the four headroom rules of the plan are held:

.. list-table:: Headroom rules
   :header-rows: 1

   * - Rule
     - Device
     - Margin that must not be negative
   * - tail
     - M9
     - VDD - I RS - VDSsat of M9, less the pair's source VA + VSG
   * - pair
     - M5
     - the pair's source-drain voltage, less 0.15 V, with the first-stage output at the load's VGS plus its I RS
   * - m3
     - M3
     - VDD - I RS - VREF, less VDSsat of M3, also at 1.62 V for the crossing run
   * - second
     - M7
     - G, at VDD less M8's VSG and I RS, less M7's I RS and VDSsat

VDSsat is taken as 2 / (gm/ID), or 4 VT in weak inversion. A size that
breaks a rule anywhere is refused with the rule, the corner and the terms.

R2/R1
~~~~~

R2/R1 is set by a temperature sweep of the core as it will be built. The
sweep holds the sized M1, M2 and M3, each drawn as its fingers of kit
pfet_01v8 with its RS in units of the array, at their own drain voltages:
M1 at VA, M2 at VB and M3 at VREF. R1, R2 and every RS are res_xhigh_po
units of the array as drawn, 5.73 um wide. Only the loop is ideal: a
voltage source of gain 10^6 drives G from VB - VA, so that VA = VB. Each
corner is swept from 27 C to 125 C and from 27 C to -40 C in 1 C steps, each
point starting from its neighbour, and the flow refuses a point whose loop
error exceeds 10 uV, since with that gain a larger error means the point did
not converge. A sweep that started at -40 C from a nodeset once settled on a
false point with M3 at half its current, which is why it starts at 27 C.

The sweep gives VBE of Q3 and I3 R1 at each temperature, and VREF is then
VBE3 + (R2/R1) I3 R1 for any ratio, since Q3's branch carries I3. The flow
takes the ratio of least box tempco at tt, (VREF max - VREF min) / (VREF at
27 C x 165 C), as the specification measures it. Since the spread of curves
that are linear in the ratio is convex in it, a grid of 200 ratios brackets
the least box and a golden-section search finds it. M3's VDS moves a little
with R2, so sizing, sweep and choice are repeated until the drawn ratio
repeats.

M3 sits about 0.5 V below M1 and M2 in source-drain voltage, and channel-length
modulation, only partly removed by its 54 mV of degeneration, leaves it about
1.2 % short of M1's current at every corner and temperature. That acts as an
R2/R1 1.2 % low. The flow's earlier core held every mirror device at one
drain voltage, so its least box, 9.517 drawn as 38/4, was 1.2 % low. The
sized core and OTA then swept to 30.5 ppm/C with the peak at 16 C, against
the flow's 19.3 ppm/C with the peak at 35 C.

R2 is kept in whole units of R1's unit when their box lies within 1 ppm/C of
the least box. Otherwise the flow costs every drawable choice by the area of
the array it draws, from the generator's own outline, and takes the smallest
within 1 ppm/C:

* R2 in whole units with R1 in 4, 8 and 12 units, with every RS in units of
  the same smaller unit,
* R2 in 4-unit R1's whole units plus one short unit, whose length gives the
  part of a unit that is left over.

A choice that the generator refuses, such as 248 units for R1 in 12 units, is
listed with the reason. The least box at tt lies at 9.6436, where whole units
give 9.75 (25.9 ppm/C) or 9.625 with R1 in 8 units (19.3 ppm/C), both more
than 1 ppm/C above the least box of 17.8 ppm/C. The flow therefore draws R2
as 38 whole units and one of 7.23 um, 9.6435, at 17.8 ppm/C. The short unit
takes a full slot of the row, so the array costs one unit more than 38/4,
14 543 um2 against 14 379 um2, where R1 in 8 units would cost 21 504 um2. The
short unit sits in the middle of the row, so R2 keeps its centroid.

The resistors of the core and the degeneration are drawn in one
res_xhigh_po array of equal units. R1 is four units, so the ratio is drawn
in quarter units and R2 takes the nearest whole number of them. Each RS
takes the whole number of units nearest its value, and the flow refuses a
device whose I RS then lies more than 10 % from its role's. The role table
sets the degeneration at 54 mV for this reason: that is I R1 at tt, 27 C,
so every RS of the branch current is exactly R1, four units, and the
first-stage load at half that current takes eight. The array's width is
the narrowest whose R2/R1 term at VREF meets its budget by the kit's own
mismatch coefficient.

Node X and CC
~~~~~~~~~~~~~

CC goes from the first-stage output X to ground. Everything else at X
counts as well: M7's gate, and the drains of M6 and M11, each taken from
its table at its bias and scaled by its width. With CX the total, the
crossover is gm5 A2 k / (2 pi CX). The flow finds the poles at G, where
M8's degenerated gm drives the gates of the whole PMOS array, and at the
load's diode, from the tables' gate capacitance. At each corner and
temperature the crossover may rise to 40 kHz or to where the phase margin
falls to 45 degrees, whichever is lower. That sets the CX each corner
needs, and CC is the largest need less the gates and drains at that corner.
When the gates and drains alone exceed the need the flow stops with an
error, because CC would be negative.

Noise at every corner and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's PNP beta falls to about 4 at sf, -40 C, against 14.5 at tt,
27 C, and the base current's flicker rises with it. The flow therefore
predicts the noise at each of the five corners and three temperatures:

* the PNP pair from that corner's PNP table at its own branch current,
  times the input gain (R2 + VT / I) / R1 squared, and Q3 from the same
  table through the flicker exponent of one and two units,
* each MOS device from the tt noise table of that temperature at its tt
  bias, through its gain to VCORE,
* the thermal noise of R1, R2 and every RS at that temperature and
  resistor corner,
* RF's own thermal noise, which reaches VREF alone.

The noise at VREF is the sum of the first three through the pole of RF and
CF, plus RF's. The res_xhigh_po body has no thermal noise in ngspice, so
these resistor terms are written in, as the noise method of the primitives
note restores them on a bench.

RF and CF
~~~~~~~~~

The filter is chosen so that the worst noise at VREF over corners and
temperatures stays within 64 uV, 0.8 of the specification's 80 uV, which
leaves room for extraction and for what the flow leaves out. For each CF
from 10 to 60 pF in 1 pF steps the flow finds the smallest RF, in steps of
0.1 MOhm, that meets the target. It costs each pair its area, RF as
0.35 um res_xhigh_po bodies across a unit pitch of 0.83 um and CF as MIM at
2 fF/um2, and takes the pair of least area.

Devices are sized against their noise budgets through the filter, and the
filter is chosen from the sized devices, so the two alternate. The first
round uses the plan's 150 MOhm and 25 pF, and the flow stops when its
choice repeats, or with an error after four rounds.

Choices the study forced
------------------------

The plan's starting point, an lvt pair at gm/ID 22 with a 22 uS target and
an NMOS load at gm/ID 12 with 0.2 V of degeneration, was refused by the pair
rule at every hot corner (by 69 mV at tt, 27 C and 584 mV at ff, 125 C in
the first run of the flow). The lvt pair's VSG falls much further with
temperature than the plan assumed. At gm/ID 12 and L = 2 um it is 0.89 V at
sf, -40 C and 0.21 V at fs, 125 C, while VA falls from 0.82 V to 0.53 V. The
pair's source therefore sits near 0.7 V at 125 C, and the load's VGS plus
its I RS must stay below about 0.55 V there. The tail rule at sf, -40 C
holds the other side, so the pair cannot run in strong inversion either.
A sweep of pair gm/ID from 12 to 22, load gm/ID from 12 to 22 and load
degeneration from 0.05 to 0.2 V left a narrow window, and the role table
now holds:

* the pair at gm/ID 13 on half the branch current each, which puts M5 and
  M6 at L = 16 um, where the tail rule keeps 30 mV at sf, -40 C,
* the first-stage load and M7 in weak inversion, at gm/ID 22 with 54 mV of
  degeneration, where the pair rule keeps 79 mV at fs, 125 C,
* M8 and M7 at the branch current instead of a third of it, because M8
  drives the PMOS gates at G, and at 1 uA that pole fell to about 45 kHz,
* the tail M9 at the branch current too, so that the five devices of the
  PMOS array are alike and one finger width draws them all,
* budgets of 1.0 mV and 10 uV for each load device instead of 0.21 mV and
  4 uV, because the load can no longer be degenerated by 0.2 V.

With light degeneration of the load, A2 = gm7 / gm8 is 1.21 at tt, 27 C
instead of the plan's 0.4 to 0.5, so the loop transconductance is higher
than planned. CC comes out at 44.36 pF, set at sf, 125 C, where the
crossover reaches its limit of 40 kHz. M7's gate adds 9.11 pF at tt, 27 C
and the drains 0.07 pF. Before CX counted M7's gate the flow put CC at
54.4 pF, and the loop-gain bench then read 22.9 kHz against the flow's
32.1 kHz.

The filter that meets 64 uV everywhere has its pole near 37 Hz for any CF
of the list, and the least area lies between 30 and 45 pF, where it is
flat within 1 000 um2. While SF is closed during start-up, though, CF hangs
on VCORE, which comes within 1 % of its value only after about
ln(100) R2 CF, and with 36 pF the start-up bench settled in up to 59 us at
ss. The role table therefore bounds that tail at 16 us, which allows CF up
to 20.04 pF, and the flow takes 20 pF with 217.3 MOhm. That costs about
14 400 um2 more of res_xhigh_po for RF and saves 8 000 um2 of MIM, which
the plan stacks over the arrays anyway. The noise at
the worst point, sf at -40 C, is nearly all the PNP pair's. The lower pole
also loosens the OTA's and the mirror's noise budgets at VREF, so the load
and M7 now meet them at L = 12 um instead of 16 um. The mirror would meet
its budgets at L = 8 um, where M2 gives 1.61 mV against the plan's 2.0 mV.
The role table holds M2 to 1.5 mV instead, to widen the spread's margin
(finding 22 of the design review), and that keeps the PMOS array at
L = 12 um. At L = 8 um the array's own matching rows of the primitives,
at most 0.0044 for the ratio of each device to M8 at 2 uA, read up to
0.0059 in a trial sign-off.

Results
-------

The predicted figures of the run against the specification's limits are:

.. list-table:: Predicted figures
   :header-rows: 1

   * - Figure
     - Predicted
     - Limit or budget
     - Met
   * - sigma of VREF from mismatch
     - 4.73 mV (3 sigma 1.16 % of 1.227 V)
     - 6.25 mV (3 sigma 1.5 %)
     - yes
   * - noise at VREF, 10 Hz to 100 kHz, worst
     - 64.00 uVrms at sf, -40 C, 62.3 uV of it from the PNP pair
     - 64 uVrms, 0.8 of the 80 uVrms limit
     - yes
   * - noise at VREF, tt, 27 C
     - 41.41 uVrms
     - 80 uVrms
     - yes
   * - supply current, tt, 27 C
     - 16.15 uA, with 1 uA allowed for the start-up and power-good
     - 30 uA
     - yes
   * - supply current, worst at ff, 125 C
     - 24.79 uA, with the same 1 uA
     - 30 uA
     - yes
   * - box tempco of the core with the sized mirror
     - 17.8 ppm/C at tt with R2 of 38 units and one of 7.23 um over R1 of
       4 units (9.6435), 20.4 ppm/C at sf, the worst corner; the least box
       at tt is 17.8 ppm/C at 9.6436
     - 50 ppm/C
     - yes
   * - loop at tt, 27 C
     - 32.1 kHz and 68.2 degrees; least margin 66.8 degrees at ss, 125 C
     - 45 degrees
     - yes
   * - least headroom margin
     - 30 mV, tail rule at sf, -40 C
     - 0 mV
     - yes
   * - R2/R1 term of the sigma of VREF
     - 1.49 mV at the widest width of 5.73 um
     - 0.6 mV, the plan's budget
     - no

The filter costs 35 169 um2 (17 169 um2 of RF and 18 000 um2 of CF) and CC
another 22 180 um2 of MIM, so with the arrays the stretch
area row of 40 000 um2 will be missed unless the MIM sits over them.

The R2/R1 term is over its own budget because the kit's res_xhigh_po
mismatch coefficient gives R1 (18 kOhm, 295 um2 of body) a sigma of 0.27 %,
where the plan assumed 0.1 % for the ratio. The total still closes. The
term is the known miss ``budget/bandgap_r2_over_r1`` of the resistor bench.

The box tempco above is that of the core with the sized mirror and an
ideal loop. The OTA's finite gain and offset are left out, and the tempco
row of the schematic decides.

Second simulations
------------------

Three sized devices alone on their benches, in ``tests/gmid_flow_test.tcl``,
check the tables and the scaling by width. M5 carries 1.513 uA against its
1.515 uA. M8, drawn as its 12 fingers, carries 3.016 uA against 3.031 uA
with a gate capacitance of 6.680 pF against the flow's 6.683 pF, and M10
and M7 agree as closely. The EKV cases and the worked example of the
reference document "gm/ID sizing with simulation automated through
virtuoso-cli" (Step 3, W = 2.7 um for Id_need = 13.5 uA) check the width,
offset, noise and loop arithmetic by hand in ``tests/gmid_size_test.tcl``.
The box, the filter choice, the fingers and the drawn degeneration have
hand cases in ``tests/gmid_choice_test.tcl``.

The flow's PNP term at sf, -40 C is checked against a hand integral of a
1/f density taken from that corner's table at 100 Hz: 166.6 uV at VCORE
against 162.5 uV by hand, and 62.3 uV at VREF against 62.3 uV.

The crossover is checked by a loop-gain simulation of the sized core and
OTA at tt, 27 C, ``tests/gmid_loop_test.tcl``: kit devices with every
finger its own instance, plain resistors, a .nodeset in place of the
start-up and Middlebrook's double injection at G. It reads 28.7 kHz with
71.4 degrees and a DC loop gain of 40.8 dB, against the flow's 32.1 kHz and
68.2 degrees, within the case's 15 %. On the sizes before CX counted M7's
gate the same bench read 22.9 kHz against 32.1 kHz.

The tempco is checked by a DC sweep of the same circuit from -40 to 125 C
at tt, ``tests/gmid_tempco_test.tcl``, with the loop closed through the
OTA. It reads 18.16 ppm/C with the peak at 38 C and VREF at 27 C of
1.22735 V, against the flow's 17.81 ppm/C, peak at 38 C and 1.22740 V, within
the case's 2 ppm/C and 1 mV. Written before the repair of R2/R1, the case
read 30.52 ppm/C with the peak at 16 C and 1.21971 V, against the flow's
19.25 ppm/C and 1.22633 V, and failed. In the same test a single kit
pfet_01v8 of M1's fingers, L and RS, at the flow's gate voltage, gives M3's
current over M1's as 0.987741 with its drain at VA and then at VREF,
against the flow's 0.987738, within the case's 0.1 %. The cases of the R2/R1
choice on synthetic curves, whole units within the bound, past it and just
either side of it, are in ``tests/gmid_choice_test.tcl``.

.. include:: sizing_tables.rst

What the flow does not do
-------------------------

These are open and are not covered by the figures above.

* The MOS noise is taken at tt at each temperature, not at the other
  corners. The PNP pair dominates at every point.
* Q3's share of the PNP noise is estimated from the flicker exponent of the
  PNP table, not simulated.
* The start-up, the power-good circuit and the switch SF are not sized.
* The phase margin comes from a model with two poles after X. The mirror's
  doublet and the zeros are left out. The loop-gain bench checks it at tt,
  27 C only.
* The drains at X carry no junction area in the tables, because the kit's
  devices take none by default, so extraction will add to them.
* The headroom rules read VA and VREF from the ideal-loop core bench, so
  the OTA's offset and the mirror's errors are not in the margins. The
  sweep of the sized mirror that sets R2/R1 holds M1, M2 and M3 only, and
  its loop is ideal. The
  margins of 30 mV at the tail and 79 mV at the pair are thin against the
  offsets of the table above.
* The gm/ID of a pfet_01v8 device at L = 0.5 um rises again above its first
  peak, and the flow takes the crossing nearest the peak. The operating-point
  gm leaves out the diffusion resistance and reads up to 1.3 % high at
  L = 0.5 um, and up to 1.7 % at -40 C. Noise rows below about 1 pA of
  current are unusable, and stacks drop their lowest VGS points, where the
  stack's inner nodes float.
