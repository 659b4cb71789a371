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
     - 3.01 (7.0)
     - 2.628 (2.97)
     - pair, 79.11 mV at fs, 125 C
   * - M6
     - pfet_01v8_lvt
     - OTA input, on B
     - 1.52
     - 13
     - 16
     - 90.2, 10 x 9.02
     - 1443
     - none
     - 3.01 (7.0)
     - 2.628 (2.97)
     - none
   * - M10
     - nfet_01v8
     - first-stage load, diode side
     - 1.52
     - 22
     - 12
     - 81.08, 8 x 10.135
     - 973
     - 54.49 mV
     - 6.87 (10.0)
     - 0.908 (1.0)
     - none
   * - M11
     - nfet_01v8
     - first-stage load, output side
     - 1.52
     - 22
     - 12
     - 81.08, 8 x 10.135
     - 973
     - 54.49 mV
     - 6.87 (10.0)
     - 0.908 (1.0)
     - none
   * - M7
     - nfet_01v8
     - second stage
     - 3.03
     - 22
     - 12
     - 164.24, 16 x 10.265
     - 1971
     - 54.49 mV
     - 0.00 (none)
     - 0.000 (none)
     - second, 383.93 mV at sf, -40 C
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
     - 0.353 (0.6)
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
     - 3.16 (6.0)
     - 1.088 (1.5)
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
     - 2.13 (4.0)
     - 0.735 (1.3)
     - m3, 314.97 mV at ff, 125 C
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
     - tail, 29.98 mV at sf, -40 C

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
     - 173.4
     - 39, one of 7.230 um
     - 5.73
     - 2846
     - 0.087
   * - RS10
     - 35.96
     - 8
     - 5.73
     - 590
     - 0.191
   * - RS11
     - 35.96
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
     - 2.173e+05
     - apart
     - 0.35
     - 13310
     - 0.040

.. list-table:: Capacitors and loop
   :header-rows: 1

   * - Item
     - Value
   * - CC
     - 44.36 pF, set at sf, 125 C
   * - CX at tt, 27 C
     - 53.54 pF: CC, 9.11 pF of gates (M7) and 0.07 pF of drains (M6, M11)
   * - crossover and phase margin, tt, 27 C
     - 32.1 kHz, 68.2 degrees at tt, 27 C
   * - crossover and phase margin, least phase margin
     - 32.0 kHz, 66.8 degrees at ss, 125 C
   * - crossover and phase margin, highest crossover
     - 40.0 kHz, 67.3 degrees at sf, 125 C
   * - poles at G and at the load diode, tt, 27 C
     - 119.7 kHz on 33.41 pF, 269.2 kHz on 9.01 pF
   * - poles at G and at the load diode, least phase margin
     - 113.4 kHz on 31.48 pF, 244.3 kHz on 8.79 pF
   * - gm5, A2, k at tt, 27 C
     - 19.70 uS, 1.214, 0.452
   * - CF
     - 20.00 pF, 10000 um2 of MIM
   * - RF
     - 217.3 MOhm, 31563 um2 of res_xhigh_po, pole 36.6 Hz, RF CF 4.35 ms

.. list-table:: Filters that keep the worst noise at VREF within 64.00 uVrms, with ln(100) R2 CF within 16.00 us (CF at most 20.04 pF)
   :header-rows: 1

   * - CF (pF)
     - RF (MOhm)
     - Pole (Hz)
     - RF area (um2)
     - CF area (um2)
     - Area (um2)
     - Worst noise (uVrms)
   * - 10.00
     - 455.7
     - 34.9
     - 66190
     - 5000
     - 71190
     - 64.00 at sf, -40 C
   * - 15.00
     - 294.4
     - 36.0
     - 42762
     - 7500
     - 50262
     - 64.00 at sf, -40 C
   * - 20.00 (chosen)
     - 217.3
     - 36.6
     - 31563
     - 10000
     - 41563
     - 64.00 at sf, -40 C

.. list-table:: Noise at VREF (at VCORE), uVrms from 10 Hz to 100 kHz
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 45.57 (209.40)
     - 42.04 (227.20)
     - 38.56 (249.55)
   * - ss
     - 42.67 (209.14)
     - 39.34 (228.59)
     - 36.20 (252.58)
   * - ff
     - 47.64 (208.60)
     - 44.07 (225.10)
     - 40.39 (245.98)
   * - sf
     - 64.00 (236.97)
     - 59.59 (248.65)
     - 54.24 (263.90)
   * - fs
     - 36.43 (200.73)
     - 33.85 (222.31)
     - 31.67 (248.18)

.. list-table:: R2/R1 as it can be drawn, against the least box of 17.81 ppm/C at 9.6436 on the sized core's tt sweep
   :header-rows: 1

   * - Choice
     - R2/R1
     - Box at tt (ppm/C)
     - Array area (um2)
     - Verdict
   * - R1 4 units, R2 39 units
     - 9.7500
     - 25.93
     - 14543
     - not within 1 ppm/C
   * - R1 8 units, R2 77 units
     - 9.6250
     - 19.30
     - 21504
     - not within 1 ppm/C
   * - R1 4 units, R2 38 units and one of 7.230 um
     - 9.6435
     - 17.81
     - 14543
     - within 1 ppm/C, taken
   * - R1 12 units, R2 116 units
     - 
     - 
     - 
     - not drawable: res_array: parameter 'units' = 248 is outside 1 to 200

.. list-table:: Box tempco of the core with the sized M1, M2 and M3 and R2/R1 = 9.6435
   :header-rows: 1

   * - Corner
     - Box (ppm/C)
     - Peak (C)
     - VREF at 27 C (V)
     - M3 over M1 at -40, 27, 125 C
   * - tt
     - 17.8
     - 38
     - 1.2274
     - 0.9878, 0.9877, 0.9877
   * - ss
     - 19.7
     - 34
     - 1.2277
     - 0.9874, 0.9873, 0.9873
   * - ff
     - 19.3
     - 42
     - 1.2272
     - 0.9883, 0.9882, 0.9881
   * - sf
     - 20.4
     - 44
     - 1.2253
     - 0.9883, 0.9882, 0.9882
   * - fs
     - 20.0
     - 34
     - 1.2281
     - 0.9874, 0.9873, 0.9872

.. list-table:: Predicted totals against the budgets
   :header-rows: 1

   * - Figure
     - Predicted
     - Budget
     - Verdict
   * - mismatch, sigma of VREF
     - 4.73 mV
     - 6.25 mV
     - met
   * - noise at VREF, tt, 27 C
     - 42.04 uVrms
     - 64.00 uVrms
     - met
   * - noise at VREF, worst (sf, -40 C)
     - 64.00 uVrms
     - 64.00 uVrms
     - met
   * - noise at VCORE, tt, 27 C
     - 227.20 uVrms
     - none
     - not a limit
   * - supply current, tt and 27 C
     - 16.15 uA
     - 30.00 uA
     - met
   * - supply current, worst (ff, 125 C)
     - 24.79 uA
     - 30.00 uA
     - met
   * - box tempco of the sized core, tt, R2/R1 of least box 9.6436
     - 17.8 ppm/C
     - none
     - not a limit
   * - box tempco of the sized core, worst with R2/R1 = 9.6435 (sf)
     - 20.4 ppm/C
     - none
     - not a limit
   * - R2/R1 term of the sigma, at 5.73 um
     - 1.49 mV
     - 0.60 mV
     - not met
   * - phase margin, least at ss, 125 C
     - 66.8 degrees
     - 45 degrees
     - met
   * - headroom pair (M5), worst at fs, 125 C
     - 79.11 mV
     - 0 mV
     - met
   * - headroom second (M7), worst at sf, -40 C
     - 383.93 mV
     - 0 mV
     - met
   * - headroom m3 (M3), worst at ff, 125 C
     - 314.97 mV
     - 0 mV
     - met
   * - headroom m3 at 1.62 V, worst at ff, 125 C
     - 134.97 mV
     - 0 mV
     - met
   * - headroom tail (M9), worst at sf, -40 C
     - 29.98 mV
     - 0 mV
     - met

.. list-table:: Terms of the sigma of VREF
   :header-rows: 1

   * - Source
     - Sigma at VREF (mV)
   * - M5
     - 2.628
   * - M6
     - 2.628
   * - M10
     - 0.908
   * - M11
     - 0.908
   * - M7
     - 0.000
   * - M1
     - 0.353
   * - M2
     - 1.088
   * - M3
     - 0.735
   * - M8
     - 0.000
   * - M9
     - 0.000
   * - R2/R1
     - 1.491
   * - RS10
     - 0.807
   * - RS11
     - 0.807
   * - RS7
     - 0.000
   * - RS1
     - 0.320
   * - RS2
     - 0.987
   * - RS3
     - 0.666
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
     - 109.25
     - 38.10
     - 166.58
     - 61.84
   * - Q3
     - 8.62
     - 3.01
     - 13.23
     - 4.91
   * - M5
     - 81.08
     - 3.01
     - 70.03
     - 2.72
   * - M6
     - 81.08
     - 3.01
     - 70.03
     - 2.72
   * - M10
     - 75.81
     - 6.88
     - 64.92
     - 6.42
   * - M11
     - 75.81
     - 6.88
     - 64.92
     - 6.42
   * - M7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - M1
     - 12.17
     - 1.03
     - 10.69
     - 0.90
   * - M2
     - 37.46
     - 3.16
     - 32.92
     - 2.79
   * - M3
     - 25.30
     - 2.13
     - 22.23
     - 1.88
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
     - 113.03
     - 2.47
     - 91.10
     - 1.99
   * - RF
     - 0.00
     - 13.11
     - 0.00
     - 11.56

