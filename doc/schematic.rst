Bandgap schematic
=================

The bandgap's schematic is ``xschem/bandgap.sch``, with the symbol
``xschem/bandgap.sym``. Both are drawn by ``xschem/bandgap.tcl`` from three
tables in ``blocks/bandgap/``: ``topology.tcl`` names every device and its
nets, ``sizes.tcl`` holds the sizes that the gm/ID flow wrote for the core
and the OTA, and ``support.tcl`` holds the sizes of the start-up, the X
preset, the power-good and the filter switch, which we chose by hand with
the transistor-level runs below. ``blocks/bandgap/parts.tcl`` turns the
three into kit instances, and the layout will draw the same instances.

Every device is a kit device with its symbol from the kit's xschem library.
A transistor is one instance with its finger width, its length and its
finger count as ``mult``. A resistor is drawn as its series units of
res_xhigh_po, each with the width and length of the resistor array's unit,
so R2 is 38 units and one short unit of 7.23 um. A capacitor is one
cap_mim_m3_1 instance with its unit count as ``MF``. The block holds no
ideal element.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground, and the substrate of every device
   * - VREF
     - output
     - the filtered reference, for gate loads only
   * - VCORE
     - output
     - the core's output before RF and CF, brought out for probing

The core and the OTA
--------------------

The core and the OTA are drawn as the sizing note describes them. M1, M2,
M3, M8 and M9 each have their own source resistor of 4 array units. The
input pair M5 and M6 sits in its own n-well on the pair's common source,
with A on M5, whose drain carries the diode side M10 of the load. M7 drives
G into the diode M8. CC hangs from X to ground, and VCORE reaches VREF
through RF (148 units of 0.35 x 199.085 um, 217.3 MOhm) with CF (20 pF) to
ground.

Start-up
--------

The start-up is not latched. A replica MR of the mirror (pfet_01v8,
4/12 um, gate on G, source on VDD) feeds RT (6.7 MOhm). While RT's voltage
is below the threshold of MT, RP (10 MOhm) holds node P high. MSU, an nfet
with its gate on P, then passes the current of RSU (one 0.35 x 60 um unit,
about 0.44 MOhm, from VDD) into MXD, the X preset's diode, and SX joins X to
MXD's gate. M7, whose gate is then on X, draws four times MXD's current from
G. The start-up therefore pulls G through M7, which can take G down to its
own saturation voltage, and not through a device that holds G one nfet VGS
above ground. At -40 C with slow transistors that VGS and the mirror's VSG
together take nearly the whole supply, and a pull that stops at an nfet VGS
forces less current than the start-up needs to let go.

Once the core runs, MT pulls P to ground, MSU and SX are off and RSU carries
no current. The start-up then takes about 0.35 uA: RP's 0.18 uA and the
replica's current. With P held at VDD by a source in a copy of the extracted
netlist, RSU carries 1.48 to 3.48 uA, the branch current is 3.24 to
7.91 uA and MT sinks 200 to 580 times the current that RP can supply, at the
five process corners with either resistor corner, at -40, 27 and 125 C and
at 1.62, 1.8 and 1.98 V (a study of 2026-12-26 on a copy of the extracted
netlist with a source on P, whose decks were not kept). No state with P
high can therefore persist at these points.

A trip built from a resistor and an nfet threshold cannot follow the PTAT
current over temperature. The start-up bench prints ``startup_ratio``, R1's
drop where P falls through half of VDD over its final value. On a 1 ms
ramp, where the current follows the supply slowly, it is 0.53 to 0.72 at
-40 C, 0.43 to 0.60 at 27 C and 0.31 to 0.41 at 125 C on the extracted
netlist. It is above 0.667, the branch current with the PNP drawn 1:4, at
fs, -40 C (0.715), so on the extracted netlist a core with that fault need
not let the start-up go there. ``tests/bandgap_bench_test.tcl`` starts such
a core on the schematic at tt, -40 C after a 1 us ramp and at fs, -40 C
after a 1 ms ramp, where the schematic's ratio is 0.53; the fault on the
extracted netlist is not run.
After a 1 us ramp the branch current overshoots before MR, RT and MT
follow, and the ratio reads 0.92 to 2.05 (``signoff run
signoff/bandgap.toml`` of 2026-12-26, 13:17 to 13:43).

The lowest supply from which the core starts at -40 C was found on the
extracted netlist by ramping VDD from 0 V in 1 ms to each supply from 1.10
to 1.60 V in steps of 50 mV, with ``signoff sim
signoff/coldstart_study.toml coldstart --samples 0 --corner CORNER --at
vdd=... --at ramp_us=1000`` on 2026-12-26 from 14:46 to 15:12, without
mismatch. The core counts as started when P is below 0.2 V 250 us after the
ramp, which at every corner came with the branch current above 1.01 uA.
Below that supply P stays at VDD, because the mirror and MR cannot carry
enough current into RT for MT to trip. The next column gives the lowest
supply from which VREF is within 1 % of its value after the same ramp to
1.8 V. Both are the lowest supply of the scan, so the true edge lies up to
50 mV lower. Every higher supply of the scan started, as did the 1.62 V and
1.8 V runs of the cold-start study (Bandgap reference note, section Cold
starts), so no 1 ms ramp to a scanned supply above the first start held
the core; 1 us ramps were not scanned below 1.62 V.

.. list-table:: Lowest supply of the scan from which the core starts at -40 C, extracted
   :header-rows: 1

   * - Process, resistors and capacitors
     - Core starts from
     - VREF within 1 % from
   * - tt
     - 1.30 V
     - 1.40 V
   * - ss, low
     - 1.40 V
     - 1.50 V
   * - ss, high
     - 1.40 V
     - 1.45 V
   * - ff, low
     - 1.25 V
     - 1.40 V
   * - ff, high
     - 1.25 V
     - 1.40 V
   * - sf, low
     - 1.40 V
     - 1.55 V
   * - sf, high
     - 1.35 V
     - 1.50 V
   * - fs, low
     - 1.25 V
     - 1.40 V
   * - fs, high
     - 1.25 V
     - 1.35 V

X preset
--------

MXD is an nfet diode drawn as four of M7's sixteen fingers with four times
RS7 in its source, so that M7 with its gate on MXD's carries four times
MXD's current at the same density and I RS. While P is high, SX joins X to
MXD's gate. X, with CC on it, is thus charged by RSU's current instead of by
the pair's difference current alone, and M7 conducts as soon as the
start-up lets go. The preset sits at M7's gate voltage for four times RSU's
current, above the final current. After a 1 us ramp P falls 11.5 to
21.3 us after the start, and the branch current peaks at 1.6 to 3.0 times
its final value within 3 us of that, before the loop brings X back; VREF
is within 1 % of its final value 20.6 to 31.2 us after the ramp (extracted
netlist, from the start-up bench's waveforms of the ``signoff run
signoff/bandgap.toml`` of 2026-12-26, 13:17 to 13:43).

Power-good and SF
-----------------

SF (pfet_01v8_lvt, 1/0.35 um) bypasses RF while its gate is low. Its
n-well is tied to VCORE, so that neither of its junctions is biased once
VREF has settled and no junction leakage flows through RF.

Two small comparators watch VA - VB. Each is an lvt pair (4/4 um) with its
own tail from G and an nfet mirror load drawn 5 to 6, so its output rises
when the input difference passes about 6 mV in one direction. A third
comparator watches M3's headroom. MHS, a pfet on G, feeds an nfet mirror
(MHD, MHQ, MHT) that draws about 0.2 uA, a copy of the core's current,
through RH (two 0.35 x 107 um units, about 1.6 MOhm) from VDD, so that node Q sits I RH below VDD. An nfet pair
(MHA on VCORE, MHB on Q) with a pfet mirror load compares VCORE with Q, and
the inverter MHP, MHN turns its output into HB, which is high while VCORE
is above Q. Each of the three signals discharges the delay capacitor CD
(2.4 pF) through its own nfet, and MD (three 1/20 um parts in series from
G) charges it. Two inverters drive SF's gate from CD, so SF opens only once
CD has charged without any of the three firing, and a fault restarts the
delay.

The headroom that the comparator asks for, VDD - VCORE above I RH, is a
ratio of two res_xhigh_po values times the PTAT current, so it follows
the threshold voltages only through MHS, which has no source resistor
while M3 has. Printed from the op bench's operating points of 2026-12-25
outside the benches, it is 0.30 V at tt, 27 C and 0.36 to 0.40 V at tt, ff
and fs, 125 C, against 0.58 V that M3 has at 1.8 V. On the start-up bench
M3's source-drain voltage is then at least 0.37 V when SF opens, and VREF
within 0.042 % of its final value.

The first headroom detector was a single lvt pfet against an nfet sink. Its trip moved from 0.07 to 0.58 V over the
corners, and at 125 C with the 1 ms ramp it let SF open at 1.42 V with
VCORE 1.1 % low (tt) and left VREF outside the 1 % band for milliseconds.
At 1.62 V and 125 C, M3 has about 0.4 V, which is at the trip, and at ff
with high resistors SF stays closed there. At 27 C and 1.62 V the
comparator holds SF closed at tt, ss, ff and sf although M3 is above the
trip: VDD - VCORE is 0.39 V against a trip of 0.28 to 0.30 V (the cold-start
study at 1.62 V in the Bandgap reference note, section Cold starts). VREF
is then right but unfiltered, and it follows VCORE only through RF and CF,
so it does not settle within 50 us (the Bandgap reference note, section
Corner crossings).

Testbenches
-----------

The testbenches are drawn in xschem and netlisted by ``make schematic``.
Each places the bandgap with 1 pF and no DC current on VREF, and a replica
of R1 (four units as R1 draws them) fed with 1 uA. R1's drop over the
replica's is the PTAT branch current in uA at the corner and temperature of
the run, mismatch of R1 aside. Every bench but the two cold-start benches
fails, and prints no figure but the branch current, when that current is
below 1.01 uA, a third of its nominal 3.03 uA; the cold-start benches print
the branch current for their rows to judge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Source
     - Figures
   * - op
     - ``xschem/tb_op.sch``
     - ``ibranch_ua``, ``va_vb_mv`` (fails above 3 mV), ``vref_v``,
       ``idd_ua``, ``vref_vcore_uv``
   * - tempsweep
     - ``xschem/tb_tempsweep.sch``, run by ``bench/tempsweep.tcl``
     - ``tempco_ppm`` by the box method, ``peak_c``, ``vref27_v``,
       ``tempco_vcore_ppm``, ``ibranch_min_ua``
   * - ac
     - ``xschem/tb_ac.sch``, with ``bench/psrr.tcl`` after it
     - ``psrr_db`` at VREF and ``psrr_vcore_db`` at 1 kHz
   * - loop
     - ``bench/loop.tcl``
     - ``dc_gain_db``, ``crossover_hz``, ``phase_margin_deg`` by
       Middlebrook's double injection at G, and ``ibranch_ua``
   * - noise
     - ``xschem/tb_noise.sch``, run by ``bench/noise.tcl``
     - ``vn_uvrms`` at VREF and ``vn_vcore_uvrms`` from 10 Hz to 100 kHz,
       ngspice's own totals ``vn_ngspice_uvrms`` and
       ``vn_vcore_ngspice_uvrms``, ``ibranch_ua``, ``replaced_resistors``
   * - startup
     - ``xschem/tb_startup.sch``, with ``bench/settle.tcl`` after it
     - ``settle_us`` and ``vcore_settle_us`` from the end of a VDD ramp of
       ``ramp_us``, ``sf_open_us``, and VREF's error
       ``vref_error_open_pct``, M3's source-drain voltage ``m3_vsd_open_v``
       and ``vdd_open_v`` when SF opens, and ``startup_ratio``, R1's drop
       where the start-up last lets go over its DC value
   * - dip
     - ``xschem/tb_dip.sch``, with ``bench/dip.tcl`` after it
     - ``settle_us`` after the dip, ``ibranch_after_ua``, and
       ``ibranch_dip_ua``, ``x_dip_v``, ``g_dip_v`` and ``vref_dip_v`` at
       the end of the dip
   * - coldop
     - ``xschem/tb_coldop.sch``
     - ``ibranch_ua``, ``p_v``, ``sfg_v`` and ``vref_v`` at the operating
       point that source stepping reaches by raising every source from 0 V
       through the start-up's hold; it fails on a point off the supply,
       with T, RT or VCORE outside the supply, or with P low and the core
       off after its Newton retry from a held start
   * - coldstart
     - ``xschem/tb_coldstart.sch``
     - ``ibranch_end_ua``, ``p_end_v``, ``sfg_end_v`` and ``vref_end_v``
       250 us after VDD has ramped from 0 V in ``ramp_us``, every node
       starting at 0 V

The loop bench opens G in a copy of the netlist that signoff hands it. A
device whose gate alone is on G (M1, M2, M3, M9, the replica, the
comparators' tails and MD) stays on the load side, and everything else on G
(M8 and M7) moves to the driver side. The temperature sweep solves one
operating point a degree from -40 to 125 C rather than running ngspice's DC
sweep, for the reason given below.

The kit's res_xhigh_po gives no thermal noise in ngspice, so the noise bench
runs on a copy of the netlist in which every res_xhigh_po unit is a plain
resistor of the unit's value at the run's corner and temperature, with its
capacitance to the substrate. The copy drops the unit's voltage coefficient,
which moves the operating point by less than shows in the branch current.
VDD is the input of two .noise runs, at VREF and at VCORE, and the bench
integrates each density spectrum itself. It takes each interval between
sweep points as a power law in f, which is exact for white and 1/f noise,
and fails when its integral and ngspice's own total part by more than
0.5 %. The two differ only because ngspice integrates each source on its
own, and on the bandgap they agree within 0.03 %. The replica of R1 in the
testbench keeps the kit's units, and its noise does not reach either
output. The box, PSRR, noise, branch current and loop arithmetic
have their own tests on synthetic circuits with hand values
(``tests/bench_box_test.tcl``, ``tests/bench_psrr_test.tcl``,
``tests/bench_noise_test.tcl``, ``tests/bench_loop_test.tcl``), and the decks' own checks are tested on the
bandgap and on stand-ins in ``tests/bandgap_bench_test.tcl``.

The start-up bench solves the DC operating point at 1.8 V first and takes
VREF there as the final value. It then ramps VDD from 0 V, with every node
starting at 0 V, in 1 us or 1 ms, and runs on for 250 us after the ramp.
``bench/settle.tcl`` finds the last sample after the ramp's end that lies
outside 1 % of the final value and interpolates where VREF enters the band
after it. The settling time runs from the ramp's end to that entry, and is
zero when VREF is inside the band from the ramp's end on. A run that ends
outside the band fails, and so does one in which SF is still closed at the
end. The bench also reads the last moment SF's gate rises through half of
VDD, and VREF's error, M3's source-drain voltage and VDD at that moment.
Two own rows hold SF's opening: M3 must have at least 0.25 V, and VREF's
error must be within 0.1 %, because what is left decays only with RF CF,
over milliseconds.

The dip bench starts the bandgap with a 1 us ramp, holds VDD at 1.8 V until
300 us, lowers it to 0.5 V in 1 us, holds it there for 200 us and raises
it to 1.8 V again in 1 us. At 0.5 V the branch current falls below 1 % of
its 3.03 uA within a few us, because 0.5 V is below the VBE that the PNPs
need to carry it. P goes high, MSU passes RSU's current into MXD and SX
joins X to MXD's gate, which is the state of a cold start, and M7 holds G
at ground. At the end of the dip X sits at 0.56 to 0.59 V at -40 C and
0.18 to 0.28 V at 125 C, and CC with it. CF discharges only slowly, so VREF
is still at 0.70 to 1.01 V at -40 C and 0.30 to 0.33 V at 125 C when VDD
returns (extracted netlist, from the dip bench's waveforms of the
``signoff run signoff/bandgap.toml`` of 2026-12-26, 13:17 to 13:43). The 200 us is
therefore many times what the core needs to stop, and a longer dip only
lowers VREF further on CF, which makes the restart look more like the cold
start that the start-up bench already covers. ``bench/dip.tcl`` checks that
the branch current was below 1 % of its nominal value over the last 5 us of
the dip, and fails otherwise, since such a run would not test a restart.
It then takes VREF's settling from the end of the return ramp as the start-up
bench does, and the branch current over the last 5 us of the run. Both are
own rows at every corner and temperature.

Both transient benches set reltol back to 1e-4 before the transient. At
1e-5, which the operating point needs, the 125 C runs took three to four
times longer for the same settling time (32.81 against 32.77 us at tt,
125 C in one trial). The settling search, the opening of SF and the dip's
restart check have their own tests on synthetic waveforms with hand values
in ``tests/bench_settle_test.tcl``: an exponential entering the band from
below and from above, a last excursion ending just before and just after
50 us, both edges of the band, a band taken about a DC value the run never
reaches, SF's gate pulsing twice, a dip whose branch current stays just
under or just over 1 % of nominal, and garbled and missing runs.

False operating points
~~~~~~~~~~~~~~~~~~~~~~

The kit's res_xhigh_po has a body resistance that grows with the voltage
across it through a term with a negative coefficient, so above about 90 V
across one unit its resistance turns negative, and far above that the
expression overflows. When ngspice's first Newton step from a poor start
throws a node of a resistor chain to kilovolts, the operating point can
settle there: in signoff's runs we saw the source node of M9 at -17 kV with
the OTA dead and the start-up holding the core at its trip, and VREF up to
0.6 mV off VCORE at the default reltol. Gmin stepping after a failed Newton
run printed overflow errors, which void a run. The benches therefore:

* start from a nodeset near the PTAT state for every node that hangs from
  gates or from devices that may start off,
* run with reltol of 1e-5 and up to 500 Newton steps (``[spice]`` of
  ``signoff/bandgap.toml``),
* judge each operating point by VA - VB, VREF - VCORE, the branch current
  and P, and solve a false one again with gmin of 1e-14, 1e-13 and 1e-11,
* in the temperature sweep, ramp VDD from 0 V where every gmin fails, and
  solve a point that is still false in a run of its own.

A point that no attempt solves fails the bench. P joined the judge after the
temperature sweep at ss took a point at -2 C with RT's nodes at -29 kV. MT
was off and the start-up held the core near its trip with VA - VB at
1.3 mV, under the 1.5 mV bound, and VREF 1.1 % low, which made the box
69 ppm/C. The nodeset now also holds the nodes of RT, RP and RH. With RF
drawn as 148 units the loop bench saw singular matrices at 27 C at ff, fs
and sf. A pivot threshold of 1e-2 instead of 1e-3 in ``signoff/bandgap.toml``
and a gmin of 1e-11 in the loop bench avoid them, and the latter moved the
DC loop gain at ff, 27 C by 0.02 dB.

The start remains fragile. When ngspice's first Newton step throws a node
of a resistor chain to about 1e90 V, the kit's res_xhigh_po overflows and
ngspice prints an error. ngspice then finds the true point by gmin
stepping, but signoff voids any run that printed an error. Which run this
strikes moves with every change to the start. With Q's nodeset at 1.55 V
instead of 1.5 V it struck sample 22 at tt, -40 C, and with every inner node
of every resistor chain in the nodeset, sample 29 at tt, 27 C, both through
RS7. The committed nodeset is one under which every run of
``signoff/bandgap.toml`` passes, and the runs are fixed, so CI sees the same.

Judging P has a side effect on the test with the OTA's inputs swapped. The
retry there now lands on the swapped loop's unstable balance, where VA - VB
is a few uV, so the op bench no longer fails. The two cases stay in as known
misses, and the loop bench, which reads the positive feedback from the
phase at the start of its sweep, fails on the same copy.

Results
-------

Every figure below is from ``signoff sim signoff/bandgap.toml BENCH
--schematic -j 3``, run for each bench on the schematic on 2026-12-26 from
13:44 to 14:48, five corners with their resistor and capacitor corners, at
-40, 27 and 125 C unless said otherwise, with CF of 20 pF, the power-good's
headroom comparator and the start-up with RSU.

.. list-table:: The specification's rows and our own, on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Best
   * - tempco, box from -40 to 125 C
     - at most 50 ppm/C
     - 20.73 ppm/C, peak at 43 C
     - sf
     - 17.98 ppm/C at tt, peak at 35 C
   * - spread, sigma / mean of 30 samples
     - at most 0.005
     - 0.00480
     - tt, 125 C
     - 0.00381 at tt, -40 C, of 28 samples
   * - noise at VREF, 10 Hz to 100 kHz
     - at most 80 uVrms
     - 62.64 uVrms
     - sf, -40 C
     - 31.39 uVrms at fs, 125 C
   * - current
     - at most 30 uA
     - 25.52 uA
     - ff, 125 C
     - 11.21 uA at ss, -40 C
   * - psrr at VREF, 1 kHz
     - at least 50 dB
     - 77.93 dB
     - fs, 125 C
     - 86.42 dB
   * - settling, 1 us and 1 ms ramps
     - at most 50 us
     - 36.50 us
     - ss, -40 C, 1 us ramp
     - 0 us on the 1 ms ramp at every point
   * - phase margin (own row)
     - at least 45 degrees
     - 69.31 degrees
     - ff, -40 C
     - 74.45 degrees at fs, 125 C
   * - DC loop gain (own row)
     - at least 20 dB
     - 22.89 dB
     - fs, 125 C
     - 41.04 dB
   * - branch current (own row)
     - at least 1.01 uA
     - 2.05 uA
     - ss, -40 C
     - 4.76 uA at ff, 125 C
   * - dip, settling after the dip (own row)
     - at most 50 us
     - 23.03 us
     - ss, -40 C
     - 15.42 us at ff, -40 C
   * - dip, branch current after it (own row)
     - at least 1.01 uA
     - 2.05 uA
     - ss, -40 C
     - 4.76 uA at ff, 125 C
   * - M3's source-drain voltage when SF opens (own row)
     - at least 0.25 V
     - 0.371 V
     - ff, 125 C, 1 ms ramp
     - 0.536 V
   * - VREF's error when SF opens (own row)
     - within 0.1 %
     - -0.051 %
     - ss, 125 C, 1 us ramp
     - 0.001 % at sf, -40 C, 1 ms ramp

The 30 samples of the spread row give sigma / mean of 0.00411 at 27 C and
0.00480 at 125 C. At -40 C two samples were voided: ngspice's Newton from
the nodeset did not converge within the configuration's 100 steps, and the
kit's res_xhigh_po overflowed in the gmin stepping after it. The other 28
give 0.00381. signoff therefore reports the schematic's spread row as not
measured; on the extracted netlist, which signoff signs off, all 90 samples
ran (the Bandgap reference note, section Layout). Each device added to the
circuit changes which random values the others draw, so each change of the
circuit is a new draw of the same spread, and 30 samples pin sigma only to
about 13 %. The 200-sample study outside CI will decide the margin.

The op bench's other figures, from the same run:

* VA - VB stays within 0.05 mV of zero at every corner and temperature.
  VREF at 27 C is 1.2251 V (sf) to 1.2280 V (fs), and 1.2273 V at tt.
* VDS - VDSsat is least for M5 at fs, 125 C (69 mV), for M9 at sf, -40 C
  (64 mV), for M3 at ff, 125 C (373 mV) and for M7 at sf, -40 C (423 mV).
  The first two are the thin margins that the sizing note foresaw, and the
  DC loop gain is least where M5's is. The op bench printed these margins
  from the devices' own VDSsat until the layout; it no longer does,
  because the extracted netlist renames the devices that it read.
* VREF - VCORE stays under 0.04 uV, so RF carries no current that shows.

The start-up bench's ``startup_ratio`` on the 1 ms ramp is 0.50 to 0.53
at -40 C, 0.41 to 0.44 at 27 C and 0.29 to 0.32 at 125 C. After a 1 us ramp
it is 0.88 to 0.93 at -40 C, 0.73 to 0.78 at 27 C and 0.39 to 0.60 at
125 C, because the preset drives the branch current past the trip before
the start-up lets go. After a 1 us ramp SF opens 60 to 134 us after the
start, with VREF within 0.051 % of its final value. On the 1 ms ramp SF
opens with VDD at 1.67 to 1.80 V, and at 125 C only once VDD has reached
1.67 to 1.74 V, where M3 has 0.37 to 0.44 V from source to drain.

The loop bench crosses over at 28.6 kHz with 70.8 degrees at tt, 27 C,
against the flow's 32.1 kHz and 68.2 degrees, 11 % lower, as the sizing
note's own loop-gain test found on the core alone (28.7 kHz). The psrr at
VCORE, before the filter, is 49.5 dB at fs, 125 C, and RF and CF add the
rest.

VREF's noise falls with temperature at every corner and is 62.64 uVrms at
sf, -40 C and 40.32 uVrms at tt, 27 C, against the flow's 64.00 and
42.04 uVrms. VCORE, before the filter, carries 161 uVrms (ss, -40 C) to
211 uVrms (sf, 125 C) in the same band, about 20 % below the flow's
227 uVrms at tt, 27 C. The difference is not traced yet. In the flow's
terms most of VCORE's noise comes from the OTA, whose noise the loop
shapes, and the schematic's loop crosses over about 11 % lower than the
flow's.

The tempco agrees with the flow: 17.98 ppm/C at tt and 20.73 ppm/C at sf
here, against the flow's 17.8 and 20.4 ppm/C on its sweep of the sized
core with an ideal loop, and 18.16 ppm/C from the flow's second simulation
with the OTA.

Settling
~~~~~~~~

While SF is closed, CF hangs on VCORE. M3's current charges it through
R2 and Q3, so once the loop holds the branch current VCORE settles with
(R2 + VT / I) CF. With the flow's first filter, CF of 36 pF and 118.2 MOhm,
that was about 6.6 us, and the start-up bench settled within 1 % in up to
59 us at ss. CF cannot be charged faster without a second path into VCORE,
which would have to let go without disturbing it, so we bounded CF
instead. The flow's filter choice now refuses any CF whose ln(100) R2 CF
exceeds 16 us, which allows 20.04 pF, and takes 20 pF with 217.3 MOhm at
the same noise target and nearly the same pole (36.6 Hz).

At tt, 27 C after a 1 us ramp, X charges through RSU for about 13 us while
the branch carries almost no current. At 14.1 us M7 conducts and P falls,
with the branch current at 0.77 of its final value and VREF at 0.01 V, and
the branch current peaks at 2.17 times its final value 3 us later. VREF,
on CF through SF, then rises and stays within 1 % of its final value from
21.4 us, 20.45 us after the ramp (the start-up bench's waveform of the
schematic run above). By hand, M3 at twice the final current, 6.06 uA,
charges CF to 1.21 V in CF V / I = 4.0 us, and the 1 % tail of
(R2 + VT / I) CF = 3.64 us adds ln(100) times that at most; the 7.3 us from
the release to the 1 % band lies between the two bounds of 4.0 and 20.8 us.

Open items
----------

On the schematic at the specification's five corners every row holds but
the spread row, which signoff reports as not measured, because two of its
samples at tt, -40 C were voided by an overflow in the kit's res_xhigh_po
model (section Results). At the corner crossings, which the Bandgap
reference note gives, the noise and settling rows are missed at ff with
high resistors, 125 C and 1.62 V, because the power-good holds SF closed
where M3's headroom equals its comparator's trip, and the loop run at fs
with low resistors and 27 C was voided by a failed gmin stepping. At
1.62 V SF stays closed at most corners although the core starts (the same
note, section Cold starts).
