Bandgap reference
=================

The bandgap is a low-noise voltage reference for SKY130 that runs from a
1.8 V supply between -40 and 125 C. A PTAT current, set by the delta-VBE of a
1:8 pnp_05v5 array across R1, is held by an OTA that keeps VA equal to VB,
and M3 mirrors it into R2 and Q3 to give VCORE. VCORE reaches the output
VREF through RF and CF, a filter of 217.3 MOhm and 20 pF that removes most
of the core's noise. VREF drives gate loads only. A start-up pulls the
mirror's gate G down until the core runs. SF bypasses RF during start-up,
and a power-good opens it once VA - VB and M3's headroom have held for a
delay. At tt, 27 C, VREF is 1.2273 V and the block takes 16.4 uA. The
schematic and its benches are described in the bandgap schematic note.

The figures in the table below are from the datasheet's run: CACE's rows on
the schematic, the others on the extracted netlist of the layout. The
layout is described in its own section, with the extracted figures beside
the schematic's.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V supply
   * - VSS
     - ground
     - ground and substrate
   * - VREF
     - output
     - the reference, through RF; for gate loads only
   * - VCORE
     - output
     - the core's output before the filter, for tests; it carries the
       core's full noise

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 1.8 V. At 1.62 V the core starts at every process and passive corner
       from -40 to 125 C, but SF stays closed at most of them, so VREF is
       unfiltered there (section Corner crossings)
   * - Temperature
     - -40 to 125 C
   * - Load on VREF
     - a gate, 1 pF in every bench; DC load below 0.46 pA for a 0.1 mV error
   * - Supply ramp
     - 1 us to 1 ms from 0 V

Figures
-------

Every row of the specification and our own rows hold on the extracted
netlist at the five corners (tt, and ss, ff, sf and fs with their resistor
and capacitor corners) and at -40, 27 and 125 C, and the rows that CACE
drives hold on the schematic there too. The generated table in the bandgap
datasheet summary gives each row's worst figure, where it occurs and its
margin, from ``make datasheet`` (see below). In short:

.. list-table:: Worst figures from ``make datasheet JOBS=4`` of 2026-12-26 14:11 UTC: CACE's rows on the schematic, signoff's on the extracted netlist
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Run by
   * - Tempco, box method
     - at most 50 ppm/C
     - 20.73 ppm/C
     - sf
     - signoff
   * - Spread, sigma / mean of 30 samples
     - at most 0.005
     - 0.00413 (0.00374 at -40 C, 0.00385 at 27 C)
     - tt, 125 C
     - signoff
   * - Noise at VREF, 10 Hz to 100 kHz
     - at most 80 uVrms
     - 61.72 uVrms
     - sf, -40 C
     - signoff
   * - Supply current
     - at most 30 uA
     - 25.52 uA
     - ff, 125 C
     - CACE
   * - PSRR at 1 kHz
     - at least 50 dB
     - 77.93 dB
     - fs, 125 C
     - CACE
   * - Settling after a 1 us or 1 ms ramp
     - at most 50 us
     - 31.15 us
     - ss, -40 C, 1 us
     - signoff
   * - Phase margin (own row)
     - at least 45 degrees
     - 69.62 degrees
     - fs, -40 C
     - signoff
   * - DC loop gain (own row)
     - at least 20 dB
     - 22.89 dB
     - fs, 125 C
     - signoff
   * - Branch current (own row)
     - at least 1.01 uA
     - 2.045 uA
     - ss, -40 C
     - CACE
   * - Settling after a dip to 0.5 V (own row)
     - at most 50 us
     - 27.28 us
     - ss, -40 C
     - signoff

The datasheet is run by CACE from ``cace/bandgap.yaml`` on the same xschem
testbenches that signoff runs. CACE drives the rows whose figure a
testbench prints by itself: the supply current, the branch current and
the PSRR. The other rows need our own scripts around ngspice, and signoff
runs them (``signoff run signoff/bandgap.toml``), with the plain ngspice
decks and Tcl scripts of the bandgap schematic note:

* tempco, because the sweep solves the points where ngspice lands on a
  false operating point again in runs of their own, which CACE cannot do.
  CACE runs the same sweep for the curves of VREF against temperature,
* spread, because its 30 samples use signoff's fixed seeds,
* noise, because the plain-resistor copy of the netlist needs an ngspice
  run per corner and temperature to give each resistor its value,
* settling, dip and the start-up rows, because of the 1 % settling search
  and the restart check. CACE draws the start-up waveforms,
* phase margin and loop gain, because the loop is opened by double
  injection in a script.

How CACE and signoff stay in step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbenches spell the supply as the parameter ``vdd``, which signoff
sets, and the start-up ramp as ``ramp_us``. Each testbench that CACE
drives holds one more code block, netlisted only when CACE has filled in
its conditions (its ``spice_ignore`` is true while ``CACE{corner}`` is
still unfilled). It includes the corner's model header, sets
``.temp CACE{temperature}`` and ``.param vdd=CACE{vdd}``, includes the
bandgap's netlist, and writes the testbench's figures in SI units for
CACE. The model headers in ``build/cace/corners/`` are written by
``cace/corners.tcl`` from the specification's corners and the solver
options of ``signoff/bandgap.toml``. The test ``tests/cace_test.tcl``
fails when the datasheet's corners, temperatures, limits or units part
from the specification, when a header differs from the one signoff
writes for the same corner, when the CACE block reaches signoff's
netlists, and when CACE's current at tt, 27 C or PSRR at ss, -40 C part
from signoff's by more than 0.5 %. CI runs it, and with it CACE on the
current at tt, 27 C.

``make datasheet`` runs CACE on every parameter with one ngspice thread
per run, then ``signoff run signoff/bandgap.toml``, draws the plots into
``build/datasheet/plots/`` (VREF against temperature at the five corners,
the start-up at the slowest and fastest corners, the noise density at
VREF and VCORE, and a histogram of the 30 samples at each temperature),
and writes the bandgap datasheet summary into ``doc/``, where it is
committed with the command and date of the run that made it.

Output resistance and DC load
-----------------------------

RF sets VREF's output resistance at DC, 217.3 MOhm by the sizing flow and
217.17 MOhm by the resistor bench at tt, 27 C. A DC current drawn from
VREF moves it by that current times RF, so an error of 0.1 mV allows
0.46 pA. The plan's 2 pA at 125 C, which would have given 0.1 mV through
the first filter's 50 MOhm, gives 0.43 mV here, 0.035 % of VREF. We
checked this with the op bench at tt with a current source on VREF
(``ILOAD VREF 0 2p`` added to the op deck that signoff writes), which
moved VREF by 434.2 uV at -40 and 27 C and by 429.0 uV at 125 C, so RF is
217.1 and 214.5 MOhm there; 100 pA at 27 C moved it by 21.7 mV. A MOS gate
leaks far less than that, but the junction leakage of a switch or ESD
diode on VREF can reach it at 125 C, and such a load needs a buffer.

Noise
-----

The noise figures restore the thermal noise of every resistor. The kit
gives the res_xhigh_po body no noise in ngspice, so the noise bench runs
.noise on a copy of the netlist in which each res_xhigh_po body is a plain
resistor of the value that ngspice gives it at that corner and
temperature, and prints how many it replaced. Without that, RF's own
noise would be missing from VREF. The PNP's flicker term is the kit
model's own (KF near 5e-11), and it dominates the core's noise. At VREF
the filter's pole near 37 Hz leaves the lowest decades of that flicker,
and the worst corner is sf at -40 C, where the PNP's beta is lowest.

Layout
------

.. figure:: img/bandgap_layout.png

   The bandgap's top cell, drawn by KLayout from ``build/bandgap/bandgap.gds``
   with ``doc/img/bandgap_layout.py``; the image is generated.

``blocks/bandgap/layout.tcl`` draws the top cell ``bandgap`` in Magic from
our own primitive cells only, with the parameter sets that
``blocks/bandgap/cells.tcl`` derives from the sizes. ``make bandgap-layout``
writes ``build/cells/bandgap.mag``, beside the primitive cells, and
``build/bandgap/bandgap.gds``. A cell that holds several devices (the PMOS
mirror array, the input pair, the NMOS load, the core resistor array and
the PNP array) is placed once. A cell of one device is placed once for each
device of that size, named after the device.

The cells stand in two rows about one routing channel. The top row holds
the PMOS devices and the capacitors, the bottom row the resistors, the PNP
array and the NMOS devices, so that every port reaches the channel from its
own side. From left to right the bottom row holds RF, the core resistor
array with its end dummies, the PNP array in its substrate ring, the NMOS
load and M7 together in one substrate ring, then the start-up and
power-good devices and their resistors. The top row holds the PMOS mirror
array and the lvt input pair, each in its own n-well ring (the input pair's
on its common source, tail), the PMOS support devices, and CC, CF and CD.
The capacitors stand beside the arrays, not over them: every array's ports
leave upward or downward on metal 3, and a capacitor on metal 3 and 4 over
an array would leave those wires no room.

Every port is read from its cell's own label and the wire under it, so a
resized cell still connects. A port leaves on metal 3, straight where it
lies clear of the cell's other ports, and otherwise along its own track to
a column beside the cell. The columns are ordered so that no column crosses
another port's track. In the channel every net runs on metal 4. The nets
are packed onto the channel's tracks from the left, and where a column from
the top row and one from the bottom row share an x, the top one's net runs
above. VDD and VSS run there as 3 um metal 4 rails. VDD, VSS, VREF and
VCORE are labelled as ports on their rails, and every other net is named
on its own. The substrate taps of the PNP's collector, the resistors and
the substrate rings reach VSS through the substrate and the NMOS devices'
wired taps.

The wiring is plain, and the matching rests on the cells. R1 and R2 are
one array, and each PMOS source reaches its own RS on a net of its own.
The channel does not route pairs of nets alike, so A and B reach the input
pair along different paths, and that stays open.

The block measures about 2110 by 405 um, 0.853 mm2 (``bandgap.area_um2``
= 852,741 um2 in the signoff run below). The cells themselves take 0.130
mm2: RF
26,000 um2, CC 24,600, the PMOS array 21,000, the core resistor array
14,400, CF 11,500, the input pair 7,000, the NMOS load and M7 8,700, and the
start-up and power-good cells 12,500 together. The rows are as long as the
PMOS array and the tall cells (RF, CC) set the rows' heights, so most of
the block is empty. The stretch row of 40,000 um2 is below the cells'
own area at these sizes.

The top cell passes signoff's DRC (the kit's full deck), its LVS against
the xschem schematic and its extraction with coupling capacitance. The
schematic draws CD in the two 24.35 um units of its cell, so that the two
compare like with like. Signoff drops the cells' shorted dummies in LVS.

Every row holds on the extracted netlist at the five corners and -40, 27
and 125 C. The extracted figures below are from the ``signoff run
signoff/bandgap.toml`` of ``make datasheet JOBS=4`` on 2026-12-26, from
13:51 to 14:11, which ended in SIGNOFF PASS. The schematic's are from the
schematic note, section Results.

.. list-table:: Worst figures on the extracted netlist, against the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Where
     - Schematic
   * - Tempco
     - at most 50 ppm/C
     - 20.73 ppm/C
     - sf
     - 20.73 ppm/C, sf
   * - Spread, sigma / mean
     - at most 0.005
     - 0.00413 (0.00374 at -40 C, 0.00385 at 27 C)
     - tt, 125 C
     - 0.00480, tt, 125 C (two samples at -40 C voided)
   * - Noise at VREF
     - at most 80 uVrms
     - 61.72 uVrms
     - sf, -40 C
     - 62.64 uVrms, sf, -40 C
   * - Supply current
     - at most 30 uA
     - 25.52 uA
     - ff, 125 C
     - 25.52 uA, ff, 125 C
   * - PSRR at 1 kHz
     - at least 50 dB
     - 72.89 dB
     - fs, 125 C
     - 77.93 dB, fs, 125 C
   * - Settling
     - at most 50 us
     - 31.15 us
     - ss, -40 C, 1 us ramp
     - 36.50 us, ss, -40 C
   * - Phase margin
     - at least 45 degrees
     - 69.62 degrees
     - fs, -40 C
     - 69.31 degrees, ff, -40 C
   * - DC loop gain
     - at least 20 dB
     - 22.88 dB
     - fs, 125 C
     - 22.89 dB, fs, 125 C
   * - Branch current
     - at least 1.01 uA
     - 2.045 uA
     - ss, -40 C
     - 2.045 uA, ss, -40 C
   * - Settling after the dip
     - at most 50 us
     - 27.28 us
     - ss, -40 C
     - 23.03 us, ss, -40 C
   * - M3's headroom when SF opens
     - at least 0.25 V
     - 0.384 V
     - ff, 125 C, 1 ms ramp
     - 0.371 V, ff, 125 C
   * - VREF's error when SF opens
     - within 0.1 %
     - 0.059 %
     - fs, -40 C, 1 ms ramp
     - -0.051 %, ss, 125 C

The largest change is the PSRR, which falls by 5.0 dB. With CF first at the
far end of the top row, VREF's wire ran the whole length of the channel
beside the supply rail and the PSRR fell to 49.5 dB at fs, 27 C, under the
limit. CF and SF now sit above RF, so that VREF's wire is 8 um long and lies
next to VSS, and what is left is the coupling of the short wire and of the
cells. Settling after a 1 us ramp is 5.4 us shorter on the extracted
netlist at its worst point, and after the dip 4.2 us longer. The stretch
row of area is missed by a factor of 21.

Corner crossings
----------------

The specification's five corners pair each process corner with one
resistor and one capacitor corner, but its ranges also allow the other
pairings. Before the corners are closed, we run the op bench once at the
crossings that those corners do not hold, and the start-up, loop and noise
benches with it:

* ss devices with low resistors at -40 C,
* ff devices with high resistors at 125 C and a 1.62 V supply,
* sf devices with high resistors, and fs devices with low resistors, each
  at -40, 27 and 125 C.

The other crossings are at 1.8 V. Of these four benches, only ff with high
resistors at 125 C was run at 1.62 V; the cold starts below run 1.62 V at
every process and passive corner. Each process corner keeps its own
capacitor corner, except ss with low resistors. The MIM corner reaches only
the start-up ramp and the loop there, and both capacitor corners are in the
table. Because signoff refuses an analog configuration without a typical
corner, tt at 27 C is run alongside as a reference.

The figures below are from ``signoff sim signoff/crossings.toml BENCH
--schematic -j 3`` for the op, loop, noise and start-up benches in turn, as
``make crossings`` runs them, on 2026-12-26 from 14:13 to 14:29, on the
schematic. They are without mismatch. The start-up ratio is R1's drop where
the start-up lets go over its final value, and the settling time is the
time from the end of a 1 us ramp until VREF stays within 1 % of its DC
operating point, both from the start-up bench.

.. list-table:: Op, start-up, loop and noise benches at the crossings, schematic
   :header-rows: 1

   * - Process, R, C
     - VDD (V)
     - Temp (C)
     - ibranch (uA)
     - VREF (V)
     - VA - VB (mV)
     - IDD (uA)
     - Start-up ratio
     - Settling (us)
     - Phase margin (degrees)
     - DC loop gain (dB)
     - Noise at VREF (uVrms)
   * - tt
     - 1.8
     - 27
     - 3.031
     - 1.2273
     - 0.004
     - 16.43
     - 0.754
     - 20.4
     - 70.8
     - 40.8
     - 40.3
   * - ss, low, low
     - 1.8
     - -40
     - 2.765
     - 1.2242
     - 0.012
     - 15.05
     - 0.928
     - 28.3
     - 68.2
     - 40.4
     - 40.4
   * - ss, low, high
     - 1.8
     - -40
     - 2.765
     - 1.2242
     - 0.012
     - 15.05
     - 0.975
     - 21.2
     - 72.2
     - 40.4
     - 37.2
   * - ff, high, low
     - 1.62
     - 125
     - 3.514
     - 1.2223
     - 0.001
     - 20.53
     - none (SF closed)
     - none (SF closed)
     - 69.6
     - 34.8
     - 175.1
   * - sf, high, high
     - 1.8
     - -40
     - 2.043
     - 1.2211
     - 0.014
     - 11.18
     - 0.877
     - 27.1
     - 71.9
     - 40.3
     - 62.1
   * - sf, high, high
     - 1.8
     - 27
     - 2.634
     - 1.2247
     - 0.006
     - 14.29
     - 0.740
     - 31.6
     - 72.0
     - 41.0
     - 57.6
   * - sf, high, high
     - 1.8
     - 125
     - 3.512
     - 1.2211
     - 0.001
     - 18.87
     - 0.564
     - 30.3
     - 71.7
     - 41.1
     - 52.3
   * - fs, low, low
     - 1.8
     - -40
     - 2.765
     - 1.2248
     - 0.008
     - 15.13
     - 0.922
     - 22.0
     - 69.7
     - 39.9
     - 34.7
   * - fs, low, low
     - 1.8
     - 27
     - 3.567
     - 1.2284
     - 0.003
     - 19.32
     - 0.765
     - 22.6
     - void (a)
     - void (a)
     - 32.6
   * - fs, low, low
     - 1.8
     - 125
     - 4.763
     - 1.2256
     - -0.039
     - 25.55
     - 0.413
     - 23.0
     - 76.0
     - 21.4
     - 31.5

(a) signoff voided the loop run at fs with low resistors and 27 C. At the
loop bench's operating point ngspice's dynamic gmin stepping failed before
true gmin stepping solved the point, and the loop bench takes any failed
stepping as a failed run, because ngspice's figures after it can read
slightly off; it repeats a run with another gmin only after a singular
matrix. The op, noise and start-up benches ran at that point.

The core started and regulated at all ten points. The branch current
stayed at 2.04 uA or more against the 1.01 uA that the benches need, and
VA - VB within 0.04 mV of zero. The current row, at most 30 uA, is met with
25.55 uA at fs with low resistors and 125 C, where the low resistors raise
the branch current to 4.76 uA. The phase margin is at least 68.2 degrees
and the DC loop gain at least 21.4 dB, at fs with low resistors and 125 C,
1.4 dB above our own row of 20 dB and the thinnest margin of the block.
Settling after a 1 us ramp takes at most 31.6 us, at sf with high resistors
and 27 C, where the specification allows 50 us. After a 1 us ramp the
start-up ratio reads 0.41 to 0.98, because the preset drives the branch
current past its final value before the start-up lets go.

The rows measured at ff with high resistors, 125 C and 1.62 V are those of
the op, loop, noise and start-up benches, and two of them are missed there,
both for one cause: SF stays closed. VREF is right there (1.2223 V), but
VDD - VCORE is 0.398 V, and the power-good's headroom comparator asks for
0.399 V at that corner (printed from the op bench's operating point of
2026-12-25, outside the benches; the op figures in the table are the same
now). VREF then carries VCORE's noise unfiltered, 175.1 uVrms against
80 uVrms, and it follows VCORE only through RF and CF, whose time constant
is 4.3 ms, so it does not settle within 50 us; the start-up bench stops
with "SF is still closed at the end of the run" and gives no settling time
or start-up ratio there. A lower trip would open SF there, but on a 1 ms
ramp at 125 C and 1.8 V it would also open SF with M3's source-drain
voltage near 0.26 V, where VCORE is still about 0.08 % low by interpolation
between the start-up runs at 125 C, against our own rows of 0.25 V and
0.1 %. The trip spreads over the corners because MHS, which sets the
comparator's current, has no source resistor while M3 has, and a
degenerated copy of M3 in its place would remove that part. That has not
been tried, and the case stays listed in ``signoff/pending``.

Cold starts
~~~~~~~~~~~

The start-up is not latched, so a start could end where the core and the
start-up hold each other below the start-up's release; the schematic note,
section Start-up, gives the mechanism and the mend. Three runs look for
that state on the extracted netlist, each start from 0 V with every node
at 0 V and judged 250 us after the end of the ramp.

``signoff/crossings_cold.toml``, which ``make`` signs off, holds the
crossing where the fault was found, ss with low resistors and capacitors at
-40 C. From its ``signoff run`` of 2026-12-26, 14:50 to 14:58: after ramps
of 100 us and 1 ms to 1.78 V VREF settles within 1 % in at most 5.60 us
from the ramp's end, and in 120 mismatch samples the operating point that
source stepping reaches at 1.8 V, raising VDD through the start-up's hold,
has P at most 1.95 mV and SF's gate at 1.8 V in every sample. At 1.62 V and
-40 C the core starts at tt, ss and ss with low resistors after ramps of
1 us and 1 ms, with P at most 1.6 mV and the branch current 2.04 to
2.76 uA, but SF stays closed (below).

``make cold-study`` runs the same benches from ``signoff/coldstart_study.toml``
at the nine pairings of a process corner with a passive corner (tt, and ss,
ff, sf and fs with low or high resistors and capacitors). From ``signoff
sim signoff/coldstart_study.toml coldstart`` of 2026-12-26, 13:24 to 14:12:
at 1.8 V, at -40, 27 and 125 C and after ramps of 1, 100 and 1000 us, all
81 starts end with P at most 2.9 mV, the branch current at least 2.04 uA
and SF open, and so do all 60 starts of 20 mismatch samples at ss with low
passives and -40 C on the three ramps. From ``signoff sim
signoff/coldstart_study.toml coldop`` of 2026-12-26, 14:37 to 15:00, the
held start at 1.8 V and -40 C with 120 mismatch samples at each of the nine
pairings: all 1065 samples that ran end with P at most 1.95 mV and SF's
gate at 1.8 V. Fifteen samples were voided, because the kit's res_xhigh_po
overflowed during ngspice's search (3 at ss with high passives, 4 at ff
with high, 2 at sf with high, 5 at fs with low and 1 at fs with high), so
signoff reports that row as not measured. The lowest supply from which the
core starts at -40 C is given in the schematic note, section Start-up.

At 1.62 V the core started at every one of those corners and temperatures.
From ``signoff sim signoff/coldstart_study.toml coldstart --samples 0 --at
vdd=1.62 --at ramp_us=1,1000`` of 2026-12-26, 13:48 to 14:45, on the
extracted netlist: at all 54 points P is at most 2.9 mV and the branch
current at least 2.03 uA. SF stayed closed at 43 of them: at -40 C at every
corner but fs with low resistors after a 1 us ramp, at 27 C at tt, ss, ff
and sf, and at 125 C at tt, at ss, ff and fs with high resistors and at sf
with either. It opened at fs with low resistors at 27 and 125 C, at fs with
high resistors at 27 C, and at ss and ff with low resistors at 125 C. Where
SF stays closed, VREF carries VCORE's noise and supply ripple unfiltered.
At 27 C the headroom comparator holds SF closed although VDD - VCORE is
0.39 V against its trip of 0.28 to 0.30 V (at tt, and at ff and sf with low
resistors, printed from copies of the study's decks). At 125 C, 250 us after
a 1 ms ramp, VREF was 3 to 4.5 mV under its value after a 1 us ramp at tt
and at sf with either resistor corner, and at fs with high resistors and
-40 C VREF was 6 mV over its value after a 1 ms ramp 250 us after a 1 us
ramp, so the block had not settled at those points by then. The cold starts at 1.62 V and -40 C at tt, ss and ss with low
resistors are rows of ``signoff/crossings_cold.toml``; their SF row is
missed and listed in ``signoff/pending``, while the rows of the core's start
are met.
