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
     - Noise at VREF, uVrms (budget)
     - Sigma at VREF, mV (budget)
     - Worst headroom
   * - M5
     - pfet_01v8_lvt
     - OTA input, on A
     - 1.48
     - 13
     - 16
     - 87.93, 9 x 9.77
     - 1407
     - 5.42 (7.0)
     - 2.628 (2.97)
     - pair, 86.31 mV at fs, 125 C
   * - M6
     - pfet_01v8_lvt
     - OTA input, on B
     - 1.48
     - 13
     - 16
     - 87.93, 9 x 9.77
     - 1407
     - 5.42 (7.0)
     - 2.628 (2.97)
     - none
   * - M10
     - nfet_01v8
     - first-stage load, diode side
     - 1.48
     - 22
     - 16
     - 106.00, 11 x 9.64
     - 1696
     - 8.82 (10.0)
     - 0.707 (1.0)
     - none
   * - M11
     - nfet_01v8
     - first-stage load, output side
     - 1.48
     - 22
     - 16
     - 106.00, 11 x 9.64
     - 1696
     - 8.82 (10.0)
     - 0.707 (1.0)
     - none
   * - M7
     - nfet_01v8
     - second stage
     - 3.03
     - 22
     - 16
     - 220.37, 22 x 10.02
     - 3526
     - 0.00 (none)
     - 0.000 (none)
     - second, 391.21 mV at sf, -40 C
   * - M1
     - pfet_01v8
     - branch source of Q1
     - 3.03
     - 15
     - 12
     - 127.74, 13 x 9.83
     - 1533
     - 1.59 (3.0)
     - 0.361 (0.6)
     - none
   * - M2
     - pfet_01v8
     - branch source of R1 and Q8
     - 3.03
     - 15
     - 12
     - 127.74, 13 x 9.83
     - 1533
     - 4.90 (6.0)
     - 1.111 (2.0)
     - none
   * - M3
     - pfet_01v8
     - source of R2 and Q3
     - 3.03
     - 15
     - 12
     - 127.74, 13 x 9.83
     - 1533
     - 3.31 (4.0)
     - 0.750 (1.3)
     - m3, 329.54 mV at ff, 125 C
   * - M8
     - pfet_01v8
     - mirror master, load of M7
     - 3.03
     - 15
     - 12
     - 127.74, 13 x 9.83
     - 1533
     - 0.00 (none)
     - 0.000 (none)
     - none
   * - M9
     - pfet_01v8
     - OTA tail
     - 2.95
     - 15
     - 12
     - 124.53, 12 x 10.38
     - 1494
     - 0.00 (none)
     - 0.000 (none)
     - tail, 33.08 mV at sf, -40 C

.. list-table:: Resistors, res_xhigh_po bodies
   :header-rows: 1

   * - Resistor
     - Value (kOhm)
     - Width (um)
     - Body area (um2)
     - Sigma (%)
   * - R1
     - 17.98
     - 5.73
     - 295
     - 0.270
   * - R2
     - 171.1
     - 5.73
     - 2810
     - 0.088
   * - RF
     - 5e+04
     - 0.35
     - 3062
     - 0.084
   * - RS10
     - 33.85
     - 5.73
     - 556
     - 0.197
   * - RS11
     - 33.85
     - 5.73
     - 556
     - 0.197
   * - RS7
     - 16.5
     - 5.73
     - 271
     - 0.282
   * - RS1
     - 16.5
     - 5.73
     - 271
     - 0.282
   * - RS2
     - 16.5
     - 5.73
     - 271
     - 0.282
   * - RS3
     - 16.5
     - 5.73
     - 271
     - 0.282
   * - RS8
     - 16.5
     - 5.73
     - 271
     - 0.282
   * - RS9
     - 16.93
     - 5.73
     - 278
     - 0.278

.. list-table:: Capacitors and loop
   :header-rows: 1

   * - Item
     - Value
   * - CC
     - 54.36 pF, set at sf, 125 C
   * - crossover and phase margin, tt, 27 C
     - 32.1 kHz, 64.0 degrees at tt, 27 C
   * - crossover and phase margin, least phase margin
     - 31.9 kHz, 62.2 degrees at ss, 125 C
   * - poles at G and at the load diode, tt, 27 C
     - 124.2 kHz on 33.3 pF, 157.0 kHz on 15.7 pF
   * - poles at G and at the load diode, least phase margin
     - 117.8 kHz on 31.4 pF, 142.6 kHz on 15.3 pF
   * - gm5, A2, k at tt, 27 C
     - 19.20 uS, 1.222, 0.467
   * - CF
     - 20.0 pF
   * - RF
     - 50.0 MOhm, pole 159 Hz

.. list-table:: Predicted totals against the budgets
   :header-rows: 1

   * - Figure
     - Predicted
     - Budget
     - Verdict
   * - mismatch, sigma of VREF
     - 4.65 mV
     - 6.25 mV
     - met
   * - noise at VREF, 27 C
     - 58.66 uVrms
     - 80.00 uVrms
     - met
   * - noise at VCORE, 27 C
     - 226.73 uVrms
     - none
     - not a limit
   * - supply current, tt and 27 C
     - 16.07 uA
     - 30.00 uA
     - met
   * - supply current, worst (ff, 125 C)
     - 24.65 uA
     - 30.00 uA
     - met
   * - R2/R1 term of the sigma, at 5.73 um
     - 1.47 mV
     - 0.60 mV
     - not met
   * - phase margin, least at ss, 125 C
     - 62.2 degrees
     - 45 degrees
     - met
   * - headroom pair (M5), worst at fs, 125 C
     - 86.31 mV
     - 0 mV
     - met
   * - headroom second (M7), worst at sf, -40 C
     - 391.21 mV
     - 0 mV
     - met
   * - headroom m3 (M3), worst at ff, 125 C
     - 329.54 mV
     - 0 mV
     - met
   * - headroom m3 at 1.62 V, worst at ff, 125 C
     - 149.54 mV
     - 0 mV
     - met
   * - headroom tail (M9), worst at sf, -40 C
     - 33.08 mV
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
     - 0.707
   * - M11
     - 0.707
   * - M7
     - 0.000
   * - M1
     - 0.361
   * - M2
     - 1.111
   * - M3
     - 0.750
   * - M8
     - 0.000
   * - M9
     - 0.000
   * - R2/R1
     - 1.472
   * - RS10
     - 0.792
   * - RS11
     - 0.792
   * - RS7
     - 0.000
   * - RS1
     - 0.316
   * - RS2
     - 0.974
   * - RS3
     - 0.658
   * - RS8
     - 0.000
   * - RS9
     - 0.000

.. list-table:: Terms of the noise, 10 Hz to 100 kHz, 27 C
   :header-rows: 1

   * - Source
     - At VCORE (uVrms)
     - At VREF (uVrms)
   * - PNP
     - 107.90
     - 54.24
   * - Q3
     - 8.62
     - 4.33
   * - M5
     - 81.08
     - 5.42
   * - M6
     - 81.08
     - 5.42
   * - M10
     - 76.44
     - 8.82
   * - M11
     - 76.44
     - 8.82
   * - M7
     - 0.00
     - 0.00
   * - M1
     - 12.42
     - 1.59
   * - M2
     - 38.24
     - 4.90
   * - M3
     - 25.83
     - 3.31
   * - M8
     - 0.00
     - 0.00
   * - M9
     - 0.00
     - 0.00
   * - resistors
     - 112.14
     - 5.49
   * - RF
     - 0.00
     - 14.10

