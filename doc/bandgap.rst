Bandgap reference
=================

The bandgap is a low-noise voltage reference for SKY130 that runs from a
1.8 V supply between -40 and 125 C. A PTAT current, set by the delta-VBE of a
1:8 pnp_05v5 array across R1, is held by an OTA that keeps VA equal to VB,
and M3 mirrors it into R2 and Q3 to give VCORE. VCORE reaches the output
VREF through RF and CF, a filter of about 118 MOhm and 36 pF that removes
most of the core's noise. VREF drives gate loads only. A start-up pulls the
mirror's gate G down until the core runs. SF bypasses RF during start-up,
and a power-good opens it once VA - VB and M3's headroom have held for a
delay. At tt, 27 C, VREF is 1.2273 V and the block takes 15.9 uA in the run
below.

Corner crossings
----------------

The specification's five corners pair each process corner with one
resistor and one capacitor corner, but its ranges also allow the other
pairings. Before the corners are closed, we run the op bench once at the
crossings that those corners do not hold:

* ss devices with low resistors at -40 C,
* ff devices with high resistors at 125 C and a 1.62 V supply,
* sf devices with high resistors, and fs devices with low resistors, each
  at -40, 27 and 125 C.

The other crossings are at 1.8 V. Each process corner keeps its own
capacitor corner, except ss with low resistors. The MIM corner reaches only
the start-up ramp there, and we ran both capacitor corners and take the low
one, which gave the higher start-up ratio. Because signoff refuses an
analog configuration without a typical corner, tt at 27 C is run alongside
as a reference.

The figures below are from ``taskset -c 4,5 make crossings`` on 2026-12-25,
which netlists the schematic and runs
``signoff sim signoff/crossings.toml op --schematic``. They are on the
schematic, without mismatch, and only the op bench was run. The margins are
VDS - VDSsat of the devices with the least headroom, and the start-up ratio
is R1's drop where the start-up lets go over its final value, on a 1 us
ramp.

.. list-table:: Op bench at the crossings, schematic
   :header-rows: 1

   * - Process, R, C
     - VDD (V)
     - Temp (C)
     - ibranch (uA)
     - VREF (V)
     - VA - VB (mV)
     - IDD (uA)
     - M5, M9, M3, M7 margin (mV)
     - VREF - VCORE (uV)
     - Start-up ratio
   * - tt
     - 1.8
     - 27
     - 3.031
     - 1.2273
     - 0.004
     - 15.92
     - 563, 387, 426, 516
     - 0.010
     - 0.434
   * - ss, low, low
     - 1.8
     - -40
     - 2.765
     - 1.2242
     - 0.012
     - 14.57
     - 847, 113, 457, 449
     - 0.003
     - 0.565
   * - ss, low, high
     - 1.8
     - -40
     - 2.765
     - 1.2242
     - 0.012
     - 14.57
     - 847, 113, 457, 449
     - 0.003
     - 0.560
   * - ff, high, low
     - 1.62
     - 125
     - 3.514
     - 1.2223
     - 0.001
     - 18.31
     - 170, 569, 208, 425
     - 0.011
     - 0.158
   * - sf, high, high
     - 1.8
     - -40
     - 2.043
     - 1.2211
     - 0.014
     - 10.80
     - 944, 89, 469, 442
     - -0.013
     - 0.504
   * - sf, high, high
     - 1.8
     - 27
     - 2.634
     - 1.2247
     - 0.006
     - 13.83
     - 730, 273, 433, 490
     - 0.002
     - 0.415
   * - sf, high, high
     - 1.8
     - 125
     - 3.512
     - 1.2211
     - 0.001
     - 18.30
     - 407, 543, 389, 558
     - 0.001
     - 0.356
   * - fs, low, low
     - 1.8
     - -40
     - 2.765
     - 1.2248
     - 0.008
     - 14.62
     - 605, 327, 457, 496
     - 0.008
     - 0.561
   * - fs, low, low
     - 1.8
     - 27
     - 3.566
     - 1.2284
     - 0.003
     - 18.72
     - 389, 501, 419, 539
     - 0.114
     - 0.455
   * - fs, low, low
     - 1.8
     - 125
     - 4.763
     - 1.2256
     - -0.039
     - 24.80
     - 62, 757, 371, 599
     - 0.002
     - 0.347

The core started and regulated at all ten points. The branch current
stayed at 2.04 uA or more against the 1.01 uA that the bench needs, VA - VB
within 0.04 mV of zero against its 3 mV, and the start-up let go in each
ramp. The current row, at most 30 uA, is met with 24.80 uA at fs with low
resistors and 125 C, where the low resistors raise the branch current to
4.76 uA. Our own branch current row is met with 2.04 uA at sf with high
resistors and -40 C. Both are within 0.01 uA of the worst figures at the
specification's corners, as the Results section of the bandgap schematic
note gives them from its own signoff run.

Against that run, the crossings come closer to a bound in three places:

* M5's margin is 62 mV at fs with low resistors and 125 C, against 69 mV at
  fs, 125 C. The loop gain is least where M5's margin is, and the loop
  bench was not run at the crossings.
* The start-up ratio reaches 0.565 at ss with low resistors and -40 C,
  against 0.55 at most. It stays below the 0.667 of a core with its PNP
  drawn 1:4.
* M3's margin at ff, 125 C and 1.62 V is 208 mV. The gm/ID flow predicted
  135 mV of M3 headroom there, 180 mV under its 315 mV at 1.8 V. At ff,
  125 C and 1.8 V the op bench reads 373 mV, 58 mV more than the flow,
  because the flow's VDSsat of 2 / (gm/ID) is pessimistic. The other 15 mV
  or so comes from the high resistors, which lower the branch current from
  4.76 to 3.51 uA and with it M3's VDSsat and source drop.

At ff, 125 C and 1.62 V the start-up lets go at 0.16 of the final branch
current, and the loop takes the rest. The op bench does not show when the
power-good opens SF. The schematic note warns that at 1.62 V it may hold
SF closed at the cold corners. That is not covered here, and the one
crossing at 1.62 V is hot.

At fs with low resistors and 27 C, the first Newton run met a singular
matrix, and ngspice's own gmin stepping then found a point that passed the
bench's checks for a false operating point. VREF - VCORE is 0.11 uV
there, about ten times the largest of the other runs, but still far below
the 0.5 mV that the bench would take for a false point.
