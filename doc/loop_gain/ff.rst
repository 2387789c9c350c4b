.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit f951cc1 with uncommitted changes, ended 2026-12-26 22:08 UTC.

Calibrated at -40 C and taken to 25 and 125 C with its band, preset and pump code held (pump and ring on transistors at each temperature, loop gain from the model).

.. list-table::
   :header-rows: 1

   * - N
     - Temperature (C)
     - Band / pump code
     - Icp (uA)
     - Kvco (GHz/V)
     - Icp x Kvco / N (uA GHz/V)
     - Change from -40 C (%)
   * - 16
     - -40
     - 0 / 2
     - 55.02
     - 5.780
     - 19.88
     - +0.0
   * - 16
     - 25
     - 0 / 2
     - 69.43
     - 3.824
     - 16.60
     - -16.5
   * - 16
     - 125
     - 0 / 2
     - 94.28
     - 2.621
     - 15.44
     - -22.3
   * - 22
     - -40
     - 2 / 0
     - 43.93
     - 9.876
     - 19.72
     - +0.0
   * - 22
     - 25
     - 2 / 0
     - 55.39
     - 7.216
     - 18.17
     - -7.9
   * - 22
     - 125
     - 2 / 0
     - 74.75
     - 5.336
     - 18.13
     - -8.1
   * - 28
     - -40
     - 4 / 0
     - 43.34
     - 12.933
     - 20.02
     - +0.0
   * - 28
     - 25
     - 4 / 0
     - 54.56
     - 11.325
     - 22.07
     - +10.2
   * - 28
     - 125
     - 4 / 0
     - 72.95
     - 8.090
     - 21.08
     - +5.3
