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
     - 3.04 (7.0)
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
     - 3.04 (7.0)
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
     - 6.92 (10.0)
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
     - 6.92 (10.0)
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
     - 3.18 (6.0)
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
     - 2.15 (4.0)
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
     - 1.182e+05
     - apart
     - 0.35
     - 7240
     - 0.055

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
     - 36.00 pF, 18000 um2 of MIM
   * - RF
     - 118.2 MOhm, 17169 um2 of res_xhigh_po, pole 37.4 Hz, RF CF 4.26 ms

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
   * - 20.00
     - 217.3
     - 36.6
     - 31563
     - 10000
     - 41563
     - 64.00 at sf, -40 C
   * - 25.00
     - 172.2
     - 37.0
     - 25012
     - 12500
     - 37512
     - 64.00 at sf, -40 C
   * - 30.00
     - 142.6
     - 37.2
     - 20713
     - 15000
     - 35713
     - 64.00 at sf, -40 C
   * - 35.00
     - 121.7
     - 37.4
     - 17677
     - 17500
     - 35177
     - 63.99 at sf, -40 C
   * - 36.00 (chosen)
     - 118.2
     - 37.4
     - 17169
     - 18000
     - 35169
     - 64.00 at sf, -40 C
   * - 40.00
     - 106.1
     - 37.5
     - 15411
     - 20000
     - 35411
     - 64.00 at sf, -40 C
   * - 45.00
     - 94.1
     - 37.6
     - 13668
     - 22500
     - 36168
     - 63.99 at sf, -40 C
   * - 50.00
     - 84.5
     - 37.7
     - 12274
     - 25000
     - 37274
     - 63.99 at sf, -40 C
   * - 55.00
     - 76.7
     - 37.7
     - 11141
     - 27500
     - 38641
     - 63.98 at sf, -40 C
   * - 60.00
     - 70.2
     - 37.8
     - 10197
     - 30000
     - 40197
     - 63.99 at sf, -40 C

.. list-table:: Noise at VREF (at VCORE), uVrms from 10 Hz to 100 kHz
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 45.23 (209.40)
     - 41.41 (227.20)
     - 37.48 (249.55)
   * - ss
     - 42.27 (209.14)
     - 38.63 (228.59)
     - 35.01 (252.58)
   * - ff
     - 47.35 (208.60)
     - 43.51 (225.10)
     - 39.39 (245.98)
   * - sf
     - 64.00 (236.97)
     - 59.37 (248.65)
     - 53.68 (263.90)
   * - fs
     - 35.86 (200.73)
     - 32.93 (222.31)
     - 30.24 (248.18)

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
     - 41.41 uVrms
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
     - 38.38
     - 166.58
     - 62.30
   * - Q3
     - 8.62
     - 3.03
     - 13.23
     - 4.95
   * - M5
     - 81.08
     - 3.04
     - 70.03
     - 2.75
   * - M6
     - 81.08
     - 3.04
     - 70.03
     - 2.75
   * - M10
     - 75.81
     - 6.93
     - 64.92
     - 6.48
   * - M11
     - 75.81
     - 6.93
     - 64.92
     - 6.48
   * - M7
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - M1
     - 12.17
     - 1.03
     - 10.69
     - 0.91
   * - M2
     - 37.46
     - 3.18
     - 32.92
     - 2.81
   * - M3
     - 25.30
     - 2.15
     - 22.23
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
     - 113.03
     - 2.50
     - 91.10
     - 2.02
   * - RF
     - 0.00
     - 9.79
     - 0.00
     - 8.63

