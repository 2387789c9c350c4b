.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit 59783b3, ended 2026-12-26 02:41 UTC.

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
     - 1 / 1
     - 48.37
     - 6.632
     - 20.05
     - +0.0
   * - 16
     - 25
     - 1 / 1
     - 60.87
     - 6.350
     - 24.16
     - +20.5
   * - 16
     - 125
     - 1 / 1
     - 80.91
     - 4.175
     - 21.11
     - +5.3
   * - 22
     - -40
     - 2 / 2
     - 54.64
     - 8.767
     - 21.77
     - +0.0
   * - 22
     - 25
     - 2 / 2
     - 69.00
     - 5.928
     - 18.59
     - -14.6
   * - 22
     - 125
     - 2 / 2
     - 93.50
     - 4.097
     - 17.41
     - -20.0
   * - 28
     - -40
     - 4 / 0
     - 43.35
     - 12.434
     - 19.25
     - +0.0
   * - 28
     - 25
     - 4 / 0
     - 54.63
     - 10.488
     - 20.46
     - +6.3
   * - 28
     - 125
     - 4 / 0
     - 73.23
     - 7.577
     - 19.82
     - +2.9
