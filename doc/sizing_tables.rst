.. Written by gmid/size.tcl from blocks/bandgap/roles.tcl and the tables of make gmid; do not edit.

.. list-table:: Device sizes at tt and 27 C
   :header-rows: 1

   * - Device
     - Kind
     - Role
     - ID (uA)
     - gm/ID
     - L (um)
     - W (um), fingers x width
     - W L (um2)
     - I RS as drawn
     - Noise at VREF, uVrms (budget)
     - Sigma at VREF, mV (budget)
     - Worst headroom
   * - M5
     - pfet_01v8_lvt
     - OTA input, on A
     - 1.52
     - 13
     - 16
     - 90.2, 10 x 9.02
     - 1443
     - none
     - 3.05 (7.0)
     - 2.590 (2.97)
     - pair, 79.04 mV at fs, 125 C
   * - M6
     - pfet_01v8_lvt
     - OTA input, on B
     - 1.52
     - 13
     - 16
     - 90.2, 10 x 9.02
     - 1443
     - none
     - 3.05 (7.0)
     - 2.590 (2.97)
     - none
   * - M10
     - nfet_01v8
     - first-stage load, diode side
     - 1.52
     - 22
     - 12
     - 81.04, 8 x 10.13
     - 972
     - 54.49 mV
     - 6.93 (10.0)
     - 0.895 (1.0)
     - none
   * - M11
     - nfet_01v8
     - first-stage load, output side
     - 1.52
     - 22
     - 12
     - 81.04, 8 x 10.13
     - 972
     - 54.49 mV
     - 6.93 (10.0)
     - 0.895 (1.0)
     - none
   * - M7
     - nfet_01v8
     - second stage
     - 3.03
     - 22
     - 12
     - 164.16, 16 x 10.26
     - 1970
     - 54.49 mV
     - 0.00 (none)
     - 0.000 (none)
     - second, 383.95 mV at sf, -40 C
   * - M1
     - pfet_01v8
     - branch source of Q1
     - 3.03
     - 15
     - 12
     - 127.62, 12 x 10.635
     - 1531
     - 54.49 mV
     - 1.03 (3.0)
     - 0.348 (0.6)
     - none
   * - M2
     - pfet_01v8
     - branch source of R1 and Q8
     - 3.03
     - 15
     - 12
     - 127.62, 12 x 10.635
     - 1531
     - 54.49 mV
     - 3.18 (6.0)
     - 1.073 (1.5)
     - none
   * - M3
     - pfet_01v8
     - source of R2 and Q3
     - 3.03
     - 15
     - 12
     - 127.62, 12 x 10.635
     - 1531
     - 54.49 mV
     - 2.15 (4.0)
     - 0.724 (1.3)
     - m3, 325.43 mV at ff, 125 C
   * - M8
     - pfet_01v8
     - mirror master, load of M7
     - 3.03
     - 15
     - 12
     - 127.62, 12 x 10.635
     - 1531
     - 54.49 mV
     - 0.00 (none)
     - 0.000 (none)
     - none
   * - M9
     - pfet_01v8
     - OTA tail
     - 3.03
     - 15
     - 12
     - 127.62, 12 x 10.635
     - 1531
     - 54.49 mV
     - 0.00 (none)
     - 0.000 (none)
     - tail, 30.00 mV at sf, -40 C

.. list-table:: Resistors, res_xhigh_po bodies, units of 4.5 kOhm
   :header-rows: 1

   * - Resistor
     - Value (kOhm)
     - Units
     - Width (um)
     - Body area (um2)
     - Sigma (%)
   * - R1
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - R2
     - 170.8
     - 38
     - 5.73
     - 2805
     - 0.088
   * - RS10
     - 35.97
     - 8
     - 5.73
     - 590
     - 0.191
   * - RS11
     - 35.97
     - 8
     - 5.73
     - 590
     - 0.191
   * - RS7
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RS1
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RS2
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RS3
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RS8
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RS9
     - 17.98
     - 4
     - 5.73
     - 295
     - 0.270
   * - RF
     - 1.168e+05
     - apart
     - 0.35
     - 7154
     - 0.055

.. list-table:: Capacitors and loop
   :header-rows: 1

   * - Item
     - Value
   * - CC
     - 44.35 pF, set at sf, 125 C
   * - CX at tt, 27 C
     - 53.52 pF: CC, 9.11 pF of gates (M7) and 0.07 pF of drains (M6, M11)
   * - crossover and phase margin, tt, 27 C
     - 32.1 kHz, 68.2 degrees at tt, 27 C
   * - crossover and phase margin, least phase margin
     - 32.0 kHz, 66.8 degrees at ss, 125 C
   * - crossover and phase margin, highest crossover
     - 40.0 kHz, 67.3 degrees at sf, 125 C
   * - poles at G and at the load diode, tt, 27 C
     - 119.6 kHz on 33.41 pF, 269.3 kHz on 9.01 pF
   * - poles at G and at the load diode, least phase margin
     - 113.3 kHz on 31.48 pF, 244.3 kHz on 8.79 pF
   * - gm5, A2, k at tt, 27 C
     - 19.70 uS, 1.214, 0.452
   * - CF
     - 35.00 pF, 17500 um2 of MIM
   * - RF
     - 116.8 MOhm, 16965 um2 of res_xhigh_po, pole 38.9 Hz, RF CF 4.09 ms

.. list-table:: Filters that keep the worst noise at VREF within 64.00 uVrms
   :header-rows: 1

   * - CF (pF)
     - RF (MOhm)
     - Pole (Hz)
     - RF area (um2)
     - CF area (um2)
     - Area (um2)
     - Worst noise (uVrms)
   * - 10.00
     - 438.3
     - 36.3
     - 63663
     - 5000
     - 68663
     - 64.00 at sf, -40 C
   * - 15.00
     - 282.9
     - 37.5
     - 41091
     - 7500
     - 48591
     - 64.00 at sf, -40 C
   * - 20.00
     - 208.7
     - 38.1
     - 30314
     - 10000
     - 40314
     - 64.00 at sf, -40 C
   * - 25.00
     - 165.4
     - 38.5
     - 24024
     - 12500
     - 36524
     - 63.99 at sf, -40 C
   * - 30.00
     - 136.9
     - 38.8
     - 19885
     - 15000
     - 34885
     - 63.99 at sf, -40 C
   * - 35.00 (chosen)
     - 116.8
     - 38.9
     - 16965
     - 17500
     - 34465
     - 63.99 at sf, -40 C
   * - 40.00
     - 101.9
     - 39.0
     - 14801
     - 20000
     - 34801
     - 63.98 at sf, -40 C
   * - 45.00
     - 90.3
     - 39.2
     - 13116
     - 22500
     - 35616
     - 63.99 at sf, -40 C
   * - 50.00
     - 81.1
     - 39.2
     - 11780
     - 25000
     - 36780
     - 63.98 at sf, -40 C
   * - 55.00
     - 73.6
     - 39.3
     - 10690
     - 27500
     - 38190
     - 63.98 at sf, -40 C
   * - 60.00
     - 67.4
     - 39.4
     - 9790
     - 30000
     - 39790
     - 63.97 at sf, -40 C

.. list-table:: Noise at VREF (at VCORE), uVrms from 10 Hz to 100 kHz
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 45.25 (206.46)
     - 41.44 (224.01)
     - 37.54 (246.06)
   * - ss
     - 42.29 (206.20)
     - 38.66 (225.38)
     - 35.08 (249.05)
   * - ff
     - 47.36 (205.67)
     - 43.53 (221.93)
     - 39.45 (242.54)
   * - sf
     - 63.99 (233.64)
     - 59.38 (245.16)
     - 53.71 (260.21)
   * - fs
     - 35.89 (197.91)
     - 32.98 (219.19)
     - 30.32 (244.72)

.. list-table:: Box tempco of the ideal-loop core with R2/R1 = 38 / 4
   :header-rows: 1

   * - Corner
     - Box (ppm/C)
     - Peak (C)
     - VREF at 27 C (V)
   * - tt
     - 19.3
     - 35
     - 1.2263
   * - ss
     - 20.9
     - 32
     - 1.2268
   * - ff
     - 17.9
     - 38
     - 1.2258
   * - sf
     - 18.9
     - 40
     - 1.2239
   * - fs
     - 21.1
     - 32
     - 1.2273

.. list-table:: Predicted totals against the budgets
   :header-rows: 1

   * - Figure
     - Predicted
     - Budget
     - Verdict
   * - mismatch, sigma of VREF
     - 4.66 mV
     - 6.25 mV
     - met
   * - noise at VREF, tt, 27 C
     - 41.44 uVrms
     - 64.00 uVrms
     - met
   * - noise at VREF, worst (sf, -40 C)
     - 63.99 uVrms
     - 64.00 uVrms
     - met
   * - noise at VCORE, tt, 27 C
     - 224.01 uVrms
     - none
     - not a limit
   * - supply current, tt and 27 C
     - 16.15 uA
     - 30.00 uA
     - met
   * - supply current, worst (ff, 125 C)
     - 24.77 uA
     - 30.00 uA
     - met
   * - box tempco of the core, tt, R2/R1 of least box 9.517
     - 17.9 ppm/C
     - none
     - not a limit
   * - box tempco of the core, worst with R2/R1 = 9.500 (fs)
     - 21.1 ppm/C
     - none
     - not a limit
   * - R2/R1 term of the sigma, at 5.73 um
     - 1.47 mV
     - 0.60 mV
     - not met
   * - phase margin, least at ss, 125 C
     - 66.8 degrees
     - 45 degrees
     - met
   * - headroom pair (M5), worst at fs, 125 C
     - 79.04 mV
     - 0 mV
     - met
   * - headroom second (M7), worst at sf, -40 C
     - 383.95 mV
     - 0 mV
     - met
   * - headroom m3 (M3), worst at ff, 125 C
     - 325.43 mV
     - 0 mV
     - met
   * - headroom m3 at 1.62 V, worst at ff, 125 C
     - 145.43 mV
     - 0 mV
     - met
   * - headroom tail (M9), worst at sf, -40 C
     - 30.00 mV
     - 0 mV
     - met

.. list-table:: Terms of the sigma of VREF
   :header-rows: 1

   * - Source
     - Sigma at VREF (mV)
   * - M5
     - 2.590
   * - M6
     - 2.590
   * - M10
     - 0.895
   * - M11
     - 0.895
   * - M7
     - 0.000
   * - M1
     - 0.348
   * - M2
     - 1.073
   * - M3
     - 0.724
   * - M8
     - 0.000
   * - M9
     - 0.000
   * - R2/R1
     - 1.470
   * - RS10
     - 0.796
   * - RS11
     - 0.796
   * - RS7
     - 0.000
   * - RS1
     - 0.316
   * - RS2
     - 0.973
   * - RS3
     - 0.657
   * - RS8
     - 0.000
   * - RS9
     - 0.000

.. list-table:: Terms of the noise, 10 Hz to 100 kHz
   :header-rows: 1

   * - Source
     - tt, 27 C, at VCORE (uVrms)
     - tt, 27 C, at VREF (uVrms)
     - sf, -40 C, at VCORE (uVrms)
     - sf, -40 C, at VREF (uVrms)
   * - PNP
     - 107.71
     - 38.36
     - 164.23
     - 62.27
   * - Q3
     - 8.62
     - 3.07
     - 13.23
     - 5.02
   * - M5
     - 79.93
     - 3.05
     - 69.04
     - 2.76
   * - M6
     - 79.93
     - 3.05
     - 69.04
     - 2.76
   * - M10
     - 74.74
     - 6.94
     - 64.01
     - 6.48
   * - M11
     - 74.74
     - 6.94
     - 64.01
     - 6.48
   * - M7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - M1
     - 11.99
     - 1.03
     - 10.54
     - 0.91
   * - M2
     - 36.94
     - 3.18
     - 32.46
     - 2.81
   * - M3
     - 24.94
     - 2.15
     - 21.92
     - 1.90
   * - M8
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - M9
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - resistors
     - 111.45
     - 2.53
     - 89.82
     - 2.04
   * - RF
     - 0.00
     - 9.97
     - 0.00
     - 8.79

