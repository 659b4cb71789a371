.. Written by cace/summary.py from the run below; do not edit

Bandgap datasheet summary
=========================

Made by ``make datasheet JOBS=6`` on 2026-12-25 22:31 UTC, on the schematic. The worst figure of
each row is the one with the least margin over every corner and
temperature that the row names.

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
     - 0.0044383
     - 
     - tt temp=125, sigma/mean of 30 samples
     - 0.0005617
     - plain scripts through signoff
   * - noise
     - at most 80
     - 62.64
     - uVrms
     - sf temp=-40
     - 17.36
     - plain scripts through signoff
   * - current
     - at most 30
     - 25.519
     - uA
     - ff temperature=125
     - 4.481
     - CACE (signoff's scripts: 25.519)
   * - psrr
     - at least 50
     - 77.934
     - dB
     - fs temperature=125
     - 27.93
     - CACE (signoff's scripts: 77.934)
   * - settling
     - at most 50
     - 44.196
     - us
     - ss ramp_us=1 temp=125
     - 5.804
     - plain scripts through signoff
   * - area
     - at most 40000
     - not measured
     - um2
     - 
     - 
     - stretch row, no layout yet
   * - phase_margin
     - at least 45
     - 69.309
     - degrees
     - ff temp=-40
     - 24.31
     - plain scripts through signoff
   * - loop_gain
     - at least 20
     - 22.891
     - dB
     - fs temp=125
     - 2.891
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
     - 40.875
     - us
     - ss temp=125
     - 9.125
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
     - 0.3725
     - V
     - ff ramp_us=1000 temp=125
     - 0.1225
     - plain scripts through signoff
   * - sf_error
     - at least -0.1, at most 0.1
     - -0.04176
     - %
     - ss ramp_us=1 temp=125
     - 0.05824
     - plain scripts through signoff
