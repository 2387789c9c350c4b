.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit 59783b3, ended 2026-12-26 02:32 UTC.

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
     - 7.375
     - 15.39
     - -1.8
   * - 16
     - 25
     - 5 / 1
     - 41.00
     - 7.179
     - 18.40
     - +17.3
   * - 16
     - 125
     - 5 / 1
     - 52.03
     - 4.822
     - 15.68
     - +0.0
   * - 22
     - -40
     - 6 / 0
     - 30.12
     - 11.371
     - 15.57
     - +0.1
   * - 22
     - 25
     - 6 / 0
     - 37.03
     - 9.393
     - 15.81
     - +1.6
   * - 22
     - 125
     - 6 / 0
     - 47.81
     - 7.158
     - 15.56
     - +0.0
   * - 28
     - -40
     - 7 / 1
     - 33.75
     - 14.878
     - 17.93
     - +14.4
   * - 28
     - 25
     - 7 / 1
     - 41.52
     - 11.832
     - 17.54
     - +11.9
   * - 28
     - 125
     - 7 / 1
     - 53.82
     - 8.154
     - 15.67
     - +0.0
