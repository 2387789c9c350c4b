.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit f951cc1 with uncommitted changes, ended 2026-12-26 21:56 UTC.

Calibrated at 125 C and taken to -40 and 25 C with its band, preset and pump code held (pump and ring on transistors at each temperature, loop gain from the model).

.. list-table::
   :header-rows: 1

   * - N
     - Temperature (C)
     - Band / pump code
     - Icp (uA)
     - Kvco (GHz/V)
     - Icp x Kvco / N (uA GHz/V)
     - Change from 125 C (%)
   * - 16
     - -40
     - 5 / 1
     - 33.39
     - 7.554
     - 15.76
     - +2.3
   * - 16
     - 25
     - 5 / 1
     - 40.97
     - 7.410
     - 18.97
     - +23.1
   * - 16
     - 125
     - 5 / 1
     - 51.81
     - 4.758
     - 15.41
     - +0.0
   * - 22
     - -40
     - 6 / 0
     - 30.14
     - 11.886
     - 16.28
     - -2.4
   * - 22
     - 25
     - 6 / 0
     - 37.03
     - 9.926
     - 16.71
     - +0.2
   * - 22
     - 125
     - 6 / 0
     - 47.77
     - 7.682
     - 16.68
     - +0.0
   * - 28
     - -40
     - 7 / 0
     - 30.19
     - 15.453
     - 16.66
     - +12.6
   * - 28
     - 25
     - 7 / 0
     - 37.13
     - 12.162
     - 16.13
     - +8.9
   * - 28
     - 125
     - 7 / 0
     - 48.14
     - 8.610
     - 14.80
     - +0.0
