.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=tt); do not edit.

Corner tt
---------

Schematic run of commit f951cc1, ended 2026-12-26 21:47 UTC.

Calibrated at 25 C and taken to -40 and 125 C with its band, preset and pump code held (pump and ring on transistors at each temperature, loop gain from the model).

.. list-table::
   :header-rows: 1

   * - N
     - Temperature (C)
     - Band / pump code
     - Icp (uA)
     - Kvco (GHz/V)
     - Icp x Kvco / N (uA GHz/V)
     - Change from 25 C (%)
   * - 16
     - -40
     - 3 / 0
     - 35.29
     - 7.896
     - 17.41
     - -4.9
   * - 16
     - 25
     - 3 / 0
     - 43.88
     - 6.678
     - 18.31
     - +0.0
   * - 16
     - 125
     - 3 / 0
     - 57.23
     - 4.935
     - 17.65
     - -3.6
   * - 22
     - -40
     - 4 / 1
     - 40.12
     - 8.784
     - 16.02
     - -6.4
   * - 22
     - 25
     - 4 / 1
     - 50.02
     - 7.524
     - 17.10
     - +0.0
   * - 22
     - 125
     - 4 / 1
     - 66.39
     - 5.613
     - 16.94
     - -1.0
   * - 28
     - -40
     - 6 / 0
     - 35.20
     - 13.595
     - 17.09
     - -7.9
   * - 28
     - 25
     - 6 / 0
     - 43.81
     - 11.860
     - 18.56
     - +0.0
   * - 28
     - 125
     - 6 / 0
     - 57.33
     - 8.123
     - 16.63
     - -10.4
