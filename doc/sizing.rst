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
on 2026-12-25, on the commit that adds this note.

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
     - 0.05, bulk on VDD
     - M1, M2, M3, M8, M9
   * - pair
     - pfet_01v8_lvt
     - 0.3
     - 0, bulk on the common source
     - M5, M6
   * - load
     - nfet_01v8
     - 0.5
     - 0.05
     - M10, M11
   * - second
     - nfet_01v8
     - 0.6
     - 0.05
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
1 C steps at 1.8 V for VBE of Q3 and delta-VBE. The whole set is 257
ngspice runs, one thread each, spread over the cores. It took 25 s of run
time (28 s wall) on two cores.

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
layout therefore draws each W as fingers close to W_tb, and the sizes give
the finger count and width.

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

The resistors of the core and the degeneration are drawn in one
res_xhigh_po array. The flow takes the narrowest width whose R2/R1 term at
VREF meets its budget, using the kit's own mismatch coefficient. CC goes
to ground and sets the crossover gm5 A2 k / (2 pi CC). The flow finds the
poles at G, where M8's degenerated gm drives the gates of the whole PMOS
array, and at the load's diode, from the tables' gate capacitance. At each
corner and temperature the crossover may rise to 40 kHz or to where the
phase margin falls to 45 degrees, whichever is lower, and CC is the largest
that any corner needs.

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

* the pair at gm/ID 13 with a gm target of 16 uS, which puts M5 and M6 at
  L = 16 um, where the tail rule keeps 33 mV at sf, -40 C,
* the first-stage load and M7 in weak inversion, at gm/ID 22 with 0.05 V of
  degeneration, where the pair rule keeps 86 mV at fs, 125 C,
* M8 and M7 at the branch current of 3.03 uA instead of a third of it,
  because M8 drives 33 pF of PMOS gates at G and at 1 uA that pole fell to
  about 45 kHz,
* budgets of 1.0 mV and 10 uV for each load device instead of 0.21 mV and
  4 uV, because the load can no longer be degenerated by 0.2 V. The totals
  below still meet the specification's limits.

With light degeneration of the load, A2 = gm7 / gm8 is 1.22 at tt, 27 C
instead of the plan's 0.4 to 0.5, so the loop transconductance is higher and
CC comes out at 54.4 pF, set at sf, 125 C. The tt, 27 C crossover is then
32.1 kHz with 64.0 degrees of margin, and the least margin is 62.2 degrees
at ss, 125 C. This CC takes about 27 000 um2 of MIM, so the area of the
plan's floorplan, 40 000 um2 in all, will be exceeded. The area row is a
stretch row and gates nothing.

Results
-------

The predicted totals of the run at tt and 27 C against the specification's
limits are:

.. list-table:: Predicted totals
   :header-rows: 1

   * - Figure
     - Predicted
     - Limit or budget
     - Met
   * - sigma of VREF from mismatch
     - 4.65 mV (3 sigma 1.12 % of 1.227 V)
     - 6.25 mV (3 sigma 1.5 %)
     - yes
   * - noise at VREF, 10 Hz to 100 kHz, 27 C
     - 58.7 uVrms, of which the PNP pair gives 54.2
     - 80 uVrms
     - yes
   * - supply current, tt, 27 C
     - 16.1 uA, with 1 uA allowed for the start-up and power-good
     - 30 uA
     - yes
   * - supply current, worst at ff, 125 C
     - 24.7 uA, with the same 1 uA
     - 30 uA
     - yes
   * - least headroom margin
     - 33 mV, tail rule at sf, -40 C
     - 0 mV
     - yes
   * - R2/R1 term of the sigma of VREF
     - 1.47 mV at the widest width of 5.73 um
     - 0.6 mV, the plan's budget
     - no

The R2/R1 term is over its own budget because the kit's res_xhigh_po
mismatch coefficient gives R1 (18 kOhm, 295 um2 of body) a sigma of 0.27 %,
where the plan assumed 0.1 % for the ratio. The total still closes. The
term is the known miss ``budget/bandgap_r2_over_r1`` of the resistor bench.

A second simulation of three sized devices alone on their benches, in
``tests/gmid_flow_test.tcl``, checks the tables and the scaling by width.
M5 carries 1.477 uA against Id_need of 1.477 uA, with gm 19.20 uS against
1.2 times its 16 uS target. M8, drawn as its 13 fingers, carries 3.035 uA
against 3.030 uA with a gate capacitance of 6.69 pF against the flow's
6.69 pF, and M10 agrees as closely. The EKV cases and the worked example of
the reference document "gm/ID sizing with simulation automated through
virtuoso-cli" (Step 3, W = 2.7 um for Id_need = 13.5 uA) check the width,
offset, noise and loop arithmetic by hand in ``tests/gmid_size_test.tcl``.

.. include:: sizing_tables.rst

What the flow does not do
-------------------------

These are open and are not covered by the figures above.

* The noise tables are at 27 C only, so the noise at 125 C is not
  predicted beyond RF's kT/C share.
* Q3's share of the PNP noise is estimated from the flicker exponent of the
  PNP table, not simulated.
* The start-up, the power-good circuit and the switch SF are not sized.
* The phase margin comes from a model with two poles after CC. The mirror's
  doublet, the pole at M7's gate and the zeros are left out. The loop-gain
  bench of the schematic replaces these figures.
* The headroom rules read VA and VREF from the ideal-loop core bench, so
  the OTA's offset and the mirror's errors are not in the margins. The
  margins of 33 mV at the tail and 86 mV at the pair are thin against the
  offsets of the table above.
* The gm/ID of a pfet_01v8 device at L = 0.5 um rises again above its first
  peak, and the flow takes the crossing nearest the peak. The operating-point
  gm leaves out the diffusion resistance and reads up to 1.3 % high at
  L = 0.5 um. Noise rows below about 1 pA of current are unusable, and
  stacks drop their lowest VGS points, where the stack's inner nodes float.
