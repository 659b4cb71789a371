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
     - 6.92 (10.0)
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
     - 6.92 (10.0)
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
     - second, 383.69 mV at sf, -40 C
   * - M1
     - pfet_01v8
     - branch source of Q1
     - 3.03
     - 15
     - 8
     - 85.08, 8 x 10.635
     - 681
     - 54.49 mV
     - 1.49 (3.0)
     - 0.522 (0.6)
     - none
   * - M2
     - pfet_01v8
     - branch source of R1 and Q8
     - 3.03
     - 15
     - 8
     - 85.08, 8 x 10.635
     - 681
     - 54.49 mV
     - 4.59 (6.0)
     - 1.609 (2.0)
     - none
   * - M3
     - pfet_01v8
     - source of R2 and Q3
     - 3.03
     - 15
     - 8
     - 85.08, 8 x 10.635
     - 681
     - 54.49 mV
     - 3.10 (4.0)
     - 1.086 (1.3)
     - m3, 325.44 mV at ff, 125 C
   * - M8
     - pfet_01v8
     - mirror master, load of M7
     - 3.03
     - 15
     - 8
     - 85.08, 8 x 10.635
     - 681
     - 54.49 mV
     - 0.00 (none)
     - 0.000 (none)
     - none
   * - M9
     - pfet_01v8
     - OTA tail
     - 3.03
     - 15
     - 8
     - 85.08, 8 x 10.635
     - 681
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
     - 1.174e+05
     - apart
     - 0.35
     - 7191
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
     - 32.1 kHz, 76.4 degrees at tt, 27 C
   * - crossover and phase margin, least phase margin
     - 32.0 kHz, 75.4 degrees at ss, 125 C
   * - crossover and phase margin, highest crossover
     - 40.0 kHz, 75.8 degrees at sf, 125 C
   * - poles at G and at the load diode, tt, 27 C
     - 268.2 kHz on 14.91 pF, 269.3 kHz on 9.01 pF
   * - poles at G and at the load diode, least phase margin
     - 254.0 kHz on 14.04 pF, 244.3 kHz on 8.79 pF
   * - gm5, A2, k at tt, 27 C
     - 19.70 uS, 1.214, 0.452
   * - CF
     - 35.00 pF, 17500 um2 of MIM
   * - RF
     - 117.4 MOhm, 17052 um2 of res_xhigh_po, pole 38.7 Hz, RF CF 4.11 ms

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
     - 440.4
     - 36.1
     - 63968
     - 5000
     - 68968
     - 64.00 at sf, -40 C
   * - 15.00
     - 284.2
     - 37.3
     - 41280
     - 7500
     - 48780
     - 64.00 at sf, -40 C
   * - 20.00
     - 209.7
     - 37.9
     - 30459
     - 10000
     - 40459
     - 64.00 at sf, -40 C
   * - 25.00
     - 166.2
     - 38.3
     - 24141
     - 12500
     - 36641
     - 63.99 at sf, -40 C
   * - 30.00
     - 137.6
     - 38.6
     - 19986
     - 15000
     - 34986
     - 63.99 at sf, -40 C
   * - 35.00 (chosen)
     - 117.4
     - 38.7
     - 17052
     - 17500
     - 34552
     - 63.99 at sf, -40 C
   * - 40.00
     - 102.4
     - 38.9
     - 14874
     - 20000
     - 34874
     - 63.98 at sf, -40 C
   * - 45.00
     - 90.7
     - 39.0
     - 13174
     - 22500
     - 35674
     - 64.00 at sf, -40 C
   * - 50.00
     - 81.5
     - 39.1
     - 11838
     - 25000
     - 36838
     - 63.98 at sf, -40 C
   * - 55.00
     - 74.0
     - 39.1
     - 10748
     - 27500
     - 38248
     - 63.97 at sf, -40 C
   * - 60.00
     - 67.7
     - 39.2
     - 9833
     - 30000
     - 39833
     - 63.98 at sf, -40 C

.. list-table:: Noise at VREF (at VCORE), uVrms from 10 Hz to 100 kHz
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 45.32 (206.73)
     - 41.58 (224.32)
     - 37.78 (246.44)
   * - ss
     - 42.37 (206.47)
     - 38.82 (225.69)
     - 35.34 (249.42)
   * - ff
     - 47.42 (205.94)
     - 43.66 (222.25)
     - 39.67 (242.92)
   * - sf
     - 63.99 (233.87)
     - 59.43 (245.45)
     - 53.83 (260.57)
   * - fs
     - 36.02 (198.19)
     - 33.19 (219.51)
     - 30.64 (245.10)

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
     - 4.90 mV
     - 6.25 mV
     - met
   * - noise at VREF, tt, 27 C
     - 41.58 uVrms
     - 64.00 uVrms
     - met
   * - noise at VREF, worst (sf, -40 C)
     - 63.99 uVrms
     - 64.00 uVrms
     - met
   * - noise at VCORE, tt, 27 C
     - 224.32 uVrms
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
     - 75.4 degrees
     - 45 degrees
     - met
   * - headroom pair (M5), worst at fs, 125 C
     - 79.04 mV
     - 0 mV
     - met
   * - headroom second (M7), worst at sf, -40 C
     - 383.69 mV
     - 0 mV
     - met
   * - headroom m3 (M3), worst at ff, 125 C
     - 325.44 mV
     - 0 mV
     - met
   * - headroom m3 at 1.62 V, worst at ff, 125 C
     - 145.44 mV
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
     - 0.522
   * - M2
     - 1.609
   * - M3
     - 1.086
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
     - 38.29
     - 164.23
     - 62.16
   * - Q3
     - 8.62
     - 3.07
     - 13.23
     - 5.01
   * - M5
     - 79.93
     - 3.05
     - 69.04
     - 2.75
   * - M6
     - 79.93
     - 3.05
     - 69.04
     - 2.75
   * - M10
     - 74.74
     - 6.93
     - 64.01
     - 6.47
   * - M11
     - 74.74
     - 6.93
     - 64.01
     - 6.47
   * - M7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - M1
     - 12.39
     - 1.49
     - 10.89
     - 1.32
   * - M2
     - 38.14
     - 4.59
     - 33.53
     - 4.05
   * - M3
     - 25.76
     - 3.10
     - 22.64
     - 2.74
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
     - 2.52
     - 89.82
     - 2.03
   * - RF
     - 0.00
     - 9.97
     - 0.00
     - 8.78

