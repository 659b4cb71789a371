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
delay. At tt, 27 C, VREF is 1.2273 V and the block takes 16.4 uA in the
crossing run below. The schematic and its benches are described in the
bandgap schematic note.

Corner crossings
----------------

The specification's five corners pair each process corner with one
resistor and one capacitor corner, but its ranges also allow the other
pairings. Before the corners are closed, we run the op bench once at the
crossings that those corners do not hold, and the loop and noise benches
with it:

* ss devices with low resistors at -40 C,
* ff devices with high resistors at 125 C and a 1.62 V supply,
* sf devices with high resistors, and fs devices with low resistors, each
  at -40, 27 and 125 C.

The other crossings are at 1.8 V. Each process corner keeps its own
capacitor corner, except ss with low resistors. The MIM corner reaches only
the start-up ramp and the loop there, and we ran both capacitor corners and
take the low one, which gave the higher start-up ratio. Because signoff
refuses an analog configuration without a typical corner, tt at 27 C is run
alongside as a reference.

The figures below are from ``taskset -c 0,1 make crossings`` on 2026-12-25,
on the schematic with the headroom comparator of the power-good, which
netlists the schematic and runs ``signoff sim signoff/crossings.toml`` for
the op, loop and noise benches. They are without mismatch. The margins are
VDS - VDSsat of the devices with the least headroom, and the start-up ratio
is R1's drop where the start-up lets go over its final value, on a 1 us
ramp.

.. list-table:: Op, loop and noise benches at the crossings, schematic
   :header-rows: 1

   * - Process, R, C
     - VDD (V)
     - Temp (C)
     - ibranch (uA)
     - VREF (V)
     - VA - VB (mV)
     - IDD (uA)
     - M5, M9, M3, M7 margin (mV)
     - Start-up ratio
     - Phase margin (degrees)
     - DC loop gain (dB)
     - Noise at VREF (uVrms)
   * - tt
     - 1.8
     - 27
     - 3.031
     - 1.2273
     - 0.004
     - 16.44
     - 563, 387, 426, 516
     - 0.432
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
     - 847, 113, 457, 449
     - 0.564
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
     - 847, 113, 457, 449
     - 0.560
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
     - 170, 569, 208, 425
     - 0.165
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
     - 944, 89, 469, 442
     - 0.499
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
     - 730, 273, 433, 490
     - 0.415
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
     - 407, 543, 389, 558
     - 0.352
     - 71.7
     - 41.1
     - 52.3
   * - fs, low, low
     - 1.8
     - -40
     - 2.766
     - 1.2248
     - 0.008
     - 15.13
     - 605, 327, 457, 496
     - 0.561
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
     - 389, 501, 419, 539
     - 0.456
     - 69.8
     - 39.9
     - 32.6
   * - fs, low, low
     - 1.8
     - 125
     - 4.763
     - 1.2256
     - -0.039
     - 25.55
     - 62, 757, 371, 599
     - 0.347
     - 76.0
     - 21.4
     - 31.5

The core started and regulated at all ten points. The branch current
stayed at 2.04 uA or more against the 1.01 uA that the benches need, and
VA - VB within 0.04 mV of zero. The current row, at most 30 uA, is met with
25.55 uA at fs with low resistors and 125 C, where the low resistors raise
the branch current to 4.76 uA. The phase margin is at least 68.2 degrees
and the DC loop gain at least 21.4 dB, at fs with low resistors and 125 C,
where M5 keeps only 62 mV above VDSsat. That is the thinnest margin of the
block, 1.4 dB above our own row of 20 dB.

The noise row is missed at ff with high resistors, 125 C and 1.62 V, with
175.1 uVrms against 80 uVrms. VREF is right there (1.2223 V), but SF stays
closed: VDD - VCORE is 0.398 V, and the power-good's headroom comparator
asks for 0.399 V at that corner, so VREF carries VCORE's noise unfiltered.
A lower trip would open SF there, but on a 1 ms ramp at 125 C and 1.8 V it
would also open SF with M3's source-drain voltage near 0.26 V, where VCORE
is still about 0.08 % low by interpolation between the start-up runs at
125 C, against our own rows of 0.25 V and 0.1 %. The trip spreads over the
corners because MHS, which sets the comparator's current, has no source
resistor while M3 has, and a degenerated copy of M3 in its place would
remove that part. That has not been tried, and the case stays listed in
``signoff/pending``.

The start-up ratio reaches 0.564 at ss with low resistors and -40 C, below
the 0.667 of a core with its PNP drawn 1:4. At ff, 125 C and 1.62 V the
start-up lets go at 0.165 of the final branch current, during the ramp, and
the loop takes the rest. M3's margin there is 208 mV, against the gm/ID
flow's 135 mV of headroom, because the flow's VDSsat of 2 / (gm/ID) is
pessimistic.
