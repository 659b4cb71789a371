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
through RF (81 units of 0.35 x 197.87 um) with CF to ground.

Start-up
--------

The start-up is not latched. A replica MR of the mirror (pfet_01v8,
4/12 um, gate on G, source on VDD) feeds RT (6.7 MOhm). While RT's voltage
is below the threshold of MT, RP (10 MOhm) holds node P high, and MSU pulls
G down. Once the core runs, MT pulls P to ground and MSU is off. The start-up
then takes about 0.35 uA: RP's 0.18 uA and the replica's current. A trip
built from a resistor and an nfet threshold cannot follow the PTAT current
over temperature, so its ratio to the final current falls from about 0.53
at -40 C to 0.33 at 125 C. The op bench prints this ratio at every corner
and temperature as ``startup_ratio``. It stays below 0.667, the branch
current with the PNP drawn 1:4, so that a core with that fault still starts.

X preset
--------

MSU pulls G through MXD, an nfet diode drawn as four of M7's sixteen
fingers with four times RS7 in its source, so that M7 with its gate on
MXD's carries four times MXD's current at the same density and I RS. While
P is high, SX joins X to MXD's gate. X, with CC on it, is thus charged by
the start-up's current instead of by the pair's difference current alone,
and M7 conducts as soon as the start-up lets go. MXD carries MSU's current,
which falls as the start-up lets go, so the preset sits near M7's gate
voltage at the trip rather than at the final current, and the loop takes
the rest of the step.

Power-good and SF
-----------------

SF (pfet_01v8_lvt, 1/0.35 um) bypasses RF while its gate is low. Its
n-well is tied to VCORE, so that neither of its junctions is biased once
VREF has settled and no junction leakage flows through RF.

Two small comparators watch VA - VB. Each is an lvt pair (4/4 um) with its
own tail from G and an nfet mirror load drawn 5 to 6, so its output rises
when the input difference passes about 6 mV in one direction. MH, an lvt
pfet from VDD with its gate on VCORE, against a sink MHR of some tens of nA,
watches M3's headroom, and an inverter makes its output high when the
headroom is lost. Each of the three signals discharges the delay capacitor
CD (2.4 pF) through its own nfet, and MD (three 1/20 um parts in series from
G) charges it. Two inverters drive SF's gate from CD, so SF opens only once
CD has charged without any of the three firing, and a fault restarts the
delay.

MH compares VDD - VCORE with its own VSG at a small current, about 0.3 to
0.4 V, rather than with M3's VDSsat plus I RS, about 0.2 V. It is the
stricter of the two and is met with margin at 1.8 V. It has not been
characterised over corners yet, and at 1.62 V it may hold SF closed at the
cold corners, which leaves VREF unfiltered but correct.

Testbenches
-----------

The testbenches are drawn in xschem and netlisted by ``make schematic``.
Each places the bandgap with 1 pF and no DC current on VREF, and a replica
of R1 (four units as R1 draws them) fed with 1 uA. R1's drop over the
replica's is the PTAT branch current in uA at the corner and temperature of
the run, mismatch of R1 aside. Every bench fails, and prints no figure but
the branch current, when that current is below 1.01 uA, a third of its
nominal 3.03 uA.

.. list-table::
   :header-rows: 1

   * - Bench
     - Source
     - Figures
   * - op
     - ``xschem/tb_op.sch``
     - ``ibranch_ua``, ``va_vb_mv`` (fails above 3 mV), ``vref_v``,
       ``idd_ua``, VDS - VDSsat of M5, M9, M3 and M7, ``vref_vcore_uv``,
       ``startup_ratio`` from a 1 us ramp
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

The loop bench opens G in a copy of the netlist that signoff hands it. A
device whose gate alone is on G (M1, M2, M3, M9, the replica, the
comparators' tails and MD) stays on the load side, and everything else on G
(M8, M7, MSU) moves to the driver side. The temperature sweep solves one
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
* judge each operating point by VA - VB, VREF - VCORE and the branch current,
  and solve a false one again with gmin of 1e-14, 1e-13 and 1e-11,
* in the temperature sweep, ramp VDD from 0 V where every gmin fails, and
  solve a point that is still false in a run of its own.

A point that no attempt solves fails the bench.

Results
-------

Every figure below is from ``signoff run signoff/bandgap.toml`` on the
schematic, on 2026-12-25, five corners with their resistor and capacitor
corners, at -40, 27 and 125 C unless said otherwise.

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
     - 0.00373
     - tt, 125 C
     - 0.00318 at tt, -40 C
   * - current
     - at most 30 uA
     - 24.79 uA
     - ff, 125 C
     - 10.82 uA at ss, -40 C
   * - noise at VREF, 10 Hz to 100 kHz
     - at most 80 uVrms
     - 62.64 uVrms
     - sf, -40 C
     - 31.39 uVrms at fs, 125 C
   * - psrr at VREF, 1 kHz
     - at least 50 dB
     - 77.88 dB
     - fs, 125 C
     - 85.98 dB at ss, 27 C
   * - phase margin (own row)
     - at least 45 degrees
     - 69.19 degrees
     - ff, -40 C
     - 74.35 degrees at fs, 125 C
   * - DC loop gain (own row)
     - at least 20 dB
     - 22.89 dB
     - fs, 125 C
     - 41.05 dB at sf, 27 C
   * - branch current (own row)
     - at least 1.01 uA
     - 2.05 uA
     - ss, -40 C
     - 4.76 uA at ff, 125 C

The op bench's other figures, from the same run:

* VA - VB stays within 0.05 mV of zero at every corner and temperature.
  VREF at 27 C is 1.2251 V (sf) to 1.2280 V (fs), and 1.2273 V at tt.
* VDS - VDSsat is least for M5 at fs, 125 C (69 mV), for M9 at sf, -40 C
  (64 mV), for M3 at ff, 125 C (373 mV) and for M7 at sf, -40 C (423 mV).
  The first two are the thin margins that the sizing note foresaw, and the
  DC loop gain is least where M5's is.
* VREF - VCORE stays under 0.3 uV, so RF carries no current that shows.
* ``startup_ratio`` is 0.53 to 0.55 at -40 C, 0.43 to 0.50 at 27 C and 0.33
  to 0.34 at 125 C, except 0.11 at ff, 125 C, where the start-up let go
  during the ramp, before VDD had reached 1.8 V.

The loop bench crosses over at 28.6 kHz with 70.7 degrees at tt, 27 C,
against the flow's 32.1 kHz and 68.2 degrees, 11 % lower, as the sizing
note's own loop-gain test found on the core alone (28.7 kHz). The psrr at
VCORE, before the filter, is 49.5 dB at fs, 125 C, and RF and CF add the
rest.

The noise row is from ``signoff sim signoff/bandgap.toml noise`` on the
same schematic, with RF of 217.3 MOhm and CF of 20 pF. VREF's noise falls
with temperature at every corner and is 62.64 uVrms at sf, -40 C and
40.32 uVrms at tt, 27 C, against the flow's 64.00 and 42.04 uVrms. VCORE,
before the filter, carries 161 uVrms (ss, -40 C) to 211 uVrms (sf, 125 C)
in the same band, about 20 % below the flow's 227 uVrms at tt, 27 C. The
difference is not traced yet. In the flow's terms most of VCORE's noise
comes from the OTA, whose noise the loop shapes, and the schematic's loop
crosses over about 11 % lower than the flow's.

The tempco agrees with the flow: 17.98 ppm/C at tt and 20.73 ppm/C at sf
here, against the flow's 17.8 and 20.4 ppm/C on its sweep of the sized
core with an ideal loop, and 18.16 ppm/C from the flow's second simulation
with the OTA.

Open items
----------

The start-up and supply-dip benches are not drawn yet, so the settling
row of the specification is not measured on the schematic. A first transient study of this schematic outside the benches
showed the cause that will set the settling row. While SF is closed, CF
(36 pF) hangs on VCORE, which only M3's current charges, and VCORE then
settles with R2 CF, about 6.7 us at tt and more at ss. At ss the study
entered the 1 % band about 60 us after a 1 us ramp, against the
specification's 50 us.
