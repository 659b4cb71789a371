.. Written by cace/summary.py from the run below; do not edit

Bandgap datasheet summary
=========================

Made by ``make datasheet JOBS=4`` on 2026-12-26 14:11 UTC. CACE runs the xschem testbenches
on the schematic, and signoff runs its rows on the extracted netlist of
the layout. The worst figure of each row is the one with the least
margin over every corner and temperature that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Driven by
   * - tempco
     - at most 50
     - 20.728
     - ppm/C
     - sf
     - 29.27
     - plain scripts through signoff
   * - spread
     - at most 0.005
     - 0.004127
     - 
     - tt temp=125, sigma/mean of 30 samples
     - 0.000873
     - plain scripts through signoff
   * - noise
     - at most 80
     - 61.723
     - uVrms
     - sf temp=-40
     - 18.28
     - plain scripts through signoff
   * - current
     - at most 30
     - 25.519
     - uA
     - ff temperature=125
     - 4.481
     - CACE (signoff's scripts: 25.521)
   * - psrr
     - at least 50
     - 77.935
     - dB
     - fs temperature=125
     - 27.93
     - CACE (signoff's scripts: 72.891)
   * - settling
     - at most 50
     - 31.153
     - us
     - ss ramp_us=1 temp=-40
     - 18.85
     - plain scripts through signoff
   * - area
     - at most 40000
     - 8.5274e+05
     - um2
     - the bounding box of bandgap
     - -8.127e+05
     - stretch row, printed only
   * - phase_margin
     - at least 45
     - 69.618
     - degrees
     - fs temp=-40
     - 24.62
     - plain scripts through signoff
   * - loop_gain
     - at least 20
     - 22.885
     - dB
     - fs temp=125
     - 2.885
     - plain scripts through signoff
   * - ibranch
     - at least 1.01
     - 2.0453
     - uA
     - ss temperature=-40
     - 1.035
     - CACE (signoff's scripts: 2.0453)
   * - dip
     - at most 50
     - 27.277
     - us
     - ss temp=-40
     - 22.72
     - plain scripts through signoff
   * - dip_restart
     - at least 1.01
     - 2.0453
     - uA
     - ss temp=-40
     - 1.035
     - plain scripts through signoff
   * - sf_headroom
     - at least 0.25
     - 0.3844
     - V
     - ff ramp_us=1000 temp=125
     - 0.1344
     - plain scripts through signoff
   * - sf_error
     - at least -0.1, at most 0.1
     - 0.05946
     - %
     - fs ramp_us=1000 temp=-40
     - 0.04054
     - plain scripts through signoff
